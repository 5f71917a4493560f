"""Cell description reader"""

from dataclasses import dataclass, field
from pathlib import Path

from .kit import read_toml

KINDS = ("gate input", "pass input", "pass output", "driven output")
CLASSES = ("core", "spacer")
KEYS = {"function", "sites", "class", "pairs", "pins", "functions", "paper_transistors", "max_capacitance"}


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    function: str
    sites: int
    kind: str
    pairs: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    path: Path = None
    functions: dict = field(default_factory=dict)
    paper_transistors: int = None
    max_capacitance: dict = field(default_factory=dict)

    @property
    def spacer(self):
        return self.kind == "spacer"


def read(path, name):
    """Read a cell's cell.toml, refusing unknown keys and values outside their sets."""
    path = Path(path)
    data = read_toml(path, "cell description", CellError)
    unknown = sorted(set(data) - KEYS)
    if unknown:
        raise CellError(f"{path}: unknown key {', '.join(unknown)}")
    for key in ("function", "sites", "class"):
        if key not in data:
            raise CellError(f"{path}: no {key}")

    # Check the frame entries
    sites = data["sites"]
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise CellError(f"{path}: sites is a whole number of sites, not {sites!r}")
    if data["class"] not in CLASSES:
        raise CellError(f"{path}: class {data['class']!r} is not one of {', '.join(CLASSES)}")
    if not isinstance(data["function"], str) or not data["function"].strip():
        raise CellError(f"{path}: function is not a sentence")

    # Check each pin's kind
    pins = data.get("pins", {})
    if not isinstance(pins, dict):
        raise CellError(f"{path}: pins is not a table of pin kinds")
    for pin, kind in pins.items():
        if kind not in KINDS:
            raise CellError(f"{path}: pin {pin} has the kind {kind!r}, not one of {', '.join(KINDS)}")

    # Check that each dual-rail pair is NAME and NAME_N, both pins of the cell
    pairs = data.get("pairs", [])
    if not isinstance(pairs, list):
        raise CellError(f"{path}: pairs is not a list")
    seen = set()
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(p, str) for p in pair)
                or pair[1] != f"{pair[0]}_N"):
            raise CellError(f"{path}: pair {pair!r} is not [NAME, NAME_N]")
        for pin in pair:
            if pin not in pins:
                raise CellError(f"{path}: pair {pair[0]}, {pair[1]} names {pin}, which has no kind under [pins]")
            if pin in seen:
                raise CellError(f"{path}: pin {pin} is in two pairs")
            seen.add(pin)
        if pins[pair[0]] != pins[pair[1]]:
            raise CellError(f"{path}: the rails of pair {pair[0]}, {pair[1]} differ in kind")

    # Check that every output has a Liberty function and nothing else does
    functions = data.get("functions", {})
    if not isinstance(functions, dict) or not all(isinstance(f, str) and f.strip() for f in functions.values()):
        raise CellError(f"{path}: functions is not a table of output pins and Liberty expressions")
    outputs = [pin for pin, kind in pins.items() if kind.endswith("output")]
    for pin in outputs:
        if pin not in functions:
            raise CellError(f"{path}: output {pin} has no entry under [functions]")
    for pin in functions:
        if pin not in outputs:
            raise CellError(f"{path}: [functions] names {pin}, which is not an output under [pins]")

    # Check the paper's transistor count where one is given
    paper = data.get("paper_transistors")
    if paper is not None and (isinstance(paper, bool) or not isinstance(paper, int) or paper < 1):
        raise CellError(f"{path}: paper_transistors is a whole number of transistors, not {paper!r}")

    # Check each output's own load limit where one is given
    limits = data.get("max_capacitance", {})
    if not isinstance(limits, dict):
        raise CellError(f"{path}: max_capacitance is not a table of output pins and loads in pF")
    for pin, value in limits.items():
        if pin not in outputs:
            raise CellError(f"{path}: max_capacitance names {pin}, which is not an output under [pins]")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CellError(f"{path}: max_capacitance of {pin} is a load in pF above 0, not {value!r}")

    return Cell(
        name, data["function"].strip(), sites, data["class"], [tuple(p) for p in pairs], dict(pins), path,
        {pin: text.strip() for pin, text in functions.items()}, paper, {pin: float(v) for pin, v in limits.items()},
    )


def check_ports(cell, circuit, supplies):
    """Hold the description's pins to the schematic's signal ports."""
    signals = [port for port in circuit.ports if port not in supplies]
    missing = [port for port in signals if port not in cell.pins]
    extra = [pin for pin in cell.pins if pin not in signals]
    if missing:
        raise CellError(f"{cell.path}: port {', '.join(missing)} of {circuit.path} has no kind under [pins]")
    if extra:
        raise CellError(f"{cell.path}: pin {', '.join(extra)} is not a signal port of {circuit.path}")
    for pin, kind in cell.pins.items():
        direction = circuit.directions[pin]
        expected = "I" if kind.endswith("input") else "O"
        if direction != expected:
            raise CellError(f"{cell.path}: pin {pin} is a {kind}, but {circuit.path} gives it direction {direction}")
