"""Locked corners"""

import math
from dataclasses import dataclass
from pathlib import Path

from ..layout.kit import ROOT, read_toml
from .errors import SpiceError

LIMITS = ROOT / "signoff" / "knit_slice.limits.toml"


@dataclass(frozen=True)
class Corner:
    key: str
    name: str
    models: str
    vdd: float
    temperature: float


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_limits(path):
    data = read_toml(path, "locked limits file", SpiceError)

    # Index the corner tables by name
    entries = data.get("corner")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpiceError(f"{path}: no [[corner]] tables")

    table = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise SpiceError(f"{path}: a corner has no name")
        if name in table:
            raise SpiceError(f"{path}: corner {name} appears twice")
        table[name] = entry
    return table


def corner(path, key, name, entry):
    process, vdd, temperature = entry.get("process"), entry.get("vdd"), entry.get("temp")
    if not isinstance(process, str) or not process.isalnum():
        raise SpiceError(f"{path}: corner {name} has no process, or an unreadable one ({process!r})")
    if not number(vdd) or vdd <= 0:
        raise SpiceError(f"{path}: corner {name} has no positive vdd ({vdd!r})")
    if not number(temperature):
        raise SpiceError(f"{path}: corner {name} has no temp ({temperature!r})")
    return Corner(key, name, f"mos_{process}", float(vdd), float(temperature))


def locked_corners(names, path=None):
    """The corners named by key, read from the locked limits when called."""
    path = Path(path or LIMITS)
    table = read_limits(path)
    corners = {}
    for key, name in names.items():
        if name not in table:
            raise SpiceError(f"{path}: no corner {name}")
        corners[key] = corner(path, key, name, table[name])
    return corners
