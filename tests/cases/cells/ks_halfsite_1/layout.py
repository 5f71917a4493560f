"""ks_halfsite_1 placement"""

from knit_slice.layout.frame import new_slice


def draw(schematic, cell):
    return new_slice(schematic.name, cell.sites)
