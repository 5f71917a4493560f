
# Case: draw() looks up a template entry that does not exist
from knit_slice.layout import kit  # noqa: E402


def draw(schematic, cell):
    return kit.template()["nosuch"]
