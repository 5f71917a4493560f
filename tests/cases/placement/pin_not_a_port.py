
# Case: a pin Z on a free landing, where the schematic has no port Z
from knit_slice.layout.geometry import centred  # noqa: E402

drawn_in_full = draw


def draw(schematic, cell):
    layout = drawn_in_full(schematic, cell)
    layout.pin("Z", centred(960, 2520, 210, 290))
    return layout
