"""Primitive sign-off layouts"""

from . import kit
from .geometry import Layout, box, centred
from .primitives import NMOS, PMOS, contact, device_strip, smallest_width, tap, via1, via2

ORIGIN = 1000

# Room between the diffusion and the source bar, and around the tie and well, in nm
CLEARANCE = 400
MARGIN = 200

# Metal2 and Metal3 pin pads, large enough for Mn.d's least area
PIN_PAD = 400


def r(name):
    return kit.rule(name)


def largest_width(kind):
    key = "nmos_max_width" if kind == "n" else "pmos_max_width"
    return kit.to_nm(kit.template()["diffusion"][key])


def mos(name, kind, finger, fingers, large_tap=False, stacked=False):
    """One device of one or more fingers with its body tie, pins on Metal1 (or Metal2 and Metal3 when stacked)."""
    layout = Layout(name)
    size, cap, space = r("Cnt_a"), r("M1_c1"), r("M1_b")
    nets = ["S" if k % 2 == 0 else "D" for k in range(fingers + 1)]
    top = ORIGIN + finger
    bar = (top + r("Gat_c"), top + r("Gat_c") + r("Gat_a"))

    # Draw the fingers with their gates joined by a bar above the diffusion
    strip = device_strip(layout, kind, ORIGIN, ORIGIN, finger, nets, ["G"] * fingers,
                         reach=[(r("Gat_c"), bar[1] - top)] * fingers)
    first, last = strip.columns[0], strip.columns[-1]
    left_edge = strip.active.x0

    # Contact the gate bar beyond the first column, clear of the diffusion
    pad = size + 2 * r("Cnt_d")
    gate_x = left_edge - r("Cnt_e") - size // 2
    gate_y = (bar[0] + bar[1]) // 2
    layout.rect("GatPoly.drawing", gate_x - pad // 2, bar[0], strip.gates[-1] + r("Gat_a") // 2, bar[1])
    layout.add("GatPoly.drawing", centred(gate_x, gate_y, pad, pad))
    contact(layout, gate_x, gate_y)
    gate_metal = box(gate_x - size // 2 - cap, gate_y - size // 2,
                     gate_x + size // 2 + cap, gate_y + size // 2 + CLEARANCE)

    # Join the sources below the diffusion and the drains above the gate bar
    source_bar = box(first - size // 2, ORIGIN - CLEARANCE, last + size // 2, ORIGIN - CLEARANCE + r("M1_a"))
    layout.add("Metal1.drawing", source_bar)
    for x, net, strap in zip(strip.columns, nets, strip.straps):
        if net == "S":
            layout.rect("Metal1.drawing", x - size // 2, source_bar.y0, x + size // 2, strap.y1)
    drains = [x for x, net in zip(strip.columns, nets) if net == "D"]
    drain_y = max(bar[1], gate_y + pad // 2) + space
    drain_bar = box(drains[0] - size // 2, drain_y, drains[-1] + size // 2, drain_y + r("M1_a") + MARGIN)
    layout.add("Metal1.drawing", drain_bar)
    for x, strap in zip(drains, (s for s, n in zip(strip.straps, nets) if n == "D")):
        layout.rect("Metal1.drawing", x - size // 2, strap.y0, x + size // 2, drain_bar.y1)

    # Tie the body beside the last column: one contact on Act.d's least area, or a two by two array
    if large_tap:
        tap_w = tap_h = 2 * size + r("Cnt_b") + 2 * r("Cnt_c")
    else:
        grid = r("grid")
        tap_w = smallest_width()
        tap_h = -(-r("Act_d") * kit.NM // (tap_w * grid)) * grid
    tap_x = strip.active.x1 + max(r("pSD_c"), r("pSD_i")) + r("pSD_d") + MARGIN
    tap_kind = "p" if kind == "n" else "n"
    body = tap(layout, tap_kind, tap_x, ORIGIN, tap_x + tap_w, ORIGIN + tap_h)
    body_metal = box(body.x0, ORIGIN - CLEARANCE, body.x1, body.y1)
    layout.add("Metal1.drawing", body_metal)

    # Put the pMOS in its well and implant
    if kind == "p":
        grow = max(r("pSD_c"), r("pSD_i"))
        layout.rect("pSD.drawing", strip.active.x0 - grow, strip.active.y0 - grow,
                    strip.active.x1 + grow, strip.active.y1 + grow)
        well = r("NW_c")
        layout.rect("NWell.drawing", strip.active.x0 - well - CLEARANCE, strip.active.y0 - well - CLEARANCE,
                    tap_x + tap_w + r("NW_e") + MARGIN, drain_bar.y1 + well)

    # Label the pins
    layout.pin("B", body_metal)
    layout.pin("S", source_bar)
    if stacked:
        # Take the drain up through Via1 and Via2 to Metal3 and the gate through Via1 to Metal2
        layout.add("Metal1.drawing", gate_metal)
        landing = (r("V1_a") + 2 * r("V1_c1")) // 2
        via_x = drains[-1] + CLEARANCE + MARGIN
        via_y = (drain_bar.y0 + drain_bar.y1) // 2
        layout.rect("Metal1.drawing", drains[-1], drain_bar.y0, via_x + landing, drain_bar.y1)
        via1(layout, via_x, via_y)
        via2(layout, via_x, via_y)
        layout.add("Metal2.drawing", centred(via_x, via_y, PIN_PAD, PIN_PAD))
        layout.pin("D", centred(via_x, via_y, PIN_PAD, PIN_PAD), layer="Metal3")
        gate_via_y = gate_metal.y1 - landing
        via1(layout, gate_x, gate_via_y)
        layout.pin("G", centred(gate_x, gate_via_y, PIN_PAD, PIN_PAD), layer="Metal2")
    else:
        layout.pin("D", drain_bar)
        layout.pin("G", gate_metal)

    model = NMOS if kind == "n" else PMOS
    width = finger * fingers / kit.NM
    netlist = (f"* {name}: primitive sign-off layout\n\n"
               f".SUBCKT {name} D G S B\n*.PININFO D:B G:I S:B B:B\n"
               f"M0 D G S B {model} m=1 w={width:.2f}u l={r('Gat_a') / kit.NM:.2f}u ng={fingers}\n.ENDS\n")
    return layout, netlist


def catalogue():
    least = smallest_width()
    return {
        "prim_nmos_min": ("n", least, 1, False, False),
        "prim_nmos_max": ("n", largest_width("n"), 1, True, False),
        "prim_nmos_fingers": ("n", largest_width("n"), 4, True, False),
        "prim_pmos_min": ("p", least, 1, False, False),
        "prim_pmos_max": ("p", largest_width("p"), 1, True, False),
        "prim_pmos_fingers": ("p", largest_width("p"), 4, True, False),
        "prim_vias": ("n", least, 1, False, True),
    }

