"""Device and via primitives"""

from dataclasses import dataclass

from . import kit
from .geometry import centred

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


class PrimitiveError(Exception):
    pass


def r(name):
    return kit.rule(name)


def contact_count(span):
    """Contacts that fit in a diffusion or poly span with the kit's enclosure."""
    size, space, enclosure = r("Cnt_a"), r("Cnt_b"), r("Cnt_c")
    usable = span - 2 * enclosure
    if usable < size:
        return 0
    return 1 + (usable - size) // (size + space)


def contact_centres(low, high):
    size, space = r("Cnt_a"), r("Cnt_b")
    count = contact_count(high - low)
    if count == 0:
        raise PrimitiveError(f"{(high - low) / kit.NM:.3f} um holds no contact")
    used = count * size + (count - 1) * space
    first = low + (high - low - used) // 2 + size // 2
    first = snap(first)
    return [first + k * (size + space) for k in range(count)]


def snap(value):
    grid = r("grid")
    return int(round(value / grid)) * grid


def contact(layout, x, y):
    size = r("Cnt_a")
    return layout.add("Cont.drawing", centred(x, y, size, size))


def smallest_width():
    return r("Cnt_a") + 2 * r("Cnt_c")


def gate_pitch(length):
    return r("Cnt_a") + 2 * r("Cnt_f") + length


@dataclass
class Strip:
    kind: str
    nets: list
    gate_nets: list
    columns: list
    gates: list
    active: object
    length: int
    straps: list

    def column(self, net):
        return [x for x, name in zip(self.columns, self.nets) if name == net]


def device_strip(layout, kind, x0, y0, width, nets, gate_nets, length=None, reach=None):
    """Draw one diffusion strip of series devices.

    x0 is the centre of the first diffusion column and y0 the bottom of the
    diffusion. nets names each diffusion column and gate_nets each gate.
    reach gives each gate's (below, above) poly extension past the diffusion.
    """
    length = length or r("Gat_a")
    if kind not in ("n", "p"):
        raise PrimitiveError(f"device kind {kind!r} is neither n nor p")
    if len(nets) != len(gate_nets) + 1:
        raise PrimitiveError("a strip needs one more diffusion net than gates")
    if width < smallest_width():
        raise PrimitiveError(f"width {width / kit.NM:.3f} um is below the contacted minimum "
                             f"{smallest_width() / kit.NM:.3f} um")
    if length < r("Gat_a"):
        raise PrimitiveError(f"gate length {length / kit.NM:.3f} um is below Gat.a")
    size, enclosure = r("Cnt_a"), r("Cnt_c")
    pitch = gate_pitch(length)
    columns = [x0 + k * pitch for k in range(len(nets))]
    gates = [(a + b) // 2 for a, b in zip(columns, columns[1:])]

    # Draw the diffusion
    active = layout.rect("Activ.drawing", columns[0] - size // 2 - enclosure, y0,
                         columns[-1] + size // 2 + enclosure, y0 + width)

    # Contact each column and strap it on Metal1 with end caps above and below
    straps = []
    centres = contact_centres(y0, y0 + width)
    cap = r("M1_c1")
    for x in columns:
        for y in centres:
            contact(layout, x, y)
        straps.append(layout.rect("Metal1.drawing", x - size // 2, centres[0] - size // 2 - cap,
                                  x + size // 2, centres[-1] + size // 2 + cap))

    # Draw the gates with at least the kit's end cap
    cap = r("Gat_c")
    reach = reach or [(cap, cap)] * len(gates)
    for x, (below, above), net in zip(gates, reach, gate_nets):
        if below < cap or above < cap:
            raise PrimitiveError("a gate end cap is shorter than Gat.c")
        layout.rect("GatPoly.drawing", x - length // 2, y0 - below, x - length // 2 + length, y0 + width + above)
        layout.count_area(layout.gate_area, net, width * length)

    # Count each column's diffusion, from gate edge to gate edge, for the antenna figures
    edges = [active.x0] + [g + s for g in gates for s in (-(length // 2), length - length // 2)] + [active.x1]
    for net, left, right in zip(nets, edges[0::2], edges[1::2]):
        layout.count_area(layout.diffusion_area, net, (right - left) * width)
    return Strip(kind, list(nets), list(gate_nets), columns, gates, active, length, straps)


def poly_contact(layout, x, y, metal_along="x"):
    """A contacted poly pad centred at (x, y), with Metal1 over the contact."""
    size, enclosure, cap = r("Cnt_a"), r("Cnt_d"), r("M1_c1")
    pad = size + 2 * enclosure
    layout.add("GatPoly.drawing", centred(x, y, pad, pad))
    contact(layout, x, y)
    # Keep the end caps on two opposite sides, as M1.c1 asks
    if metal_along == "x":
        return layout.add("Metal1.drawing", centred(x, y, size + 2 * cap, size))
    return layout.add("Metal1.drawing", centred(x, y, size, size + 2 * cap))


def tap(layout, kind, x0, y0, x1, y1):
    """A substrate (p) or well (n) tie: contacted diffusion strapped on Metal1."""
    size = r("Cnt_a")
    if (x1 - x0) * (y1 - y0) < r("Act_d") * kit.NM:
        raise PrimitiveError("tap diffusion is below the kit's least area (Act.d)")
    layout.rect("Activ.drawing", x0, y0, x1, y1)
    if kind == "p":
        implant(layout, x0, y0, x1, y1, r("pSD_c1"))
    xs = contact_centres(x0, x1)
    ys = contact_centres(y0, y1)
    for x in xs:
        for y in ys:
            contact(layout, x, y)
    cap = r("M1_c1")
    return layout.rect("Metal1.drawing", xs[0] - size // 2, ys[0] - size // 2 - cap,
                       xs[-1] + size // 2, ys[-1] + size // 2 + cap)


def implant(layout, x0, y0, x1, y1, grow):
    """pSD around a diffusion, grown evenly until it meets the kit's least pSD area (pSD.k)."""
    least = r("pSD_k") * kit.NM
    while (x1 - x0 + 2 * grow) * (y1 - y0 + 2 * grow) < least:
        grow += r("grid")
    return layout.rect("pSD.drawing", x0 - grow, y0 - grow, x1 + grow, y1 + grow)


def via1(layout, x, y):
    """Via1 with end-cap enclosure on all sides, so it lands in either direction."""
    size, pad = r("V1_a"), r("V1_a") + 2 * r("V1_c1")
    layout.add("Via1.drawing", centred(x, y, size, size))
    layout.add("Metal1.drawing", centred(x, y, pad, pad))
    return layout.add("Metal2.drawing", centred(x, y, pad, pad))


def via2(layout, x, y):
    size, pad = r("Vn_a"), r("Vn_a") + 2 * r("Vn_c1")
    layout.add("Via2.drawing", centred(x, y, size, size))
    layout.add("Metal2.drawing", centred(x, y, pad, pad))
    return layout.add("Metal3.drawing", centred(x, y, pad, pad))
