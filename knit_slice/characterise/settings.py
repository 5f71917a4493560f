"""Characterisation settings"""

import math
from dataclasses import dataclass
from pathlib import Path

from ..layout.cell import KINDS
from ..layout.kit import PACKAGE, read_toml

SETTINGS = PACKAGE / "characterise" / "settings.toml"
POINTS = 5
KEYS = {"slews", "loads", "reference", "transient"}


class SettingsError(Exception):
    pass


@dataclass(frozen=True)
class Settings:
    slews: tuple
    loads: dict
    reference_slew: float
    reference_load: float
    start: float
    settle: float
    max_step: float
    path: Path = None

    @staticmethod
    def ramp(slew):
        """The whole 0% to 100% time of a straight ramp with this 20% to 80% slew."""
        return slew / 0.6

    @property
    def stop(self):
        return self.start + self.ramp(self.slews[-1]) + self.settle

    def screen_point(self, kind):
        """The middle of the table, where every side state is screened."""
        middle = POINTS // 2
        return self.slews[middle], self.loads[kind][middle]


def axis(path, name, values):
    if not isinstance(values, list) or len(values) != POINTS:
        raise SettingsError(f"{path}: {name} needs {POINTS} points, not {values!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SettingsError(f"{path}: {name} holds {value!r}, which is not a positive number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise SettingsError(f"{path}: {name} does not rise point by point: {values}")
    return tuple(float(value) for value in values)


def positive(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SettingsError(f"{path}: {name} is not a positive number: {value!r}")
    return float(value)


def read(path=None):
    """The table axes and the reference point, each checked."""
    path = Path(path or SETTINGS)
    data = read_toml(path, "characterisation settings", SettingsError)
    unknown = sorted(set(data) - KEYS)
    if unknown:
        raise SettingsError(f"{path}: unknown key {', '.join(unknown)}")
    for key in sorted(KEYS):
        if key not in data:
            raise SettingsError(f"{path}: no {key}")

    # Read one load axis for each kind of output
    loads = data["loads"]
    if not isinstance(loads, dict):
        raise SettingsError(f"{path}: loads is not a table of output kinds")
    outputs = [kind for kind in KINDS if kind.endswith("output")]
    for kind in loads:
        if kind not in outputs:
            raise SettingsError(f"{path}: loads names {kind!r}, which is not one of {', '.join(outputs)}")
    for kind in outputs:
        if kind not in loads:
            raise SettingsError(f"{path}: loads has no axis for a {kind}")

    reference = data["reference"]
    if not isinstance(reference, dict) or set(reference) != {"slew", "load"}:
        raise SettingsError(f"{path}: reference holds exactly a slew and a load")
    transient = data["transient"]
    if not isinstance(transient, dict) or set(transient) != {"start", "settle", "max_step"}:
        raise SettingsError(f"{path}: transient holds exactly a start, a settle and a max_step")
    slews = axis(path, "slews", data["slews"])
    axes = {kind: axis(path, f"loads.{kind}", loads[kind]) for kind in outputs}
    reference_slew = positive(path, "reference.slew", reference["slew"])
    reference_load = positive(path, "reference.load", reference["load"])

    # Keep the reference point inside every table, where Liberty can be read at it
    if not slews[0] <= reference_slew <= slews[-1]:
        raise SettingsError(f"{path}: reference.slew {reference_slew:g} lies outside the slews "
                            f"{slews[0]:g} to {slews[-1]:g}")
    for kind, values in axes.items():
        if not values[0] <= reference_load <= values[-1]:
            raise SettingsError(f"{path}: reference.load {reference_load:g} lies outside the {kind} loads "
                                f"{values[0]:g} to {values[-1]:g}")
    return Settings(
        slews=slews,
        loads=axes,
        reference_slew=reference_slew,
        reference_load=reference_load,
        start=positive(path, "transient.start", transient["start"]),
        settle=positive(path, "transient.settle", transient["settle"]),
        max_step=positive(path, "transient.max_step", transient["max_step"]),
        path=path,
    )
