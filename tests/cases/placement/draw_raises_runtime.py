
# Case: draw() raises an error of its own
def draw(schematic, cell):
    raise RuntimeError("no room for the REGEN pair")
