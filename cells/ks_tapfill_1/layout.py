"""ks_tapfill_1 placement"""

from knit_slice.layout import frame, kit
from knit_slice.layout.frame import new_slice
from knit_slice.layout.primitives import contact


def draw(schematic, cell):
    layout = new_slice(schematic.name, cell.sites, pmos=False)
    r = kit.rule
    top = frame.height()
    size, enclosure, pitch = r("Cnt_a"), r("Cnt_c"), r("Cnt_a") + r("Cnt_b")
    half = size // 2 + enclosure
    cap = r("M1_c1")

    # Grow the substrate tie into a finger on the slice's centre line, so that flipped neighbours meet it exactly
    x = cell.sites * frame.site_width() // 2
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
