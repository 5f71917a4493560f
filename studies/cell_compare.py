"""Cell comparison, ks_xor2_1 against the kit's XOR2 and XNOR2"""

import argparse
import json
import math
import os
import re
import shlex
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from knit_slice import processes  # noqa: E402
from knit_slice.characterise import settings as settings_file  # noqa: E402
from knit_slice.characterise.datasheet import DatasheetError, read_library  # noqa: E402
from knit_slice.characterise.lookup import (  # noqa: E402
    liberty_slew, pin_capacitance, read_kit_library, table_value,
)
from knit_slice.spice.corners import locked_corners  # noqa: E402
from knit_slice.spice.deck import (  # noqa: E402
    SLEW_FRACTIONS, charge_measures, deck, delay_measure, level_measure, ramp, slew_measure, supply_lines,
)
from knit_slice.spice.errors import SpiceError  # noqa: E402
from knit_slice.spice.extract import extract as signoff_extract  # noqa: E402
from knit_slice.spice.kit import kit_files  # noqa: E402
from knit_slice.spice.run import run_decks  # noqa: E402
from knit_slice.spice.subcircuit import read_subcircuit  # noqa: E402

SIGNOFF_CONFIG = "signoff/knit_slice.toml"
OUT = Path("build") / "compare" / "cells.json"
DRIVER = "sg13g2_inv_1"
FANOUT = 4
SUPPLIES = ("VDD", "VSS")
CORNERS = {"typ": "typ_1p20V_27C", "slow_m40c": "slow_1p08V_m40C", "slow_125c": "slow_1p08V_125C"}
TYPICAL = "typ"

# Kit and project views, relative to the kit folder and the project root
KIT_CORNER = "typ_1p20V_25C"
KIT_LIBERTY = Path("libs.ref") / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{KIT_CORNER}.lib"
KIT_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
OUR_LIBERTY = Path("lib") / "knit_slice_typ_1p20V_27C.lib"
OUR_CORNER = "typ_1p20V_27C"
OUR_LEF = Path("lef") / "ks_xor2_1.lef"

# Input sequence from A = B = 0, one pin toggling per event, so each edge of each pin meets the other pin at 0 and 1
SEQUENCE = ("A", "B", "A", "B", "B", "A", "B", "A")

# Event timing in ns, with each output's level read just before the next event
FIRST = 1.0
SPACING = 2.0
LEVEL_BEFORE = 0.01

# Each output must be within this share of the supply from its rail just before the next event
SETTLED = 0.05

# Bench delay over Liberty delay at a check point. The kit's arc gives 0.92 and ks_xor2_1's 1.33, high because
# Y charges through A's inverter where the Liberty holds A ideal, so 0.8 to 1.5 holds both while a factor of 2 or
# swapped rise and fall (0.71 for the kit's arc, 3.0 for ks_xor2_1's, before the side states were screened at
# five points) falls outside.
BAND = (0.8, 1.5)

NS = 1e-9
FJ = 1e-15


class StudyError(Exception):
    pass


def log(message):
    print(f"compare: {message}", flush=True)


@dataclass(frozen=True)
class Output:
    cell: str
    pin: str
    node: str
    function: str


@dataclass(frozen=True)
class Contender:
    key: str
    cells: dict
    rails: dict
    outputs: tuple

    @property
    def names(self):
        return tuple(self.cells)


