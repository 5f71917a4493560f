
# Case: draw() forgets to return its layout
drawn_in_full = draw


def draw(schematic, cell):
    drawn_in_full(schematic, cell)
