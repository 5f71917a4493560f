"""Deck writer"""

from dataclasses import dataclass, field

from ..layout import schematic
from .errors import SpiceError
from .kit import MODELS

# Thresholds of the kit's Liberty
DELAY_FRACTION = 0.5
SLEW_FRACTIONS = (0.2, 0.8)


@dataclass
class Deck:
    name: str
    text: str
    measures: list
    any_sign: frozenset = field(default_factory=frozenset)


def level(vdd, fraction=DELAY_FRACTION):
    return f"{fraction * vdd:.6g}"


def crossing(node, edge, vdd, fraction=DELAY_FRACTION, after=None):
    """The first crossing of a share of the supply on one edge, after a time in seconds when one is given."""
    text = f"v({node}) val={level(vdd, fraction)} {edge}=1"
    return text if after is None else f"{text} td={after:.6g}"


def delay_measure(name, trig, trig_edge, targ, targ_edge, vdd, fraction=DELAY_FRACTION, after=None):
    """From the trigger at the delay threshold to the target at fraction of the supply."""
    return (f".meas tran {name} trig {crossing(trig, trig_edge, vdd, after=after)}"
            f" targ {crossing(targ, targ_edge, vdd, fraction, after)}")


def slew_measure(name, node, edge, vdd, after=None):
    low, high = SLEW_FRACTIONS
    start, end = (low, high) if edge == "rise" else (high, low)
    return (f".meas tran {name} trig {crossing(node, edge, vdd, start, after)}"
            f" targ {crossing(node, edge, vdd, end, after)}")


def value_measure(name, expression, at):
    return f".meas tran {name} find {expression} at={at:.6g}"


def level_measure(name, node, high, at, vdd):
    """The node's distance from the rail it has left, near the supply once it has settled at the other."""
    expression = f"v({node})" if high else f"{vdd:g}-v({node})"
    return value_measure(name, f"par('{expression}')", at)


def charge_measure(name, source, start, stop):
    return f".meas tran {name} integ i({source}) from={start:.6g} to={stop:.6g}"


def charge_measures(sources, start, stop):
    """Each supply source's charge over a window, named after its node."""
    return [charge_measure(f"{node}_charge", source, start, stop) for node, source in sources.items()]


def average_current_measure(name, source, start, stop):
    return f".meas tran {name} avg i({source}) from={start:.6g} to={stop:.6g}"


def ramp(vdd, rising, edges, ramp_time):
    """A straight 0-100% ramp at each edge time, alternating direction from the first."""
    value, other = (0.0, vdd) if rising else (vdd, 0.0)
    points = [(0.0, value)]
    for start in edges:
        points += [(start, value), (start + ramp_time, other)]
        value, other = other, value
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def supply_lines(vdd, sources):
    """One source per supply node, each at vdd."""
    return [f"{source} {node} 0 {vdd:g}" for node, source in sources.items()]


def supplies(corner):
    return [*supply_lines(corner.vdd, {"vdd": "vdd"}), "vss vss 0 0"]


def measure_names(name, measures):
    names = []
    for statement in measures:
        words = statement.split()
        if len(words) < 3 or words[0].lower() not in (".meas", ".measure"):
            raise SpiceError(f"deck {name}: not a measure statement: {statement!r}")

        # Compare in lower case, as ngspice prints every name
        names.append(words[2].lower())
    repeated = sorted({item for item in names if names.count(item) > 1})
    if repeated:
        raise SpiceError(f"deck {name}: measurement {', '.join(repeated)} appears twice")
    return names


def deck(name, title, corner, body, measures, step, stop, includes=(), any_sign=()):
    """A transient deck, loading the kit's models when a corner is given. Measurements named in any_sign
    may take either sign, and every other one is a positive time unless it ends in _charge."""
    names = measure_names(name, measures)
    unknown = sorted({item.lower() for item in any_sign} - set(names))
    if unknown:
        raise SpiceError(f"deck {name}: measurement {', '.join(unknown)} may take either sign but is not measured")
    lines = [f"* {title}"]
    if corner:
        lines += [f".lib {MODELS} {corner.models}", *(f".include {item}" for item in includes)]
        lines += [f".temp {corner.temperature:g}"]
    lines += ["", *body, "", f".tran {step:g} {stop:g}", "", *measures, ""]

    # Hold ngspice to one thread, since its OpenMP default is two
    lines += [".control", "set num_threads=1", ".endc", ".end", ""]
    return Deck(name, "\n".join(lines), names, frozenset(item.lower() for item in any_sign))


def cell_subcircuit(path):
    """A schematic as an ngspice subcircuit."""
    try:
        cell = schematic.read(path)
    except schematic.SchematicError as error:
        raise SpiceError(str(error)) from None
    if not cell.devices:
        raise SpiceError(f"{path}: {cell.name} has no devices")

    # Call the kit's devices as subcircuit instances, as ngspice needs
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model}"
            f" w={device.w:.6g} l={device.l:.6g} ng={device.ng} m={device.m}"
        )
    lines.append(".ends")
    return "\n".join(lines)
