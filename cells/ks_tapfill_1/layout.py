"""ks_tapfill_1 placement"""

from knit_slice.layout import kit
from knit_slice.layout.frame import new_slice
from knit_slice.layout.primitives import contact

SITES = 2


def draw(schematic):
    layout = new_slice(schematic.name, SITES, pmos=False)
    r = kit.rule
    site = kit.to_nm(0.48)
    top = kit.to_nm(3.78)
    size, enclosure, pitch = r("Cnt_a"), r("Cnt_c"), r("Cnt_a") + r("Cnt_b")
    half = size // 2 + enclosure
    cap = r("M1_c1")

    # Grow the substrate tie into a finger on the slice's centre line, so that flipped neighbours meet it exactly
    x = SITES * site // 2
    layout.rect("Activ.drawing", x - half, 0, x + half, pitch + half)
    grow = r("pSD_c1")
    layout.rect("pSD.drawing", x - half - grow, 0, x + half + grow, pitch + half + grow)
    contact(layout, x, pitch)
    layout.rect("Metal1.drawing", x - size // 2, 0, x + size // 2, pitch + size // 2 + cap)

    # Grow the well tie into a finger on the same line
    layout.rect("Activ.drawing", x - half, top - pitch - half, x + half, top)
    contact(layout, x, top - pitch)
    layout.rect("Metal1.drawing", x - size // 2, top - pitch - size // 2 - cap, x + size // 2, top)
    return layout
