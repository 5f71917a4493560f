"""ks_xor2_1 placement"""

from knit_slice.layout import frame, kit
from knit_slice.layout.frame import FrameError, new_slice
from knit_slice.layout.geometry import box, centred
from knit_slice.layout.primitives import contact, device_strip, poly_contact

# Diffusion rows and the first strip column, in nm
NMOS_BOTTOM = 820
PMOS_BOTTOM = 2480
PMOS_TOP_LIMIT = 2880
FIRST_COLUMN = 930

# Metal2 track of each pin, counted from the left, and the usable Metal1 tracks of the pin rows
PIN_TRACKS = {"B": 0, "A_N": 2, "Y_N": 3, "A": 4, "Y": 5, "B_N": 6}
PIN_ROW = 1
B_N_PIN_ROW = 2


def draw(schematic, cell):
    r = kit.rule
    layout = new_slice(schematic.name, cell.sites)
    top = frame.height()
    rail = kit.to_nm(kit.template()["rails"]["width"]) // 2
    tracks = frame.metal2_tracks(layout)
    track = {pin: tracks[index] for pin, index in PIN_TRACKS.items()}
    pin_row, b_n_pin_row = frame.metal1_tracks()[PIN_ROW], frame.metal1_tracks()[B_N_PIN_ROW]
    size, cap, cont_poly = r("Cnt_a"), r("M1_c1"), r("Cnt_d")
    pins = kit.template()["pins"]
    landing_across, landing_along = kit.to_nm(pins["landing_across"]), kit.to_nm(pins["landing_along"])
    nmos = {schematic.device(n).w for n in ("MN0", "MN1", "MN2", "MN3")}
    pmos = {schematic.device(n).w for n in ("MP0", "MP1")}
    lengths = {d.l for d in schematic.devices}
    if len(nmos) != 1 or len(pmos) != 1 or len(lengths) != 1:
        raise FrameError(f"{schematic.path}: the pass devices, the REGEN pair and all lengths must each share one size")
    n_width, p_width, length = (kit.to_nm(v * 1e6) for v in (nmos.pop(), pmos.pop(), lengths.pop()))
    if PMOS_BOTTOM + p_width > PMOS_TOP_LIMIT:
        raise FrameError(f"{schematic.path}: REGEN pMOS width {p_width / 1000} um exceeds the "
                         f"{(PMOS_TOP_LIMIT - PMOS_BOTTOM) / 1000} um that the row holds under the cross-coupling")
    n_top = NMOS_BOTTOM + n_width
    gate_cap = r("Gat_c")
    poly_space = r("Gat_b")

    # Place the B gate bar under the pass strip, its contact M1.b clear of the rail, and the B_N bar over it
    b_contact_y = rail + r("M1_b") + size // 2
    b_bar = (b_contact_y - size // 2 - cont_poly, b_contact_y - size // 2 - cont_poly + length)
    low_cap = NMOS_BOTTOM - b_bar[1] - poly_space
    b_n_bar = (n_top + gate_cap + poly_space, n_top + gate_cap + poly_space + length)
    high_cap = b_n_bar[1] - n_top
    if low_cap < gate_cap:
        raise FrameError(f"{schematic.path}: the pass strip leaves no room for the B bar")

    # Draw the pass strip: Y | B | A_N | B_N | Y_N | B | A | B_N | Y
    nets = ["Y", "A_N", "Y_N", "A", "Y"]
    gate_nets = ["B", "B_N", "B", "B_N"]
    reach = [(NMOS_BOTTOM - b_bar[0], gate_cap), (low_cap, high_cap),
             (NMOS_BOTTOM - b_bar[0], gate_cap), (low_cap, high_cap)]
    strip = device_strip(layout, "n", FIRST_COLUMN, NMOS_BOTTOM, n_width, nets, gate_nets, length, reach)
    c0, c1, c2, c3, c4 = strip.columns
    g1, g2, g3, g4 = strip.gates

    # Join the gate bars and contact them at the slice ends
    layout.rect("GatPoly.drawing", track["B"] - size // 2 - cont_poly, b_bar[0], g3 + length // 2, b_bar[1])
    b_pad = poly_contact(layout, track["B"], b_contact_y, metal_along="x")
    b_n_contact_y = (b_n_bar[0] + b_n_bar[1]) // 2
    layout.rect("GatPoly.drawing", g2 - length // 2, b_n_bar[0], track["B_N"] + size // 2 + cont_poly, b_n_bar[1])
    layout.add("GatPoly.drawing", centred(track["B_N"], b_n_contact_y, size + 2 * cont_poly, size + 2 * cont_poly))
    contact(layout, track["B_N"], b_n_contact_y)

    # Draw the REGEN pair, drains over the strip's Y and Y_N columns: Y | gate Y_N | VDD | gate Y | Y_N
    p_top = PMOS_BOTTOM + p_width
    h2_pad_y = b_n_bar[1] + poly_space + size // 2 + cont_poly
    cross_bar = (p_top + gate_cap + poly_space, p_top + gate_cap + poly_space + length)
    h1_pad_x = g2 + length // 2 + poly_space + size // 2 + cont_poly
    h1_contact_y = top - rail - r("M1_b") - size // 2
    regen = device_strip(layout, "p", c0, PMOS_BOTTOM, p_width, ["Y", "VDD", "Y_N"], ["Y_N", "Y"], length,
                         [(gate_cap, cross_bar[1] - p_top), (PMOS_BOTTOM - h2_pad_y, gate_cap)])
    d1 = regen.columns[1]
    h1, h2 = regen.gates

    # Cross-couple the pair: h1 over the strip to Y_N, h2 under it to Y
    layout.rect("GatPoly.drawing", h1 - length // 2, cross_bar[0], h1_pad_x, cross_bar[1])
    layout.add("GatPoly.drawing", centred(h1_pad_x, h1_contact_y, size + 2 * cont_poly, size + 2 * cont_poly))
    contact(layout, h1_pad_x, h1_contact_y)
    layout.add("Metal1.drawing", centred(h1_pad_x, h1_contact_y, size + 2 * cap, size))
    h2_contact_x = h2 + length // 2 - size // 2 - cont_poly
    layout.add("GatPoly.drawing", centred(h2_contact_x, h2_pad_y, size + 2 * cont_poly, size + 2 * cont_poly))
    contact(layout, h2_contact_x, h2_pad_y)
    layout.add("Metal1.drawing", centred(h2_contact_x, h2_pad_y, size, size + 2 * cap))

    # Wire Y: both strip ends through a loop under the strip, up to the pMOS drain and the h2 gate
    # Keep the loop M1.e clear of the rail, since it runs beside the rail for more than 1 um
    loop = (rail + r("M1_e"), rail + r("M1_e") + r("M1_a"))
    layout.rect("Metal1.drawing", c0 - size // 2, loop[0], c4 + size // 2, loop[1])
    layout.rect("Metal1.drawing", c0 - size // 2, loop[0], c0 + size // 2, regen.straps[0].y1)
    layout.rect("Metal1.drawing", c4 - size // 2, loop[0], c4 + size // 2, strip.straps[4].y1)
    layout.rect("Metal1.drawing", c0 - size // 2, h2_pad_y - size // 2, h2_contact_x + size // 2, h2_pad_y + size // 2)

    # Wire Y_N: the middle column up through the pMOS drain to the h1 gate contact
    layout.rect("Metal1.drawing", c2 - size // 2, strip.straps[2].y0, c2 + size // 2, h1_contact_y + size // 2)

    # Wire VDD: the shared pMOS source up to the rail
    layout.rect("Metal1.drawing", d1 - size // 2, regen.straps[1].y0, d1 + size // 2, top)

    # Draw the pins on their Metal2 tracks, each pad at least M1.d in area
    pad_low = strip.straps[0].y0
    grid = r("grid")
    least = -(-r("M1_d") * kit.NM // (landing_across * grid)) * grid
    pad_high = max(pin_row + landing_along // 2, pad_low + least)
    layout.pin("A_N", box(track["A_N"] - landing_across // 2, pad_low, track["A_N"] + landing_across // 2, pad_high))
    layout.pin("A", box(track["A"] - landing_across // 2, pad_low, c3 + size // 2, pad_high))
    layout.pin("Y", box(track["Y"] - landing_across // 2, pad_low, c4 + size // 2, pad_high))
    layout.pin("Y_N", box(track["Y_N"] - landing_across // 2, pad_low, c2 + size // 2, pad_high))
    layout.pin("B", box(track["B"] - landing_across // 2, b_pad.y1, track["B"] + landing_across // 2,
                        pin_row + landing_along // 2))
    b_n_contact_top = b_n_contact_y + size // 2 + cap
    layout.pin("B_N", box(track["B_N"] - landing_across // 2, b_n_pin_row - landing_along // 2,
                          track["B_N"] + landing_across // 2, b_n_contact_top))
    layout.add("Metal1.drawing", b_pad)
    return layout
