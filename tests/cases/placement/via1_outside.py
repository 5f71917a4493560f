
# Case: Via1 past the left edge of the slice
drawn_in_full = draw


def draw(schematic, cell):
    layout = drawn_in_full(schematic, cell)
    layout.rect("Via1.drawing", -190, 1585, 0, 1775)
    return layout
