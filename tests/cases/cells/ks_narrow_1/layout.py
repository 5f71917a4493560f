"""ks_narrow_1 placement"""

from knit_slice.layout import kit
from knit_slice.layout.frame import new_slice
from knit_slice.layout.primitives import device_strip

FIRST_COLUMN = 930
NMOS_BOTTOM = 820


def draw(schematic, cell):
    layout = new_slice(schematic.name, cell.sites)
    device = schematic.device("MN0")

    # Draw MN0 at its schematic width, which the strip refuses
    width, length = kit.to_nm(device.w * 1e6), kit.to_nm(device.l * 1e6)
    device_strip(layout, "n", FIRST_COLUMN, NMOS_BOTTOM, width, ["Y", "VSS"], ["A"], length)
    return layout
