"""Power of one ks_xor2_1, OpenSTA against ngspice"""

import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from knit_slice.characterise import settings as settings_file  # noqa: E402
from knit_slice.characterise.datasheet import DatasheetError, read_library  # noqa: E402
from knit_slice.characterise.decks import read_netlist  # noqa: E402
from knit_slice.spice.corners import locked_corners  # noqa: E402
from knit_slice.spice.deck import charge_measure, deck, supplies  # noqa: E402
from knit_slice.spice.extract import extract as signoff_extract  # noqa: E402
from knit_slice.spice.measures import finite_number  # noqa: E402
from knit_slice.spice.errors import SpiceError  # noqa: E402
from knit_slice.spice.kit import kit_files  # noqa: E402
from knit_slice import processes  # noqa: E402
from knit_slice.spice.run import run_decks  # noqa: E402

CELL = "ks_xor2_1"
CORNER = "typ_1p20V_27C"
LIBERTY = ROOT / "lib" / f"knit_slice_{CORNER}.lib"
NETLIST = ROOT / "studies" / "power_check.v"
STA_SCRIPT = ROOT / "studies" / "power_check.tcl"
MODEL = ROOT / "verilog" / f"{CELL}.v"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUN_DIR = ROOT / "build" / "power_check"
SIGNOFF_CONFIG = "signoff/knit_slice.toml"

