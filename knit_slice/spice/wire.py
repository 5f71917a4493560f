"""Wire parasitics from the kit's extraction rules"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..layout.kit import KitError, pdk_root

EXTRACTION = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"

# Magic's own names of the kit's routing layers
MAGIC_LAYERS = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4", "Metal5": "metal5"}

# The variant that Magic extracts by default, which holds the typical values
TYPICAL_VARIANT = "()"

RESIST = re.compile(r"^resist\s+\S+/(\w+)\s+(\S+)")
AREA = re.compile(r"^defaultareacap\s+\S+\s+(\w+)\s+(\S+)$")
PERIMETER = re.compile(r"^defaultperimeter\s+\S+\s+(\w+)\s+(\S+)$")

MILLIOHM = 1e-3
ATTOFARAD = 1e-18


class WireError(Exception):
    pass


@dataclass(frozen=True)
class Layer:
    """A routing layer's typical sheet resistance in ohm per square and its capacitance to the substrate."""
    name: str
    sheet_ohm: float
    area_af_per_um2: float
    perimeter_af_per_um: float


@dataclass(frozen=True)
class Wire:
    layer: Layer
    width_um: float
    length_um: float
    segments: int

    @property
    def ohm_per_um(self):
        return self.layer.sheet_ohm / self.width_um

    @property
    def farad_per_um(self):
        """Area capacitance over the width and fringe capacitance along both edges."""
        return (self.layer.area_af_per_um2 * self.width_um + 2 * self.layer.perimeter_af_per_um) * ATTOFARAD

    @property
    def resistance(self):
        return self.ohm_per_um * self.length_um

    @property
    def capacitance(self):
        return self.farad_per_um * self.length_um


def extraction_file():
    try:
        return pdk_root() / EXTRACTION
    except KitError as error:
        raise WireError(str(error)) from None


def read_layer(name, path=None):
    """A layer's typical values from the extract section of Magic's technology file for the kit."""
    path = Path(path) if path else extraction_file()
    if name not in MAGIC_LAYERS:
        raise WireError(f"no routing layer {name!r}; the layers are {', '.join(MAGIC_LAYERS)}")
    magic = MAGIC_LAYERS[name]
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WireError(f"{path}: cannot read the kit's extraction rules ({error})") from None

    # Take each value from the blocks that hold the typical variant
    found, inside, variants = {}, False, {TYPICAL_VARIANT}
    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if line == "extract":
            inside = True
            continue
        if not inside:
            continue
        if line == "end":
            break
        if line.startswith("variants "):
            words = line.split(None, 1)[1]
            variants = {"*"} if words == "*" else {word.strip() for word in words.split(",")}
            continue
        if not variants & {TYPICAL_VARIANT, "*"}:
            continue
        for key, pattern in (("resist", RESIST), ("area", AREA), ("perimeter", PERIMETER)):
            match = pattern.match(line)
            if match and match.group(1) == magic:
                if key in found:
                    raise WireError(f"{path}:{number}: a second typical {key} value for {magic}")
                try:
                    found[key] = float(match.group(2))
                except ValueError:
                    raise WireError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    missing = [key for key in ("resist", "area", "perimeter") if key not in found]
    if missing:
        raise WireError(f"{path}: no typical {', '.join(missing)} value for {magic} in the extract section")
    return Layer(name, found["resist"] * MILLIOHM, found["area"], found["perimeter"])


def positive(value, where, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WireError(f"{where} is {value!r}, not a number")
    if whole and not isinstance(value, int):
        raise WireError(f"{where} is {value!r}, not a whole number")
    if value <= 0:
        raise WireError(f"{where} is {value!r}, not above 0")
    return value


def read_wire(path, extraction=None):
    """The [wire] table of a bench description: layer, width_um, length_um and segments."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise WireError(f"{path}: cannot read the bench description ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise WireError(f"{path}: cannot read the bench description ({error})") from None
    table = data.get("wire")
    if not isinstance(table, dict):
        raise WireError(f"{path}: no [wire] table")
    missing = [key for key in ("layer", "width_um", "length_um", "segments") if key not in table]
    if missing:
        raise WireError(f"{path}: [wire] has no {', '.join(missing)}")
    unknown = sorted(set(table) - {"layer", "width_um", "length_um", "segments"})
    if unknown:
        raise WireError(f"{path}: [wire] has the unknown key {', '.join(unknown)}")
    layer = read_layer(table["layer"], extraction) if isinstance(table["layer"], str) else None
    if layer is None:
        raise WireError(f"{path}: wire.layer is {table['layer']!r}, not a layer name")
    return Wire(layer, positive(table["width_um"], f"{path}: wire.width_um"),
                positive(table["length_um"], f"{path}: wire.length_um"),
                positive(table["segments"], f"{path}: wire.segments", whole=True))


def ladder(name, wire):
    """A subcircuit of the wire as equal pi sections between ports A and B."""
    resistance = wire.resistance / wire.segments
    half = wire.capacitance / wire.segments / 2
    nodes = ["A"] + [f"n{index}" for index in range(1, wire.segments)] + ["B"]
    lines = [f".subckt {name} A B"]
    for index, (first, second) in enumerate(zip(nodes, nodes[1:]), 1):
        lines.append(f"R{index} {first} {second} {resistance:.6g}")
        lines.append(f"C{index}a {first} 0 {half:.6g}")
        lines.append(f"C{index}b {second} 0 {half:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
