"""ks_halfsite_1 placement"""

from knit_slice.layout.frame import new_slice

SITES = 1.5


def draw(schematic):
    return new_slice(schematic.name, SITES)