# Netlist names, with the port of each cell pin
DESIGN = "power_check"
INSTANCE = "u_xor"
TESTBENCH_TOP = "power_check_tb"
PORTS = {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n", "Y": "y", "Y_N": "y_n"}
PAIRS = {"A": ("A", "A_N"), "B": ("B", "B_N")}
OUTPUTS = {"Y": "xor", "Y_N": "xnor"}
SUPPLIES = ("VDD", "VSS")

# Input events from A = B = 0, one pair switching per event, so that each edge of each pair meets both
# states of the other pair and the run ends where it began
SEQUENCE = ("A", "B", "A", "B", "B", "A", "B", "A")

# Event timing in ns. Events fall in the middle of each period, so the window holds whole periods.
PERIOD = 2.0
LEVEL_BEFORE = 0.01
QUIET = 0.5

# Each output must be within this share of the supply from its rail at the end of each held state
SETTLED = 0.05

# OpenSTA over ngspice. This study gave 1.03 on a typical Liberty that gives each output rail its share of
# the cell's internal energy, and 1.98 on one that gives each rail the whole cell's. The band leaves about
# a quarter either side of 1 for the input edge and the mean over side states, and fails a factor of 2
# either way.
BAND = (0.75, 1.33)

NS = 1e-9
PF = 1e-12
FJ = 1e-15
UW = 1e-6
GUARD_SECONDS = 120


class PowerCheckError(Exception):
    pass


def log(message):
    print(f"power_check: {message}", flush=True)


# Stimulus

@dataclass(frozen=True)
class Event:
    index: int
    pair: str
    edge: str
    before: dict
    after: dict
    time: float


def events(sequence=SEQUENCE):
    """The input events in order, each with its time in ns and the pair states around it."""
    state, found = {"A": 0, "B": 0}, []
    for index, pair in enumerate(sequence, 1):
        if pair not in PAIRS:
            raise PowerCheckError(f"the sequence names {pair}, which is not an input pair of {CELL}")
        after = dict(state, **{pair: 1 - state[pair]})
        edge = "rise" if after[pair] else "fall"
        found.append(Event(index, pair, edge, state, after, (index - 0.5) * PERIOD))
        state = after
    if state != {"A": 0, "B": 0}:
        raise PowerCheckError("the sequence does not end in the state A = B = 0 where it starts")
    return found


def stop_time():
    return len(SEQUENCE) * PERIOD


def coverage(items):
    """Each pair's edges against the other pair's state, as (pair, edge, other pair's value) entries."""
    found = set()
    for event in items:
        other = next(name for name in PAIRS if name != event.pair)
        found.add((event.pair, event.edge, event.before[other]))
    return found


def logic(function, state):
    value = state["A"] ^ state["B"]
    return value if function == "xor" else 1 - value


def rail_values(state):
    """The level of every cell pin in a held state."""
    values = {}
    for pair, (true, complement) in PAIRS.items():
        values[true], values[complement] = state[pair], 1 - state[pair]
    for pin, function in OUTPUTS.items():
        values[pin] = logic(function, state)
    return values


@dataclass(frozen=True)
class Segment:
    index: int
    start: float
    end: float
    state: dict


def segments():
    """The held states between events, the first from time 0 and the last to the end of the window."""
    items = events()
    bounds = [0.0, *(event.time for event in items), stop_time()]
    states = [items[0].before, *(event.after for event in items)]
    return [Segment(index, bounds[index], bounds[index + 1], states[index]) for index in range(len(states))]


def expected_activity():
    """Each cell pin's transitions per second and share of time high over the window."""
    window = stop_time()
    items = segments()
    activity = {}
    for pin in PORTS:
        toggles = sum(1 for before, after in zip(items, items[1:])
                      if rail_values(before.state)[pin] != rail_values(after.state)[pin])
        high = sum(segment.end - segment.start for segment in items if rail_values(segment.state)[pin])
        activity[pin] = {"density": toggles / (window * NS), "duty": high / window}
    return activity


# Gate-level run

def testbench():
    """An Icarus testbench that steps each pair's rails together, so no illegal state is ever held."""
    lines = [
        "// Generated by studies/power_check.py: the input events of the power check",
        "`timescale 1ns / 1ps",
        f"module {TESTBENCH_TOP};",
        *(f"  reg [1:0] pair_{pair.lower()} = 2'b01;" for pair in PAIRS),
        f"  wire {', '.join(PORTS[pin] for pin in OUTPUTS)};",
        "",
    ]
    connections = []
    for pair, (true, complement) in PAIRS.items():
        connections += [f".{PORTS[true]}(pair_{pair.lower()}[1])", f".{PORTS[complement]}(pair_{pair.lower()}[0])"]
    connections += [f".{PORTS[pin]}({PORTS[pin]})" for pin in OUTPUTS]
    lines += [f"  {DESIGN} dut ({', '.join(connections)});", ""]

    # Strobe every pin after each event, once the time step has settled
    pins = ", ".join(f"dut.{PORTS[pin]}" for pin in PORTS)
    strobe = f'$strobe("state %0d {" ".join(["%b"] * len(PORTS))}", '
    lines += ["  initial begin", '    $dumpfile("power_check.vcd");', "    $dumpvars(0, dut);",
              f"    {strobe}0, {pins});"]
    now = 0.0
    for event in events():
        lines.append(f"    #{event.time - now:g} pair_{event.pair.lower()} = ~pair_{event.pair.lower()};")
        lines.append(f"    {strobe}{event.index}, {pins});")
        now = event.time
    lines += [f"    #{stop_time() - now:g} $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_simulation(text):
    """The strobed states of the testbench, each held to the logic of the cell."""
    states, finished = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line or line == "VCD info: dumpfile power_check.vcd opened for output.":
            continue
        words = line.split()
        if words[0] == "state" and len(words) == 2 + len(PORTS) and words[1].isdigit():
            index = int(words[1])
            if index in states:
                raise PowerCheckError(f"gate-level run: state {index} is reported twice")
            states[index] = dict(zip(PORTS, words[2:]))
        elif (match := re.fullmatch(r"\S+:\d+: \$finish called at (\d+) \(1ps\)", line)) and finished is None:
            finished = int(match.group(1))
        else:
            raise PowerCheckError(f"gate-level run: unparsed line {line!r}")

    # Compare each held state with the cell's logic
    held = segments()
    if sorted(states) != [segment.index for segment in held]:
        raise PowerCheckError(f"gate-level run: reported states {sorted(states)}, not 0 to {len(held) - 1}")
    for segment in held:
        wanted = {pin: str(value) for pin, value in rail_values(segment.state).items()}
        if states[segment.index] != wanted:
            found = " ".join(f"{pin}={value}" for pin, value in states[segment.index].items())
            raise PowerCheckError(f"gate-level run: after event {segment.index} the pins are {found}, not "
                                  f"{' '.join(f'{pin}={value}' for pin, value in wanted.items())}")
    if finished != round(stop_time() * 1000):
        raise PowerCheckError(f"gate-level run: finished at {finished} ps, not at {stop_time() * 1000:g} ps")
    return len(states)


def gate_level(netlist, folder):
    """Run the netlist with the cell's Verilog model in Icarus and return the VCD of every pin."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    (folder / "power_check_tb.v").write_text(testbench())
    command = [iverilog, "-g2005", "-s", TESTBENCH_TOP, "-o", "power_check.vvp", "power_check_tb.v",
               str(Path(netlist).resolve()), str(MODEL)]
    process = run_tool(command, folder, GUARD_SECONDS, "iverilog")
    (folder / "iverilog.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0 or process.stdout.strip() or process.stderr.strip():
        first = ((process.stderr + process.stdout).strip().splitlines() or ["no message"])[0]
        raise PowerCheckError(f"iverilog exited with {process.returncode} ({first}); see {folder / 'iverilog.log'}")

    process = run_tool([vvp, "-n", "power_check.vvp"], folder, GUARD_SECONDS, "vvp")
    (folder / "vvp.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise PowerCheckError(f"vvp exited with {process.returncode}; see {folder / 'vvp.log'}")
    checked = parse_simulation(process.stdout + process.stderr)
    vcd = folder / "power_check.vcd"
    if not vcd.is_file():
        raise PowerCheckError(f"{vcd}: the gate-level run wrote no VCD")
    return vcd, checked


# OpenSTA report

ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$")
ORIGIN_COUNT = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)$")
ACTIVITY = re.compile(r"^activity (\S+) (\S+) (\S+) (\S+)$")
POWER_HEADER = re.compile(r"^Internal\s+Switching\s+Leakage\s+Total$")
POWER_UNITS = re.compile(r"^Power\s+Power\s+Power\s+Power\s+\(Watts\)$")
RULE = re.compile(r"^-+$")
POWER_COLUMNS = ("internal", "switching", "leakage", "total")


def number(text, where):
    return finite_number(text, where, PowerCheckError)


def parse_report(text, instance=INSTANCE, source="OpenSTA"):
    """The annotation counts, each pin's activity and the instance's power row, every line read."""
    report = {"annotated": None, "origins": {}, "activity": {}, "power": None}
    table = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith(("Error", "Warning")):
            raise PowerCheckError(f"{source}: {line}")

        # Read the table of instance power, header, units and rule first
        if table is not None and table < 3:
            if table == 1 and POWER_UNITS.match(line):
                table = 2
            elif table == 2 and RULE.match(line):
                table = 3
            else:
                raise PowerCheckError(f"{source}: the instance power header is not followed by its units in watts "
                                      f"and a rule: {line!r}")
            continue
        if POWER_HEADER.match(line):
            if table is not None:
                raise PowerCheckError(f"{source}: a second instance power table")
            table = 1
            continue

        if match := ANNOTATED.match(line):
            if report["annotated"] is not None:
                raise PowerCheckError(f"{source}: two counts of annotated pin activities")
            report["annotated"] = int(match.group(1))
        elif match := ORIGIN_COUNT.match(line):
            if match.group(1) in report["origins"]:
                raise PowerCheckError(f"{source}: the count of {match.group(1)} pins appears twice")
            report["origins"][match.group(1)] = int(match.group(2))
        elif match := ACTIVITY.match(line):
            pin, density, duty, origin = match.groups()
            if pin in report["activity"]:
                raise PowerCheckError(f"{source}: the activity of {pin} appears twice")
            report["activity"][pin] = {"density": number(density, f"{source}: activity of {pin}"),
                                       "duty": number(duty, f"{source}: duty of {pin}"), "origin": origin}
        elif table == 3:
            words = line.split()
            if len(words) != 5:
                raise PowerCheckError(f"{source}: unparsed line in the instance power table: {line!r}")
            if words[4] != instance:
                raise PowerCheckError(f"{source}: the power table has a row for {words[4]}, not {instance}")
            if report["power"] is not None:
                raise PowerCheckError(f"{source}: the row of {instance} appears twice")
            values = [number(word, f"{source}: power of {instance}") for word in words[:4]]
            report["power"] = dict(zip(POWER_COLUMNS, values))
        else:
            raise PowerCheckError(f"{source}: unparsed line {line!r}")

    # Refuse a report with a part missing
    if report["annotated"] is None:
        raise PowerCheckError(f"{source}: no count of annotated pin activities")
    if "unannotated" not in report["origins"]:
        raise PowerCheckError(f"{source}: no count of unannotated pins")
    if table is None:
        raise PowerCheckError(f"{source}: no instance power table")
    if report["power"] is None:
        raise PowerCheckError(f"{source}: the power table has no row for {instance}")
    power = report["power"]
    parts = power["internal"] + power["switching"] + power["leakage"]
    if not math.isclose(parts, power["total"], rel_tol=1e-4, abs_tol=1e-15):
        raise PowerCheckError(f"{source}: the total power of {instance}, {power['total']:g} W, is not the sum of "
                              f"its parts, {parts:g} W")
    return report


def check_activity(report, instance=INSTANCE, source="OpenSTA"):
    """Every pin of the design annotated from the VCD, and each cell pin at the activity of the sequence."""
    pins = 2 * len(PORTS)
    if report["annotated"] != pins or report["origins"].get("vcd") != pins or report["origins"]["unannotated"]:
        raise PowerCheckError(f"{source}: read_vcd annotated {report['annotated']} pins with "
                              f"{report['origins'].get('unannotated')} left unannotated, not all {pins} pins and "
                              f"ports of the netlist")
    wanted = expected_activity()
    names = {f"{instance}/{pin}" for pin in wanted}
    if set(report["activity"]) != names:
        raise PowerCheckError(f"{source}: activity reported for {', '.join(sorted(report['activity']))}, not for "
                              f"{', '.join(sorted(names))}")
    for pin, expected in wanted.items():
        found = report["activity"][f"{instance}/{pin}"]
        if found["origin"] != "vcd":
            raise PowerCheckError(f"{source}: the activity of {instance}/{pin} comes from {found['origin']}, not "
                                  f"from the VCD")
        if not (math.isclose(found["density"], expected["density"], rel_tol=1e-3)
                and abs(found["duty"] - expected["duty"]) <= 1e-3):
            raise PowerCheckError(f"{source}: {instance}/{pin} has {found['density']:.4g} transitions per second "
                                  f"at duty {found['duty']:.3f}, not the sequence's {expected['density']:.4g} at "
                                  f"{expected['duty']:.3f}")
    return pins


def run_sta(liberty, netlist, vcd, folder, slew, load):
    """OpenSTA's report of the instance, with the activity of every pin from the VCD."""
    liberty, netlist, vcd = (Path(path).resolve() for path in (liberty, netlist, vcd))
    environment = dict(os.environ, POWER_LIBERTY=str(liberty), POWER_NETLIST=str(netlist), POWER_DESIGN=DESIGN,
                       POWER_PERIOD=f"{PERIOD:g}", POWER_SLEW=f"{slew:g}", POWER_LOAD=f"{load:g}",
                       POWER_SCOPE=f"{TESTBENCH_TOP}/dut", POWER_VCD=str(vcd), POWER_INSTANCE=INSTANCE)
    command = [tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)]
    process = run_tool(command, folder, GUARD_SECONDS, "OpenSTA", environment)
    output = process.stdout + process.stderr
    (folder / "sta.log").write_text(output)
    if process.returncode != 0:
        first = next((line.strip() for line in output.splitlines() if line.startswith(("Error", "Warning"))),
                     f"exit {process.returncode}")
        raise PowerCheckError(f"OpenSTA: {first}; see {folder / 'sta.log'}")
    return output


# ngspice run

def edge_wave(vdd, rising, times, edge):
    """A PWL source that follows the edge from each time in ns, alternating in direction from the first."""
    points, up = [(0.0, 0.0 if rising else 1.0)], rising
    for start in times:
        points += [(start + offset, share if up else 1 - share) for offset, share in edge]
        up = not up
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise PowerCheckError(f"an input edge of {edge[-1][0]:g} ns does not end before the pair's next event")
    return "pwl(" + " ".join(f"{time * NS:.6g} {share * vdd:.6g}" for time, share in points) + ")"


def bench_deck(corner, netlist, settings, slew, load):
    """The extracted cell through the events, from ideal sources into capacitor loads.

    Ideal sources and capacitors, as the characteriser uses, since this compares the Liberty's accounting of
    energy with a simulation under its own conditions rather than the cell under a user's drivers.
    """
    vdd = corner.vdd
    nets = {**PORTS, SUPPLIES[0]: "vdd", SUPPLIES[1]: "vss"}
    if sorted(netlist.ports) != sorted(nets):
        raise PowerCheckError(f"{netlist.path}: {CELL} has ports {' '.join(netlist.ports)}, not "
                              f"{' '.join(sorted(nets))}")
    body = [".option method=gear reltol=1e-4", "", *supplies(corner)]
    body.append(f"x_dut {' '.join(nets[port] for port in netlist.ports)} {netlist.name}")

    # Switch both rails of a pair together through the characteriser's edge, each pair from 0 on its true rail
    edge = settings.edge(slew)
    for pair, (true, complement) in PAIRS.items():
        times = [event.time for event in events() if event.pair == pair]
        body.append(f"v_{PORTS[true]} {PORTS[true]} 0 {edge_wave(vdd, True, times, edge)}")
        body.append(f"v_{PORTS[complement]} {PORTS[complement]} 0 {edge_wave(vdd, False, times, edge)}")
    for pin in OUTPUTS:
        body.append(f"c_{PORTS[pin]} {PORTS[pin]} 0 {load * PF:g}")

    # Take the supply's charge over the window, and its static charge and the outputs at the end of each state
    measures = [charge_measure("supply_charge", "vdd", 0.0, stop_time() * NS)]
    for segment in segments():
        measures.append(charge_measure(f"held{segment.index}_static_charge", "vdd", (segment.end - QUIET) * NS,
                                       segment.end * NS))
        at = (segment.end - LEVEL_BEFORE) * NS
        for pin, function in OUTPUTS.items():
            node = PORTS[pin]
            expression = f"v({node})" if logic(function, segment.state) else f"{vdd:g}-v({node})"
            measures.append(f".meas tran held{segment.index}_{node}_level find par('{expression}') at={at:.6g}")
    title = (f"{CELL} through {len(SEQUENCE)} events every {PERIOD:g} ns, {slew:g} ns slew, {load:g} pF loads, "
             f"{corner.name}")
    return deck("power_check", title, corner, body, measures, settings.max_step * NS, stop_time() * NS,
                includes=[str(netlist.path)])


def measured(values, name):
    if name.lower() not in values:
        raise PowerCheckError(f"ngspice: measurement {name.lower()} is missing")
    return values[name.lower()]


def spice_power(values, vdd, load):
    """Internal energy over the window and its mean power, by the Liberty's definition.

    The energy from VDD, less each held state's static draw and the CV2 of each output load that rises.
    The charge that the pass inputs' sources deliver is left out, as the Liberty leaves it out.
    """
    held = segments()
    for segment in held:
        for pin in OUTPUTS:
            headroom = measured(values, f"held{segment.index}_{PORTS[pin]}_level")
            if headroom < (1 - SETTLED) * vdd:
                raise PowerCheckError(f"ngspice: {CELL} {pin} is {vdd - headroom:.3g} V from its rail at the end "
                                      f"of held state {segment.index}, over the {SETTLED:.0%} of the supply allowed")
    supply = -vdd * measured(values, "supply_charge")
    static = sum(-vdd * measured(values, f"held{segment.index}_static_charge") / QUIET
                 * (segment.end - segment.start) for segment in held)
    rises = sum(1 for before, after in zip(held, held[1:]) for function in OUTPUTS.values()
                if not logic(function, before.state) and logic(function, after.state))
    loads = rises * load * PF * vdd ** 2
    internal = supply - static - loads
    if not supply > 0:
        raise PowerCheckError(f"ngspice: the supply delivered no energy ({supply:g} J)")
    return {
        "supply_fj": supply / FJ, "static_fj": static / FJ, "rising_loads": rises, "loads_fj": loads / FJ,
        "internal_fj": internal / FJ, "internal_uw": internal / (stop_time() * NS) / UW,
    }


def simulate(spice_deck, folder, kit):
    try:
        return run_decks([spice_deck], folder, kit, 1)[spice_deck.name]
    except SpiceError as error:
        raise PowerCheckError(str(error)) from None


# Comparison

def in_band(ratio, band=BAND):
    low, high = band
    return math.isfinite(ratio) and low <= ratio <= high


def compare(sta_uw, spice_uw, band=BAND):
    """OpenSTA over ngspice, failing outside the band."""
    if not spice_uw > 0:
        raise PowerCheckError(f"ngspice gives {spice_uw:g} uW of internal power, so no ratio can be taken")
    ratio = sta_uw / spice_uw
    if not in_band(ratio, band):
        raise PowerCheckError(f"OpenSTA gives {sta_uw:.4g} uW of internal power and ngspice {spice_uw:.4g} uW, a "
                              f"ratio of {ratio:.3f}, outside {band[0]:g} to {band[1]:g}")
    return ratio


# Tools and inputs

def tool(name):
    program = shutil.which(name)
    if not program:
        raise PowerCheckError(f"{name} is not on PATH")
    return program


def run_tool(command, folder, guard, label, environment=None):
    try:
        return processes.run(command, cwd=folder, env=environment, timeout=guard)
    except subprocess.TimeoutExpired:
        raise PowerCheckError(f"{label} did not finish within {guard} s") from None
    except OSError as error:
        raise PowerCheckError(f"{label} could not start ({error})") from None


def extract(folder):
    """A fresh extraction of the cell into the run folder."""
    try:
        return signoff_extract(ROOT, [CELL], folder, report=log) / f"{CELL}.spice"
    except SpiceError as error:
        raise PowerCheckError(str(error)) from None


def inputs(liberty, netlist, extracted, corner):
    """The Liberty, checked against the corner, the netlist and the extracted cell, each present."""
    liberty, netlist, extracted = Path(liberty), Path(netlist), Path(extracted)
    if not liberty.is_file():
        raise PowerCheckError(f"{liberty}: the Liberty file is missing")
    if not netlist.is_file():
        raise PowerCheckError(f"{netlist}: the netlist is missing")
    if not extracted.is_file():
        raise PowerCheckError(f"{extracted}: the extracted netlist of {CELL} is missing; run signoff extract "
                              f"{SIGNOFF_CONFIG} first, or pass --extract")
    try:
        library = read_library(liberty, corner.name)
    except DatasheetError as error:
        raise PowerCheckError(str(error)) from None
    if not (math.isclose(library.voltage, corner.vdd) and math.isclose(library.temperature, corner.temperature)):
        raise PowerCheckError(f"{liberty}: the library is at {library.voltage:g} V and {library.temperature:g} C, "
                              f"not at the {corner.vdd:g} V and {corner.temperature:g} C of {corner.name}")
    try:
        cell = read_netlist(extracted, CELL)
    except SpiceError as error:
        raise PowerCheckError(str(error)) from None
    return cell


def check(liberty=LIBERTY, netlist=NETLIST, extracted=EXTRACTED, run_dir=RUN_DIR, fresh=False, band=BAND,
          report=log):
    """Both figures and their ratio, failing when the ratio leaves the band."""
    timings = {}

    def step(label, started):
        timings[label] = round(time.monotonic() - started, 2)
        report(f"{label} done in {timings[label]:.1f} s")

    # Read the corner, settings, kit and inputs
    started = time.monotonic()
    for name in ("iverilog", "vvp", "sta", "ngspice"):
        tool(name)
    try:
        corner = locked_corners({"typ": CORNER})["typ"]
        settings = settings_file.read()
        kit = kit_files()
    except (SpiceError, settings_file.SettingsError) as error:
        raise PowerCheckError(str(error)) from None
    slew, load = settings.reference_slew, settings.reference_load
    run_dir = Path(run_dir).resolve() / f"run{os.getpid()}"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    if fresh:
        extracted = extract(run_dir)
    cell = inputs(liberty, netlist, extracted, corner)
    report(f"{len(SEQUENCE)} events every {PERIOD:g} ns at {slew:g} ns slew and {load:g} pF on each output, "
           f"{corner.name}, in {run_dir}")
    step("inputs", started)

    # Simulate the netlist in Icarus
    started = time.monotonic()
    vcd, states = gate_level(netlist, run_dir)
    report(f"gate-level run: {states} held states match the cell's logic")
    step("gate_level", started)

    # Report power in OpenSTA
    started = time.monotonic()
    output = run_sta(liberty, netlist, vcd, run_dir, slew, load)
    sta_report = parse_report(output)
    pins = check_activity(sta_report)
    sta_uw = sta_report["power"]["internal"] / UW
    report(f"OpenSTA: {pins} pins annotated from the VCD, {sta_uw:.4f} uW of internal power in {INSTANCE}")
    step("opensta", started)

    # Simulate the extracted cell in ngspice
    started = time.monotonic()
    values = simulate(bench_deck(corner, cell, settings, slew, load), run_dir / "ngspice", kit)
    spice = spice_power(values, corner.vdd, load)
    report(f"ngspice: {spice['supply_fj']:.3f} fJ from VDD, {spice['static_fj']:.5f} fJ static, "
           f"{spice['loads_fj']:.3f} fJ into {spice['rising_loads']} rising loads, {spice['internal_fj']:.3f} fJ "
           f"internal, {spice['internal_uw']:.4f} uW")
    step("ngspice", started)

    # Compare the two
    ratio = sta_uw / spice["internal_uw"] if spice["internal_uw"] > 0 else math.nan
    result = {
        "liberty": display(liberty), "netlist": display(netlist), "extracted": display(extracted),
        "corner": corner.name, "input_slew_ns": slew, "load_pf": load, "period_ns": PERIOD,
        "sequence": [f"{event.time:g} ns: {event.pair} {event.edge}" for event in events()],
        "bench": "ideal sources with the characteriser's input edge on the input rails and capacitor loads on the "
                 "outputs, as the characteriser uses",
        "opensta": {"internal_uw": sta_uw, "power_w": sta_report["power"], "annotated_pins": pins},
        "ngspice": spice, "ratio": ratio, "band": list(band), "step_seconds": timings,
    }
    report(f"OpenSTA {sta_uw:.4f} uW, ngspice {spice['internal_uw']:.4f} uW, ratio {ratio:.3f}, band {band[0]:g} "
           f"to {band[1]:g}")
    compare(sta_uw, spice["internal_uw"], band)
    shutil.rmtree(run_dir, ignore_errors=True)
    return result


def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Internal power of one {CELL}, OpenSTA against ngspice")
    parser.add_argument("--liberty", default=str(LIBERTY), help="the typical Liberty (default %(default)s)")
    parser.add_argument("--netlist", default=str(NETLIST), help="the one-cell netlist (default %(default)s)")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="the extracted cell (default %(default)s)")
    parser.add_argument("--extract", action="store_true", help="extract the cell afresh into the run folder")
    parser.add_argument("--run-dir", default=str(RUN_DIR), help="the run folder (default %(default)s)")
    parser.add_argument("--out", default=str(RUN_DIR / "power_check.json"), help="the JSON to write")
    args = parser.parse_args(argv)

    started = time.monotonic()
    out = Path(args.out)
    try:
        # Remove the last result, so that a failed run leaves none
        out.unlink(missing_ok=True)
        run_folder = Path(args.run_dir).resolve() / f"run{os.getpid()}"
        with processes.stopping_signals(), processes.removed_when_stopped(run_folder):
            result = check(args.liberty, args.netlist, args.extracted, args.run_dir, args.extract)
        result["run"] = shlex.join(["studies/power_check.py", *(sys.argv[1:] if argv is None else argv)])
        out.parent.mkdir(parents=True, exist_ok=True)
        staged = out.with_name(out.name + ".part")
        staged.write_text(json.dumps(result, indent=2) + "\n")
        staged.replace(out)
    except PowerCheckError as error:
        print(f"power_check: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    except processes.Interrupted as stop:
        print(f"power_check: stopped by {stop.name}; every tool has ended and the run folder is removed",
              file=sys.stderr, flush=True)
        return stop.status
    except OSError as error:
        print(f"power_check: FAIL: {error.filename or out}: cannot write there ({error.strerror or error})",
              file=sys.stderr, flush=True)
        return 1
    log(f"wrote {out} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
