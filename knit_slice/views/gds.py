"""GDS writer"""

from dataclasses import dataclass

import gdstk

from ..layout import kit


def merged(layout, layer):
    """The layer's rectangles merged into gdstk polygons."""
    polygons = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in layout.shapes.get(layer, [])]
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=1)


def add_cell(library, layout):
    cell = library.new_cell(layout.name)
    scale = 1.0 / kit.NM
    for layer_name in sorted(layout.shapes):
        number, datatype = kit.layer(layer_name)
        for polygon in merged(layout, layer_name):
            polygon.layer = number
            polygon.datatype = datatype
            polygon.scale(scale)
            cell.add(polygon)
    for label in layout.labels:
        number, datatype = kit.layer(label.layer)
        cell.add(gdstk.Label(label.text, (label.x * scale, label.y * scale), layer=number, texttype=datatype))
    return cell


@dataclass
class Library:
    """One or more layouts written as one GDS library."""
    layouts: list

    def to_gds(self, path):
        library = gdstk.Library("knit_slice", unit=1e-6, precision=1e-9)
        for layout in self.layouts:
            add_cell(library, layout)
        library.write_gds(str(path))
