"""Characterisation settings"""

import math
from dataclasses import dataclass
from pathlib import Path

from ..layout.cell import KINDS
from ..layout.kit import PACKAGE, read_toml

SETTINGS = PACKAGE / "characterise" / "settings.toml"
POINTS = 5
KEYS = {"slews", "loads", "reference", "waveform", "side_states", "limits", "transient"}
SLEW_SHARES = (0.2, 0.8)
INPUTS = [kind for kind in KINDS if kind.endswith("input")]
OUTPUTS = [kind for kind in KINDS if kind.endswith("output")]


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
    copies: int
    waveform: tuple
    within: float
    same: float
    chain_start_slew: float
    max_transition: dict
    max_capacitance: dict
    path: Path = None

    def edge(self, slew):
        """The rising edge of this 20% to 80% slew as (time from its start, share) points, in ns."""
        times = [time for time, _ in self.waveform]
        shares = [share for _, share in self.waveform]
        low, high = (interpolate(shares, times, share) for share in SLEW_SHARES)
        scale = slew / (high - low)
        return [((time - times[0]) * scale, share) for time, share in self.waveform]

    def ramp(self, slew):
        """How long an edge of this slew lasts, from 0% to 100% of the swing."""
        return self.edge(slew)[-1][0]

    @property
    def stop(self):
        return self.start + self.ramp(self.slews[-1]) + self.settle

    def screen_points(self, kind):
        """The table's four corners and its centre, where every side state is screened."""
        last, middle = POINTS - 1, POINTS // 2
        return [(i, j, self.slews[i], self.loads[kind][j])
                for i, j in ((0, 0), (0, last), (last, 0), (last, last), (middle, middle))]

    def min_capacitance(self, kind):
        return self.loads[kind][0]


def interpolate(xs, ys, x):
    """ys at x along rising xs."""
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} lies outside {xs[0]} to {xs[-1]}")


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def axis(path, name, values):
    if not isinstance(values, list) or len(values) != POINTS:
        raise SettingsError(f"{path}: {name} needs {POINTS} points, not {values!r}")
    for value in values:
        if not finite(value) or value <= 0:
            raise SettingsError(f"{path}: {name} holds {value!r}, which is not a positive number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise SettingsError(f"{path}: {name} does not rise point by point: {values}")
    return tuple(float(value) for value in values)


def positive(path, name, value):
    if not finite(value) or value <= 0:
        raise SettingsError(f"{path}: {name} is not a positive number: {value!r}")
    return float(value)


def whole(path, name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SettingsError(f"{path}: {name} is not a whole number above 0: {value!r}")
    return value


def table(path, name, data, keys, phrase):
    if not isinstance(data, dict) or set(data) != set(keys):
        raise SettingsError(f"{path}: {name} holds exactly {phrase}")
    return data


def waveform(path, data):
    """The rising edge, its times and shares both rising, from share 0 to share 1."""
    points = table(path, "waveform", data, ["points"], "its points")["points"]
    good = isinstance(points, list) and len(points) >= 2 and all(
        isinstance(point, list) and len(point) == 2 and all(finite(value) for value in point) for point in points)
    if not good:
        raise SettingsError(f"{path}: waveform.points is not a list of [time, share] pairs of numbers")
    if any(later[0] <= earlier[0] or later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
        raise SettingsError(f"{path}: waveform.points do not rise in both time and share")
    if (points[0][1], points[-1][1]) != (0, 1):
        raise SettingsError(f"{path}: waveform.points run from share {points[0][1]} to {points[-1][1]}, not 0 to 1")
    return tuple((float(time), float(share)) for time, share in points)


def by_kind(path, name, data, kinds):
    if not isinstance(data, dict) or set(data) != set(kinds):
        raise SettingsError(f"{path}: {name} gives exactly {', '.join(kinds)}")
    return {kind: positive(path, f"{name}.{kind}", data[kind]) for kind in kinds}


def read(path=None):
    """The table axes, the reference point, the input edge and the limits, each checked."""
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
    for kind in loads:
        if kind not in OUTPUTS:
            raise SettingsError(f"{path}: loads names {kind!r}, which is not one of {', '.join(OUTPUTS)}")
    for kind in OUTPUTS:
        if kind not in loads:
            raise SettingsError(f"{path}: loads has no axis for a {kind}")

    reference = table(path, "reference", data["reference"], ["slew", "load"], "a slew and a load")
    transient = table(path, "transient", data["transient"], ["start", "settle", "max_step", "copies"],
                      "a start, a settle, a max_step and copies")
    side_states = table(path, "side_states", data["side_states"], ["within", "same"], "the shares within and same")
    limits = table(path, "limits", data["limits"], ["chain_start_slew", "max_transition", "max_capacitance"],
                   "a chain_start_slew, a max_transition and a max_capacitance")
    slews = axis(path, "slews", data["slews"])
    axes = {kind: axis(path, f"loads.{kind}", loads[kind]) for kind in OUTPUTS}
    reference_slew = positive(path, "reference.slew", reference["slew"])
    reference_load = positive(path, "reference.load", reference["load"])
    within = positive(path, "side_states.within", side_states["within"])
    if within >= 1:
        raise SettingsError(f"{path}: side_states.within is a share below 1, not {within:g}")
    same = positive(path, "side_states.same", side_states["same"])
    if same >= within:
        raise SettingsError(f"{path}: side_states.same {same:g} is not below side_states.within {within:g}")

    # Keep the reference point inside every table, where Liberty can be read at it
    if not slews[0] <= reference_slew <= slews[-1]:
        raise SettingsError(f"{path}: reference.slew {reference_slew:g} lies outside the slews "
                            f"{slews[0]:g} to {slews[-1]:g}")
    for kind, values in axes.items():
        if not values[0] <= reference_load <= values[-1]:
            raise SettingsError(f"{path}: reference.load {reference_load:g} lies outside the {kind} loads "
                                f"{values[0]:g} to {values[-1]:g}")

    # Keep every limit inside the tables, so that a load or slew that meets it never leaves them
    transitions = by_kind(path, "limits.max_transition", limits["max_transition"], INPUTS)
    capacitances = by_kind(path, "limits.max_capacitance", limits["max_capacitance"], OUTPUTS)
    start = positive(path, "limits.chain_start_slew", limits["chain_start_slew"])
    for kind, value in transitions.items():
        if not slews[0] < value <= slews[-1]:
            raise SettingsError(f"{path}: limits.max_transition.{kind} {value:g} lies outside the slews "
                                f"{slews[0]:g} to {slews[-1]:g}")
    for kind, value in capacitances.items():
        if not axes[kind][0] < value <= axes[kind][-1]:
            raise SettingsError(f"{path}: limits.max_capacitance.{kind} {value:g} lies outside the {kind} loads "
                                f"{axes[kind][0]:g} to {axes[kind][-1]:g}")
    if start > transitions["pass input"]:
        raise SettingsError(f"{path}: limits.chain_start_slew {start:g} is above the pass input max_transition "
                            f"{transitions['pass input']:g}")
    return Settings(
        slews=slews,
        loads=axes,
        reference_slew=reference_slew,
        reference_load=reference_load,
        start=positive(path, "transient.start", transient["start"]),
        settle=positive(path, "transient.settle", transient["settle"]),
        max_step=positive(path, "transient.max_step", transient["max_step"]),
        copies=whole(path, "transient.copies", transient["copies"]),
        waveform=waveform(path, data["waveform"]),
        within=within,
        same=same,
        chain_start_slew=start,
        max_transition=transitions,
        max_capacitance=capacitances,
        path=path,
    )
