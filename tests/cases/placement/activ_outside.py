
# Case: Activ past the right edge of the 3.84 um slice
drawn_in_full = draw


def draw(schematic, cell):
    layout = drawn_in_full(schematic, cell)
    layout.rect("Activ.drawing", 3900, 1000, 4200, 1300)
    return layout
