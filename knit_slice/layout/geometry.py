"""Layout shapes in nanometres"""

from dataclasses import dataclass, field

from . import kit


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def contains(self, other):
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and self.x1 >= other.x1 and self.y1 >= other.y1)

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)


def box(x0, y0, x1, y1):
    return Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def centred(x, y, width, height):
    return Rect(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


@dataclass
class Label:
    text: str
    layer: str
    x: int
    y: int


@dataclass
class Layout:
    name: str
    shapes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    gate_area: dict = field(default_factory=dict)
    diffusion_area: dict = field(default_factory=dict)

    def add(self, layer, rect):
        kit.layer(layer)
        self.shapes.setdefault(layer, []).append(rect)
        return rect

    def rect(self, layer, x0, y0, x1, y1):
        return self.add(layer, box(x0, y0, x1, y1))

    def pin(self, net, rect, layer="Metal1"):
        # Draw the pin shape on drawing, pin and text purposes as the kit's cells do
        self.add(f"{layer}.drawing", rect)
        self.add(f"{layer}.pin", rect)
        self.labels.append(Label(net, f"{layer}.text", (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2))
        self.pins.setdefault(net, []).append((layer, rect))

    def count_area(self, table, net, area):
        table[net] = table.get(net, 0) + area

    def extent(self, layers=None):
        rects = [r for name, rs in self.shapes.items() if layers is None or name in layers for r in rs]
        if not rects:
            return None
        return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                    max(r.x1 for r in rects), max(r.y1 for r in rects))
