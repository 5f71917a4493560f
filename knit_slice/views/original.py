"""Filler originality against the kit"""

import math
import re
from pathlib import Path

from ..layout import kit

LAYERS = {"diffusion": "Activ.drawing", "poly": "GatPoly.drawing", "Metal1": "Metal1.drawing"}


class OriginalError(Exception):
    pass


def kit_fillers(lef_path=None):
    """Names of the kit's CLASS CORE SPACER cells, read from its LEF."""
    path = Path(lef_path) if lef_path else kit.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    if not path.is_file():
        raise OriginalError(f"{path}: the kit's cell LEF is missing")
    names = re.findall(r"^MACRO\s+(\S+)\s*\n(?:(?!^END).*\n)*?\s*CLASS\s+CORE\s+SPACER\s*;", path.read_text(), re.M)
    if not names:
        raise OriginalError(f"{path}: no CLASS CORE SPACER cell found")
    return names


def read_cells(path, names):
    import gdstk
    path = Path(path)
    if not path.is_file():
        raise OriginalError(f"{path}: GDS is missing")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise OriginalError(f"{path}: cannot read GDS ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    missing = [n for n in names if n not in cells]
    if missing:
        raise OriginalError(f"{path}: no cell {', '.join(missing)}")
    return {n: cells[n] for n in names}


def outline(cell):
    number, datatype = kit.layer(kit.template()["boundary"]["layer"])
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=number, datatype=datatype)]
    if not boxes:
        raise OriginalError(f"{cell.name}: no {kit.template()['boundary']['layer']} outline")
    (x0, y0), (x1, y1) = boxes[0]
    return x0, y0, x1, y1


def placed(cell, layer_name, turn, mirror):
    """The layer's polygons with the outline's lower-left corner at the origin, after a turn and a mirror."""
    import gdstk
    number, datatype = kit.layer(layer_name)
    polygons = [p.copy() for p in cell.get_polygons(layer=number, datatype=datatype)]
    x0, y0, x1, y1 = outline(cell)
    frame = gdstk.rectangle((x0, y0), (x1, y1))
    for item in polygons + [frame]:
        if mirror:
            item.mirror((0, 0), (0, 1))
        item.rotate(turn * math.pi / 2)
    (x0, y0), _ = frame.bounding_box()
    for item in polygons:
        item.translate(-x0, -y0)
    return polygons


def equal(a, b, tolerance=1e-6):
    import gdstk
    if not a and not b:
        return True
    difference = gdstk.boolean(a, b, "xor", precision=1e-4)
    return sum(p.area() for p in difference) < tolerance


def equal_layers(ours, theirs):
    """The layers in which our cell equals the kit cell in some orientation."""
    found = set()
    for turn in range(4):
        for mirror in (False, True):
            for name, layer_name in LAYERS.items():
                if equal(placed(ours, layer_name, turn, mirror), placed(theirs, layer_name, 0, False)):
                    found.add(name)
    return sorted(found)


def compare(gds, name, kit_gds=None, fillers=None):
    """Map each kit filler to the layers that it shares with the cell; an empty list is a pass."""
    ours = read_cells(gds, [name])[name]
    kit_gds = kit_gds or kit.pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    theirs = read_cells(kit_gds, fillers or kit_fillers())
    return {filler: equal_layers(ours, cell) for filler, cell in theirs.items()}
