"""CDL schematic reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
REQUIRED = ("w", "l")
DIRECTIONS = ("I", "O", "B")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# Widths and lengths in metres; a size outside this range has lost or mistaken its unit
SIZE_RANGE = (10e-9, 100e-6)


class SchematicError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int = 1
    m: int = 1

    @property
    def kind(self):
        return MODELS[self.model]


@dataclass
class Schematic:
    name: str
    ports: list
    directions: dict
    devices: list = field(default_factory=list)
    path: Path = None

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SchematicError(f"{self.path}: no device {name} in {self.name}")


def value(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read the value {text!r}")
    number = float(match.group(1))
    return number * UNITS.get(match.group(2) or "", 1.0)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: schematic is missing")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))

    found = None
    for number, raw in lines:
        where = f"{path}:{number}"
        text = raw.strip()
        if not text:
            continue
        if text.startswith("*.PININFO") and not found:
            raise SchematicError(f"{where}: *.PININFO comes before .SUBCKT; it belongs inside the subcircuit")
        if text.startswith("*.PININFO"):
            for item in text.split()[1:]:
                pin, _, direction = item.partition(":")
                if direction not in DIRECTIONS:
                    raise SchematicError(f"{where}: port {pin} has the unknown direction {direction!r}")
                if pin not in found.ports:
                    raise SchematicError(f"{where}: *.PININFO names {pin}, which is not a port")
                found.directions[pin] = direction
            continue
        if text.startswith("*"):
            continue
        words = text.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if found:
                raise SchematicError(f"{where}: a second .SUBCKT; one cell per schematic")
            if len(words) < 2:
                raise SchematicError(f"{where}: .SUBCKT has no name")
            if len(set(words[2:])) != len(words[2:]):
                raise SchematicError(f"{where}: a port is listed twice on the .SUBCKT line")
            found = Schematic(words[1], words[2:], {}, path=path)
        elif head == ".ENDS":
            if not found:
                raise SchematicError(f"{where}: .ENDS without .SUBCKT")
            for later, rest in lines:
                rest = rest.strip()
                if later > number and rest and (not rest.startswith("*") or rest.startswith("*.PININFO")):
                    raise SchematicError(f"{path}:{later}: {rest!r} follows .ENDS; one cell per schematic")
            return check(found)
        elif head.startswith("M"):
            if not found:
                raise SchematicError(f"{where}: device outside a .SUBCKT")
            found.devices.append(device(words, where))
        else:
            raise SchematicError(f"{where}: cannot read {text!r}")
    raise SchematicError(f"{path}: no complete .SUBCKT ... .ENDS")


def device(words, where):
    if len(words) < 6:
        raise SchematicError(f"{where}: a MOS device needs drain, gate, source, bulk and a model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise SchematicError(f"{where}: unknown model {model!r} (known: {', '.join(sorted(MODELS))})")
    parameters = {}
    for item in words[6:]:
        key, equals, text = item.partition("=")
        if not equals:
            raise SchematicError(f"{where}: parameter {item!r} has no value")
        parameters[key.lower()] = text
    for key in REQUIRED:
        if key not in parameters:
            raise SchematicError(f"{where}: device {name} has no {key} parameter")
    w, l = value(parameters["w"], where), value(parameters["l"], where)
    ng, m = (value(parameters.get(key, "1"), where) for key in ("ng", "m"))
    if ng != int(ng) or m != int(m):
        raise SchematicError(f"{where}: device {name} has a fractional ng or m")
    ng, m = int(ng), int(m)
    if w <= 0 or l <= 0 or ng < 1 or m < 1:
        raise SchematicError(f"{where}: device {name} has a size that is not positive")
    low, high = SIZE_RANGE
    for key, size in (("w", w), ("l", l)):
        if not low <= size <= high:
            raise SchematicError(f"{where}: device {name} has {key}={parameters[key]}, which reads as {size:g} m, "
                                 f"outside {low * 1e9:g} nm to {high * 1e6:g} um; give its unit, such as 130n or 0.13u")
    return Device(name, drain, gate, source, bulk, model, w, l, ng, m)


def check(schematic):
    where = schematic.path
    if "VDD" not in schematic.ports or "VSS" not in schematic.ports:
        raise SchematicError(f"{where}: {schematic.name} has no VDD or VSS port")
    names = [d.name for d in schematic.devices]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise SchematicError(f"{where}: device {', '.join(repeated)} is named twice in {schematic.name}")
    for port in schematic.ports:
        if port not in schematic.directions:
            raise SchematicError(f"{where}: port {port} has no direction in *.PININFO")
    return schematic