# Each contender's cells with the bench net of each pin, and each input's rails, true or inverted
KS = Contender(
    key="ks_xor2_1",
    cells={"ks_xor2_1": {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n", "Y": "y", "Y_N": "y_n"}},
    rails={"A": (("a", False), ("a_n", True)), "B": (("b", False), ("b_n", True))},
    outputs=(Output("ks_xor2_1", "Y", "y", "xor"), Output("ks_xor2_1", "Y_N", "y_n", "xnor")),
)
KIT = Contender(
    key="sg13g2_xor2_1+sg13g2_xnor2_1",
    cells={"sg13g2_xor2_1": {"A": "a", "B": "b", "X": "x"}, "sg13g2_xnor2_1": {"A": "a", "B": "b", "Y": "xn"}},
    rails={"A": (("a", False),), "B": (("b", False),)},
    outputs=(Output("sg13g2_xor2_1", "X", "x", "xor"), Output("sg13g2_xnor2_1", "Y", "xn", "xnor")),
)
CONTENDERS = (KS, KIT)
NETLISTS = {"ks_xor2_1": KS, "sg13g2_xor2_1": KIT, "sg13g2_xnor2_1": KIT}
DRIVER_PORTS = {"Y", "A", "VDD", "VSS"}


@dataclass(frozen=True)
class CheckPoint:
    contender: str
    cell: str
    pin: str
    output: str
    edge: str
    side: dict
    when: str
    liberty: str


# One arc of each contender against its Liberty. A side of None takes the slowest side state, as the project's
# tables do. The kit's arc is the one of sg13g2_xor2_1 whose rise and fall differ most at the bench's point, so
# that a swap shows.
CHECKS = (
    CheckPoint(KIT.key, "sg13g2_xor2_1", "A", "X", "fall", {"B": 1}, "B", "kit"),
    CheckPoint(KS.key, "ks_xor2_1", "B", "Y", "rise", None, None, "ours"),
)

# Pass inputs that a second typical run drives from ideal sources, as the project's Liberty holds them
IDEAL = {KS.key: ("A",)}


# Stimulus

@dataclass(frozen=True)
class Event:
    index: int
    pin: str
    edge: str
    side: dict
    before: dict
    after: dict
    time: float


def logic(function, state):
    value = state["A"] ^ state["B"]
    return value if function == "xor" else 1 - value


def events():
    """The input events in order, each with its time in ns and the states around it."""
    state, found = {"A": 0, "B": 0}, []
    for index, pin in enumerate(SEQUENCE, 1):
        after = dict(state, **{pin: 1 - state[pin]})
        side = {name: value for name, value in state.items() if name != pin}
        edge = "rise" if after[pin] else "fall"
        found.append(Event(index, pin, edge, side, state, after, FIRST + (index - 1) * SPACING))
        state = after
    return found


def stop_time():
    return FIRST + len(SEQUENCE) * SPACING


def energy_window():
    """Both ends are in the settled state A = B = 0, so no charge stays stored between them."""
    return FIRST / 2, stop_time()


def other(edge):
    return "fall" if edge == "rise" else "rise"


def driver_wave(vdd, pin, inverted, ramp_time):
    """The ramp into the driver of one rail, which carries the rail's complement."""
    times = [event.time * NS for event in events() if event.pin == pin]

    # Start high under a rail that starts low, since every pin starts at 0
    return ramp(vdd, bool(inverted), times, ramp_time * NS)


# Netlists

def extract(root, folder, report=log):
    """Extract the cells under test and the kit's, the same way, into the run folder."""
    try:
        return read_netlists(signoff_extract(root, [*KS.names, *KIT.names, DRIVER], folder, report=report))
    except SpiceError as error:
        raise StudyError(str(error)) from None


def expected_ports(name):
    if name == DRIVER:
        return DRIVER_PORTS
    return set(NETLISTS[name].cells[name]) | set(SUPPLIES)


def read_netlists(folder):
    """Each extracted netlist, with its ports held to the bench and at least one transistor."""
    netlists = {}
    for name in [*KS.names, *KIT.names, DRIVER]:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise StudyError(f"{path}: the extracted netlist of {name} was not written")
        try:
            netlist = read_subcircuit(path.resolve(), name)
        except SpiceError as error:
            raise StudyError(str(error)) from None
        ports, expected = set(netlist.ports), expected_ports(name)
        if ports != expected or len(netlist.ports) != len(ports):
            raise StudyError(f"{path}: {name} has ports {' '.join(netlist.ports)}, "
                             f"not {' '.join(sorted(expected))}")
        if not netlist.transistors:
            raise StudyError(f"{path}: {name} holds no transistors")
        netlists[name] = netlist
    return netlists


def instance(label, netlist, nets):
    missing = [port for port in netlist.ports if port not in nets]
    if missing:
        raise StudyError(f"{netlist.path}: port {', '.join(missing)} of {netlist.name} has no bench net")
    return f"x_{label} {' '.join(nets[port] for port in netlist.ports)} {netlist.name}"


# Bench deck

SOURCES = {"drive": "v_drive", "cell": "v_cell", "load": "v_load"}


def energy_measures():
    start, stop = energy_window()
    return charge_measures(SOURCES, start * NS, stop * NS)


def measure_name(event, what, output=None):
    return f"e{event.index}_{output.node}_{what}" if output else f"e{event.index}_{what}"


def bench_measures(contender, vdd):
    measures = []
    for event in events():
        pin_node = contender.rails[event.pin][0][0]
        after = event.time * NS
        measures.append(slew_measure(measure_name(event, "in_slew"), pin_node, event.edge, vdd, after))
        settled_at = (event.time + SPACING - LEVEL_BEFORE) * NS
        for output in contender.outputs:
            before, final = logic(output.function, event.before), logic(output.function, event.after)
            if before == final:
                raise StudyError(f"event {event.index} leaves {output.cell} {output.pin} at {final}")
            edge = "rise" if final else "fall"
            measures += [
                delay_measure(measure_name(event, "delay", output), pin_node, event.edge, output.node, edge, vdd,
                              after=after),
                delay_measure(measure_name(event, "stage", output), f"in_{pin_node}", other(event.edge),
                              output.node, edge, vdd, after=after),
                slew_measure(measure_name(event, "slew", output), output.node, edge, vdd, after),
                level_measure(measure_name(event, "level", output), output.node, final, settled_at, vdd),
            ]
    return measures + energy_measures()


def bench_deck(contender, corner, netlists, settings, ideal=()):
    """One contender at one corner, inputs from kit inverters and each output into four kit inverter inputs."""
    vdd = corner.vdd
    body = [".option method=gear reltol=1e-4", "", *supply_lines(vdd, SOURCES)]
    driver = netlists[DRIVER]

    # Drive every rail from its own inverter on the drive supply, or from an ideal one for the pins named ideal.
    # Each inverter's input is a straight ramp whose 20% to 80% time is the reference slew.
    ramp_time = settings.reference_slew / (SLEW_FRACTIONS[1] - SLEW_FRACTIONS[0])
    for pin, rails in contender.rails.items():
        for node, inverted in rails:
            body.append(f"v_in_{node} in_{node} 0 {driver_wave(vdd, pin, inverted, ramp_time)}")
            if pin in ideal:
                body.append(f"b_drive_{node} {node} 0 v={vdd:g}-v(in_{node})")
            else:
                body.append(instance(f"drive_{node}", driver, {"Y": node, "A": f"in_{node}", "VDD": "drive",
                                                               "VSS": "0"}))

    # Place the cells under test on their own supply
    for name, pins in contender.cells.items():
        body.append(instance(f"dut_{name}", netlists[name], dict(pins, VDD="cell", VSS="0")))

    # Load each output with kit inverter inputs on the load supply
    for output in contender.outputs:
        for count in range(1, FANOUT + 1):
            load = f"{output.node}_{count}"
            body.append(instance(f"load_{load}", driver, {"Y": f"load_{load}", "A": output.node, "VDD": "load",
                                                          "VSS": "0"}))

    includes = sorted({str(netlists[name].path) for name in (*contender.names, DRIVER)})
    title = f"{contender.key} driven by {DRIVER}, {FANOUT} {DRIVER} loads per output, {corner.name}"
    name = f"{corner.key}_{contender.key.replace('+', '_')}"
    if ideal:
        title += f", {' and '.join(ideal)} from ideal sources"
        name += "_ideal_" + "_".join(pin.lower() for pin in ideal)
    return deck(name, title, corner, body, bench_measures(contender, vdd), settings.max_step * NS,
                stop_time() * NS, includes)


# Figures

def measured(values, name, source):
    if name not in values:
        raise StudyError(f"{source}: measurement {name} is missing")
    return values[name]


def positive(value, what, source):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise StudyError(f"{source}: {what} is not positive ({value!r})")
    return value


def worst(arcs, key):
    """The arc with the largest figure, the first of them on a tie."""
    if not arcs:
        raise StudyError(f"no arcs to take the worst {key} from")
    return max(arcs, key=lambda arc: arc[key])


def energies(values, vdd, source):
    """Mean energy per input event in fJ, from each supply's charge over the window."""
    per_event = {node: -measured(values, f"{node}_charge", source) * vdd / len(SEQUENCE) / FJ for node in SOURCES}
    figures = {
        "drivers_and_cell": per_event["drive"] + per_event["cell"],
        "cell": per_event["cell"],
        "loads": per_event["load"],
    }
    for label, value in figures.items():
        positive(value, f"the {label.replace('_', ' ')} energy per event", source)
    return figures


def arc_label(event, output, edge):
    side = ", ".join(f"{pin}={value}" for pin, value in event.side.items())
    return f"{event.pin} {event.edge} ({side}) to {output.cell} {output.pin} {edge}"


def event_label(event):
    side = ", ".join(f"{pin}={value}" for pin, value in event.side.items())
    return f"{event.time:g} ns: {event.pin} {event.edge} ({side})"


def contender_figures(contender, corner, values, source):
    """Every arc of one contender at one corner, with its worst delays and slew and its energies."""
    arcs = []
    for event in events():
        input_slew = positive(measured(values, measure_name(event, "in_slew"), source) / NS,
                              f"the input slew of event {event.index}", source)
        for output in contender.outputs:
            edge = "rise" if logic(output.function, event.after) else "fall"
            figures = {}
            for what, key in (("delay", "delay_ns"), ("stage", "stage_delay_ns"), ("slew", "output_slew_ns")):
                name = measure_name(event, what, output)
                figures[key] = positive(measured(values, name, source) / NS, name, source)

            # Refuse an output that had not settled before the next event
            name = measure_name(event, "level", output)
            headroom = measured(values, name, source)
            if headroom < (1 - SETTLED) * corner.vdd:
                raise StudyError(f"{source}: {output.cell} {output.pin} is {corner.vdd - headroom:.3g} V from its "
                                 f"rail at the end of event {event.index}, over the {SETTLED:.0%} of the supply "
                                 f"allowed, so the events are too close")
            arcs.append({
                "arc": arc_label(event, output, edge), "event": event.index, "pin": event.pin, "edge": event.edge,
                "side": dict(event.side), "cell": output.cell, "output": output.pin, "output_edge": edge,
                "input_slew_ns": input_slew, **figures,
            })
    delay, stage, slew = worst(arcs, "delay_ns"), worst(arcs, "stage_delay_ns"), worst(arcs, "output_slew_ns")
    return {
        "arcs": arcs,
        "worst_delay_ns": delay["delay_ns"], "worst_delay_arc": delay["arc"],
        "worst_stage_delay_ns": stage["stage_delay_ns"], "worst_stage_delay_arc": stage["arc"],
        "worst_output_slew_ns": slew["output_slew_ns"], "worst_output_slew_arc": slew["arc"],
        "energy_per_event_fj": energies(values, corner.vdd, source),
    }


# Area

def lef_area(path, name):
    """A macro's SIZE from a LEF file, in um2."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: the LEF file is missing")
    content = path.read_text()
    block = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", content,
                      re.MULTILINE | re.DOTALL)
    if not block:
        raise StudyError(f"{path}: no MACRO {name}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.MULTILINE)
    if len(sizes) != 1:
        raise StudyError(f"{path}: MACRO {name} gives SIZE {len(sizes)} times, not once")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise StudyError(f"{path}: MACRO {name} has an unreadable SIZE {' BY '.join(sizes[0])}") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise StudyError(f"{path}: MACRO {name} has SIZE {width:g} BY {height:g}, which is not positive")
    return width * height


def areas(root, kit_folder):
    kit_lef = Path(kit_folder) / KIT_LEF
    return {
        KS.key: lef_area(Path(root) / OUR_LEF, "ks_xor2_1"),
        KIT.key: sum(lef_area(kit_lef, name) for name in KIT.names),
    }


# Liberty

def read_libraries(kit_folder, root):
    """The kit's typical Liberty file and the project's, each read and checked as the datasheet reads them."""
    try:
        return (read_kit_library(Path(kit_folder) / KIT_LIBERTY, KIT_CORNER),
                read_library(Path(root) / OUR_LIBERTY, OUR_CORNER))
    except DatasheetError as error:
        raise StudyError(str(error)) from None


def in_band(ratio, band=None):
    low, high = band or BAND
    return low <= ratio <= high


def check_arc(point, figures):
    """The bench arc a check point compares, the slowest side state when the point names none."""
    arcs = [arc for arc in figures["arcs"]
            if arc["cell"] == point.cell and arc["pin"] == point.pin and arc["output"] == point.output
            and arc["output_edge"] == point.edge and (point.side is None or arc["side"] == point.side)]
    if not arcs or (point.side is not None and len(arcs) != 1):
        raise StudyError(f"the bench has {len(arcs)} arcs for the check of {point.cell} {point.pin} to "
                         f"{point.output} {point.edge}")
    return worst(arcs, "delay_ns")


def compare(point, arc, library, load):
    """One bench arc's delay and output slew against the Liberty at the arc's input slew and the load."""
    slew = liberty_slew(library, arc["input_slew_ns"], arc["edge"])
    tables = {name: table_value(library, point.cell, point.output, point.pin, point.when, name, slew, load)
              for name in (f"cell_{point.edge}", f"cell_{other(point.edge)}", f"{point.edge}_transition")}
    return {
        "arc": arc["arc"], "bench_delay_ns": arc["delay_ns"], "bench_input_slew_ns": arc["input_slew_ns"],
        "liberty_input_slew_ns": slew, "liberty_delay_ns": tables[f"cell_{point.edge}"],
        "ratio": arc["delay_ns"] / tables[f"cell_{point.edge}"],
        "ratio_with_rise_and_fall_swapped": arc["delay_ns"] / tables[f"cell_{other(point.edge)}"],
        "bench_output_slew_ns": arc["output_slew_ns"],
        "liberty_output_slew_ns": tables[f"{point.edge}_transition"],
        "output_slew_ratio": liberty_slew(library, arc["output_slew_ns"], point.edge)
        / tables[f"{point.edge}_transition"],
    }


def check(point, figures, library, load, corner, ideal_figures=None):
    """One bench arc against its Liberty, judged by the band on its delay ratio alone."""
    temperature = library.temperature
    found = {
        "contender": point.contender, "corner": corner.name, "liberty": str(library.path),
        "liberty_when": point.when or "none, slowest side state", "load_pf": load,
        "liberty_temperature_c": temperature, "bench_temperature_c": corner.temperature,
        "temperature_note": (f"the Liberty is at {temperature:g} C and the bench at {corner.temperature:g} C"
                             if temperature != corner.temperature else "the Liberty and the bench share the "
                             "temperature"),
        **compare(point, check_arc(point, figures), library, load),
    }
    found["in_band"] = in_band(found["ratio"])

    # Add the same arc with the pass inputs at ideal sources, which the band does not judge
    if ideal_figures is not None:
        found["ideal_pass_inputs"] = {"pins": list(IDEAL[point.contender]),
                                      **compare(point, check_arc(point, ideal_figures), library, load)}
    return found


def checks(figures, kit_library, our_library, corner, ideal_figures=None):
    """Both check points at the typical corner, each failing the study outside the band."""
    libraries = {"kit": kit_library, "ours": our_library}
    ideal_figures = ideal_figures or {}
    try:
        load = FANOUT * pin_capacitance(kit_library, DRIVER, "A")
        points = [check(point, figures[point.contender], libraries[point.liberty], load, corner,
                        ideal_figures.get(point.contender)) for point in CHECKS]
    except DatasheetError as error:
        raise StudyError(str(error)) from None
    return {
        "band": list(BAND),
        "load": f"{FANOUT} {DRIVER} A pins at the capacitance of the kit's typical Liberty",
        "slew": "the bench's 20% to 80% slews at the cell pin and output, scaled to the Liberty's slew thresholds "
                "and derate; the output slew ratio is reported and not judged",
        "points": points,
    }


def refuse_out_of_band(summary):
    low, high = summary["band"]
    outside = [point for point in summary["points"] if not in_band(point["ratio"], (low, high))]
    if outside:
        raise StudyError("; ".join(
            f"{point['contender']} {point['arc']}: bench {point['bench_delay_ns'] * 1e3:.1f} ps against the "
            f"Liberty's {point['liberty_delay_ns'] * 1e3:.1f} ps, ratio {point['ratio']:.3f}, outside {low:g} to "
            f"{high:g}" for point in outside))


# Run

def core_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def reason(error):
    return error.strerror or str(error)


def clear_out(out, report=log):
    """Make the JSON's folder and remove an earlier result, so that a failed run leaves none behind."""
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        if out.exists():
            out.unlink()
            report(f"removed the earlier {out}")
    except OSError as error:
        raise StudyError(f"{out}: cannot write the JSON ({reason(error)})") from None


def write_json(path, data):
    staging = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        staging.write_text(json.dumps(data, indent=2) + "\n")
        os.replace(staging, path)
    except OSError as error:
        raise StudyError(f"{path}: cannot write the JSON ({reason(error)})") from None


def finish(out, data):
    """Refuse a check outside the band before anything is written, then write the JSON."""
    refuse_out_of_band(data["check"])
    write_json(out, data)


def simulate(decks, run_dir, kit, jobs, report=log):
    try:
        return run_decks(decks, run_dir, kit, jobs, report=report)
    except SpiceError as error:
        raise StudyError(str(error)) from None


def result(command, kit_folder, settings, area, figures, summary, root=ROOT):
    return {
        "run": command,
        "kit": {
            "path": str(kit_folder),
            "liberty": [str(Path(kit_folder) / KIT_LIBERTY), str(Path(root) / OUR_LIBERTY)],
            "lef": [str(Path(kit_folder) / KIT_LEF), str(Path(root) / OUR_LEF)],
            "netlists": f"signoff extract {SIGNOFF_CONFIG} {' '.join([*KS.names, *KIT.names, DRIVER])}",
        },
        "bench": {
            "driver": DRIVER, "loads_per_output": FANOUT, "driver_input_slew_ns": settings.reference_slew,
            "event_spacing_ns": SPACING, "sequence": [event_label(event) for event in events()],
            "supplies": "the cells under test and their drivers each on their own supply, the loads on a third",
            "energy": f"mean per event of each supply's energy from {energy_window()[0]:g} ns, before the first "
                      f"event, to the end of the run, leakage included; the ramps into the drivers are not counted",
            "delay": "cell delay from the true rail of the input pin at 50%, stage delay from the driver's input "
                     "ramp at 50%, both to the output at 50%",
        },
        "area_um2": area,
        "corners": figures,
        "check": summary,
    }


def summarise(data, report=log):
    for corner, table in data["corners"].items():
        for contender in CONTENDERS:
            item = table[contender.key]
            energy = item["energy_per_event_fj"]
            report(f"{corner} {contender.key}: worst delay {item['worst_delay_ns'] * 1e3:.1f} ps, worst stage "
                   f"delay {item['worst_stage_delay_ns'] * 1e3:.1f} ps, worst slew "
                   f"{item['worst_output_slew_ns'] * 1e3:.1f} ps, energy {energy['drivers_and_cell']:.2f} fJ with "
                   f"drivers, {energy['cell']:.2f} fJ in the cell")
    for point in data["check"]["points"]:
        ideal = point.get("ideal_pass_inputs")
        note = f", {ideal['ratio']:.3f} with {' and '.join(ideal['pins'])} from ideal sources" if ideal else ""
        report(f"check {point['contender']} {point['arc']}: bench {point['bench_delay_ns'] * 1e3:.1f} ps, Liberty "
               f"{point['liberty_delay_ns'] * 1e3:.1f} ps, ratio {point['ratio']:.3f}{note}")


def study(args, command, report=log):
    root = ROOT
    out = Path(args.out) if Path(args.out).is_absolute() else root / args.out
    jobs = args.jobs or core_count()

    # Clear the way for the JSON before the long runs
    clear_out(out, report)

    # Read the corners, settings, kit, areas and both Liberty files before simulating
    try:
        corners = locked_corners(CORNERS)
        settings = settings_file.read()
        kit = kit_files()
    except (SpiceError, settings_file.SettingsError) as error:
        raise StudyError(str(error)) from None
    area = areas(root, kit.folder)
    report(f"reading {kit.folder / KIT_LIBERTY} and {OUR_LIBERTY}")
    kit_library, our_library = read_libraries(kit.folder, root)

    # Extract into this process's run folder
    run_dir = out.parent / f"run{os.getpid()}"
    shutil.rmtree(run_dir, ignore_errors=True)
    try:
        run_dir.mkdir(parents=True)
    except OSError as error:
        raise StudyError(f"{run_dir}: cannot make the run folder ({reason(error)})") from None
    netlists = extract(root, run_dir, report)

    # Build each contender at each corner, and the ideal-input runs at the typical corner
    typical = corners[TYPICAL]
    decks, sources = [], {}
    for corner in corners.values():
        for contender in CONTENDERS:
            item = bench_deck(contender, corner, netlists, settings)
            decks.append(item)
            sources[(corner.key, contender.key)] = item.name
    for contender in CONTENDERS:
        if contender.key in IDEAL:
            item = bench_deck(contender, typical, netlists, settings, IDEAL[contender.key])
            decks.append(item)
            sources[("ideal", contender.key)] = item.name
    report(f"{len(decks)} decks, at most {jobs} at a time, one thread each, in {run_dir}")
    results = simulate(decks, run_dir, kit, jobs, report)

    # Collect the figures and the check
    figures = {}
    for key, corner in corners.items():
        figures[corner.name] = {"vdd": corner.vdd, "temperature_c": corner.temperature}
        for contender in CONTENDERS:
            name = sources[(key, contender.key)]
            figures[corner.name][contender.key] = contender_figures(contender, corner, results[name], name)
    ideal_figures = {}
    for contender in CONTENDERS:
        if contender.key in IDEAL:
            name = sources[("ideal", contender.key)]
            ideal_figures[contender.key] = contender_figures(contender, typical, results[name], name)
    summary = checks(figures[typical.name], kit_library, our_library, typical, ideal_figures)
    data = result(command, kit.folder, settings, area, figures, summary, root)
    summarise(data, report)

    finish(out, data)
    shutil.rmtree(run_dir, ignore_errors=True)
    report(f"wrote {out}")
    return data


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="Compare ks_xor2_1 with the kit's sg13g2_xor2_1 and sg13g2_xnor2_1")
    parser.add_argument("--out", default=str(OUT), help="the JSON file to write, relative to the project root "
                        "(default %(default)s)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at a time (default: the usable cores)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs takes a whole number from 1")

    started = time.monotonic()
    executable = Path(sys.executable)
    try:
        executable = executable.relative_to(ROOT)
    except ValueError:
        pass
    command = shlex.join([str(executable), "studies/cell_compare.py", *argv])
    try:
        out = Path(args.out) if Path(args.out).is_absolute() else ROOT / args.out
        with processes.stopping_signals(), processes.removed_when_stopped(out.parent / f"run{os.getpid()}"):
            study(args, command)
    except StudyError as error:
        print(f"compare: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    except processes.Interrupted as stop:
        print(f"compare: stopped by {stop.name}; every tool has ended and the run folder is removed",
              file=sys.stderr, flush=True)
        return stop.status
    except OSError as error:
        print(f"compare: FAIL: {error.filename}: {reason(error)}", file=sys.stderr, flush=True)
        return 1
    log(f"done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
