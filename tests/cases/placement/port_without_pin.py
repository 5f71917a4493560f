
# Case: the Y_N pin is no longer marked, though its metal stays
drawn_in_full = draw


def draw(schematic, cell):
    layout = drawn_in_full(schematic, cell)
    del layout.pins["Y_N"]
    return layout
