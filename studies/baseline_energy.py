"""Energy per multiply of the routed baseline"""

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
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from knit_slice import processes  # noqa: E402
from knit_slice.spice.corners import Corner  # noqa: E402
from knit_slice.spice.deck import charge_measure, deck, supply_lines, value_measure  # noqa: E402
from knit_slice.spice.errors import SpiceError  # noqa: E402
from knit_slice.spice.gate_netlist import NetlistError, icarus_models, read_netlist, read_spef_caps  # noqa: E402
from knit_slice.spice.kit import STDCELL, kit_files  # noqa: E402
from knit_slice.spice.measures import finite_number  # noqa: E402
from knit_slice.spice.run import run_deck  # noqa: E402
from knit_slice.spice.subcircuit import read_subcircuits  # noqa: E402

FLOW = ROOT / "flow" / "baseline"
VECTORS = FLOW / "vectors.txt"
TESTBENCH = FLOW / "kit_mult8_tb.v"
STA_SCRIPT = FLOW / "energy.tcl"
OUTPUT = ROOT / "build" / "flow" / "baseline" / "energy.json"
RUN_DIR = ROOT / "build" / "studies" / "baseline_energy"
RESULT_FILES = {"netlist": "6_final.v", "spef": "6_final.spef", "sdc": "6_final.sdc"}

DESIGN = "kit_mult8"
TESTBENCH_TOP = "kit_mult8_tb"
INPUTS = {"a": 8, "b": 8}
OUTPUT_BUS = ("p", 16)
OPERAND_RANGE = (-128, 127)

# Typical corner of the kit's Liberty, which the ngspice run matches
CORNER = Corner("typ", "typ_1p20V_25C", "mos_tt", 1.2, 25.0)
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
DIODES = ".lib cornerDIO.lib dio_tt"
ANTENNA_CELLS = ("sg13g2_antennanp",)
SUPPLY_PORTS = ("VDD", "VSS")

# The kit's fillers, whose subcircuits hold no devices
FILLERS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8")

# Vector timing in seconds, with the typical critical path of about 2.3 ns well inside the period
PERIOD = 5e-9
SAMPLE = 10e-12

# The gate-level run starts from x and holds the last pair for a whole period before the window,
# and ngspice starts from its operating point, which needs only a short lead.
GATE_LEVEL_LEAD = PERIOD
SPICE_LEAD = 0.5e-9

# Step the driver sources in 1 ps for the SDC's zero input transition. Cap the time step at 100 ps,
# where the charge over two vectors came within 0.8 % of a 20 ps cap in two thirds of the time.
INPUT_EDGE = 1e-12
STEP = 100e-12

# Drivers and loads as the SDC states them
DRIVER = "sg13g2_inv_1"
LOADS_PER_OUTPUT = 4

# Output levels that count as settled, as fractions of the supply
LOGIC_LOW, LOGIC_HIGH = 0.1, 0.9

# OpenSTA came out 9 % above ngspice on the committed vectors, and the band allows 20 % either way
# around that for another vector set or netlist, well inside the factor of 2 where a conversion fault shows.
RATIO_BAND = (0.9, 1.3)

STA_GUARD_SECONDS = 120


class EnergyError(Exception):
    pass


def log(message):
    print(f"energy: {message}", flush=True)


# Vectors

def read_vectors(path):
    """Signed operand pairs, one per line; lines that start with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: the vector file is missing")
    low, high = OPERAND_RANGE
    pairs = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or not all(re.fullmatch(r"[-+]?\d+", word) for word in words):
            raise EnergyError(f"{path}:{line_number}: not two signed decimals: {line!r}")
        a, b = (int(word) for word in words)
        for value in (a, b):
            if not low <= value <= high:
                raise EnergyError(f"{path}:{line_number}: operand {value} is outside {low} to {high}")
        pairs.append((a, b))
    if not pairs:
        raise EnergyError(f"{path}: no operand pairs")
    return pairs


def product_bits(a, b, width=OUTPUT_BUS[1]):
    return (a * b) & ((1 << width) - 1)


def hex_vectors(pairs):
    return "".join(f"{a & 0xFF:02x}{b & 0xFF:02x}\n" for a, b in pairs)


# Energy arithmetic

def sta_energy(total_power, period):
    """Energy per vector in joules from the mean power over the window."""
    return total_power * period


def spice_energy(charge, vdd, count):
    """Energy per vector in joules from the supply source's charge, negative in ngspice when it delivers."""
    energy = -charge * vdd / count
    if not energy > 0:
        raise EnergyError(f"ngspice: the multiplier's supply delivered no energy (charge {charge:g} C)")
    return energy


def check_ratio(ratio, band=RATIO_BAND):
    low, high = band
    if not (math.isfinite(ratio) and low <= ratio <= high):
        raise EnergyError(f"OpenSTA over ngspice is {ratio:.4g}, outside the band {low:g} to {high:g}")
    return ratio


# OpenSTA power report

POWER_HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$")
POWER_UNITS = re.compile(r"^Power\s+Power\s+Power\s+Power\s+\(Watts\)\s*$")
POWER_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(.*)$")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
POWER_COLUMNS = ("internal", "switching", "leakage", "total")
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$")


def number(text, where):
    return finite_number(text, where, EnergyError)


def parse_power_report(text, source="report_power"):
    """The Total row of OpenSTA's report_power in watts, with every group row read and checked."""
    lines = [line.strip() for line in text.splitlines()]
    header = [index for index, line in enumerate(lines) if POWER_HEADER.match(line)]
    if len(header) != 1:
        raise EnergyError(f"{source}: {'no' if not header else 'more than one'} power table header")
    start = header[0]
    if start + 2 >= len(lines) or not POWER_UNITS.match(lines[start + 1]) or not set(lines[start + 2]) == {"-"}:
        raise EnergyError(f"{source}: the power table header is not followed by its units and a rule")

    # Read each group row
    rows = {}
    for line in lines[start + 3:]:
        if set(line) == {"-"}:
            continue
        match = POWER_ROW.match(line)
        if not match:
            raise EnergyError(f"{source}: unparsed line in the power table: {line!r}")
        group, words = match.group(1), match.group(2).split()
        if group in rows:
            raise EnergyError(f"{source}: group {group} appears twice")
        if len(words) != 5 or not words[4].endswith("%"):
            raise EnergyError(f"{source}: group {group} does not have four powers and a share: {line!r}")
        values = [number(word, f"{source}: {group}") for word in words[:4]]
        if any(value < 0 for value in values):
            raise EnergyError(f"{source}: group {group} has a negative power: {line!r}")
        rows[group] = dict(zip(POWER_COLUMNS, values))
        if group == "Total":
            break

    missing = [group for group in POWER_GROUPS if group not in rows]
    if missing:
        raise EnergyError(f"{source}: power table has no row for {', '.join(missing)}")

    # Check the sums
    total = rows["Total"]
    parts = total["internal"] + total["switching"] + total["leakage"]
    if not math.isclose(parts, total["total"], rel_tol=1e-4):
        raise EnergyError(f"{source}: total power {total['total']:g} W is not the sum of its parts {parts:g} W")
    for column in POWER_COLUMNS:
        groups = sum(rows[group][column] for group in POWER_GROUPS[:-1])
        if not math.isclose(groups, total[column], rel_tol=1e-4, abs_tol=1e-15):
            raise EnergyError(f"{source}: total {column} power {total[column]:g} W is not the sum of the groups")
    if not total["total"] > 0:
        raise EnergyError(f"{source}: total power is not positive")
    return total


def annotated_pins(text, source="read_vcd"):
    counts = [int(match.group(1)) for line in text.splitlines() if (match := ANNOTATED.match(line.strip()))]
    if len(counts) != 1:
        raise EnergyError(f"{source}: no count of annotated pin activities")
    return counts[0]


# Multiplier netlist

def check_ports(netlist):
    """The multiplier's ports: a and b in, p out."""
    expected = {f"{name}[{index}]": "input" for name, width in INPUTS.items() for index in range(width)}
    name, width = OUTPUT_BUS
    expected.update({f"{name}[{index}]": "output" for index in range(width)})
    if netlist.name != DESIGN or netlist.ports != expected:
        raise EnergyError(
            f"{netlist.path}: module {netlist.name} does not have the ports of {DESIGN}"
            f" (a[7:0] and b[7:0] in, p[15:0] out)"
        )


def pin_count(netlist):
    """Every instance pin and every port, which read_vcd must annotate."""
    return sum(len(instance.pins) for instance in netlist.instances) + len(netlist.ports)


# Kit cells

def kit_cells(path):
    """Every subcircuit of the kit's cell netlist, each with its port order."""
    try:
        return read_subcircuits(path, what="kit cell netlist", empty=FILLERS)
    except SpiceError as error:
        raise EnergyError(str(error)) from None


# Verilog to SPICE

RESERVED_NODES = {"0", "gnd", "vmult", "vdd", "vss"}


def node_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def node_map(netlist):
    """A SPICE node for every net, failing where two nets would meet, since ngspice ignores case."""
    nodes, seen = {}, {}
    for net in netlist.nets:
        node = node_name(net)
        key = node.lower()
        if key in RESERVED_NODES or key.startswith(("drive_", "load_")):
            raise EnergyError(f"{netlist.path}: net {net} would take the bench's node name {node}")
        if key in seen:
            raise EnergyError(f"{netlist.path}: nets {seen[key]} and {net} would share the SPICE node {node}")
        seen[key] = net
        nodes[net] = node
    return nodes


def instance_lines(netlist, cells, nodes, supply="vmult"):
    """One subcircuit call per instance, its ports in the order of the kit's .subckt line."""
    lines, seen = [], {}
    for instance in netlist.instances:
        where = f"{netlist.path}:{instance.line}"
        if instance.cell not in cells:
            raise EnergyError(f"{where}: cell {instance.cell} of instance {instance.name} is not in the kit")
        order = cells[instance.cell].ports
        unknown = [pin for pin in instance.pins if pin not in order or pin in SUPPLY_PORTS]
        if unknown:
            raise EnergyError(f"{where}: {instance.cell} has no signal pin {', '.join(unknown)}")
        missing = [port for port in order if port not in SUPPLY_PORTS and port not in instance.pins]
        if missing:
            raise EnergyError(f"{where}: instance {instance.name} leaves {instance.cell} pin {', '.join(missing)} out")
        name = f"x{node_name(instance.name)}"
        if name.lower() in seen or name.lower().startswith(("xdrive_", "xload_")):
            other = seen.get(name.lower(), "of the bench")
            raise EnergyError(f"{where}: instances {other} and {instance.name} would share the SPICE name {name}")
        seen[name.lower()] = instance.name
        supplies = {"VDD": supply, "VSS": "vss"}
        terminals = [supplies[port] if port in SUPPLY_PORTS else nodes[instance.pins[port]] for port in order]
        lines.append(f"{name} {' '.join(terminals)} {instance.cell}")
    return lines


def capacitor_lines(netlist, caps, nodes):
    """Each net's total SPEF capacitance as one capacitor to ground."""
    used = {net for instance in netlist.instances for net in instance.pins.values()} | set(netlist.ports)
    extra = sorted(set(caps) - set(netlist.nets))
    if extra:
        raise EnergyError(f"the SPEF has net {', '.join(extra[:5])}, which the netlist does not declare")
    missing = sorted(net for net in used if net not in caps)
    if missing:
        raise EnergyError(f"the SPEF has no capacitance for net {', '.join(missing[:5])}")
    lines = []
    for index, net in enumerate(netlist.nets):
        if net in caps and caps[net] > 0:
            lines.append(f"cnet{index} {nodes[net]} 0 {caps[net]:.6g}")
    return lines


def multiplier_body(netlist, cells, caps):
    nodes = node_map(netlist)
    body = instance_lines(netlist, cells, nodes)
    body += ["", "* Net capacitance, each net's SPEF total to ground", *capacitor_lines(netlist, caps, nodes)]
    return body, nodes


# ngspice bench

def window(count, lead, period=PERIOD):
    """Start and end of the vector window, which follows a lead holding the last pair."""
    return lead, lead + count * period


def sample_time(index, lead=SPICE_LEAD, period=PERIOD):
    return lead + (index + 1) * period - SAMPLE


def driver_source(bits, vdd, lead=SPICE_LEAD, period=PERIOD):
    """A source that steps to the complement of each bit, since the kit inverter between them inverts it."""
    level = [vdd * (1 - bit) for bit in bits]
    points = [(0.0, level[-1])]
    start = lead
    previous = level[-1]
    for index, value in enumerate(level):
        if value != previous:
            edge = start + index * period
            points += [(edge, previous), (edge + INPUT_EDGE, value)]
            previous = value
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def model_lines(netlist):
    """Solver options, and the kit's diodes when the netlist holds an antenna cell."""
    # Solve with KLU, which ran two vectors of this deck in 42 % of the default solver's time, 0.06 % apart in charge
    lines = [".option klu"]
    if any(instance.cell in ANTENNA_CELLS for instance in netlist.instances):
        lines.append(DIODES)
    return lines


def bench_deck(netlist, cells, caps, pairs, corner=CORNER, period=PERIOD):
    body, nodes = multiplier_body(netlist, cells, caps)
    vdd = corner.vdd
    driver = cells.get(DRIVER)
    if driver is None or driver.ports != ["Y", "A", "VDD", "VSS"]:
        raise EnergyError(f"the kit's {DRIVER} does not have the ports Y A VDD VSS")

    # Give the multiplier its own supply
    lines = model_lines(netlist)
    lines += ["", "* Supplies", *supply_lines(vdd, {"vmult": "vmult", "vdd": "vdd"}), "vss vss 0 0"]
    lines += ["", "* Multiplier", *body]

    # Drive the inputs
    lines += ["", f"* Inputs, each from a {DRIVER} driven by a step"]
    for name, width in INPUTS.items():
        shift = 8 if name == "a" else 0
        for index in range(width):
            net = f"{name}[{index}]"
            bits = [(((a & 0xFF) << 8 | (b & 0xFF)) >> (shift + index)) & 1 for a, b in pairs]
            node = nodes[net]
            lines += [
                f"vdrive_{node} drive_{node} 0 {driver_source(bits, vdd, SPICE_LEAD, period)}",
                f"xdrive_{node} {node} drive_{node} vdd vss {DRIVER}",
            ]

    # Load the outputs
    name, width = OUTPUT_BUS
    lines += ["", f"* Outputs, each loaded by {LOADS_PER_OUTPUT} {DRIVER} inputs"]
    for index in range(width):
        node = nodes[f"{name}[{index}]"]
        for load in range(1, LOADS_PER_OUTPUT + 1):
            lines.append(f"xload_{node}_{load} load_{node}_{load} {node} vdd vss {DRIVER}")

    # Save only the measured vectors
    outputs = [nodes[f"{name}[{index}]"] for index in range(width)]
    lines += ["", ".save i(vmult) " + " ".join(f"v({node})" for node in outputs)]

    # Measure charge and output bits
    start, stop = window(len(pairs), SPICE_LEAD, period)
    measures = [charge_measure("supply_charge", "vmult", start, stop)]
    for vector in range(len(pairs)):
        for index in range(width):
            node = nodes[f"{name}[{index}]"]
            at = sample_time(vector, SPICE_LEAD, period)
            measures.append(value_measure(f"out_{vector}_{index}", f"v({node})", at))
    title = f"{DESIGN} routed netlist, {len(pairs)} vectors every {period * 1e9:g} ns, {corner.name}"

    # Let every measurement take either sign, since an output level may sit a hair below 0 V
    names = [statement.split()[2] for statement in measures]
    return deck("baseline_energy", title, corner, lines, measures, STEP, stop, includes=(STDCELL,), any_sign=names)


def check_spice_products(values, pairs, vdd):
    """Each output bit at the end of each vector, settled and equal to the signed product's."""
    width = OUTPUT_BUS[1]
    for vector, (a, b) in enumerate(pairs):
        expected = product_bits(a, b)
        for index in range(width):
            where = f"ngspice: vector {vector} ({a} x {b}): p[{index}]"
            level = values[f"out_{vector}_{index}"]
            if LOGIC_LOW * vdd < level < LOGIC_HIGH * vdd:
                raise EnergyError(f"{where} is at {level:.3f} V, not settled")
            bit = 1 if level >= LOGIC_HIGH * vdd else 0
            needed = (expected >> index) & 1
            if bit != needed:
                raise EnergyError(f"{where} is {bit}, the product {a * b} needs {needed}")
    return len(pairs)


# Tools

def tool(name):
    program = shutil.which(name)
    if not program:
        raise EnergyError(f"{name} is not on PATH")
    return program


def run_tool(command, folder, environment, guard, label):
    try:
        return processes.run(command, cwd=folder, env=environment, timeout=guard)
    except subprocess.TimeoutExpired:
        raise EnergyError(f"{label} did not finish within {guard} s") from None
    except OSError as error:
        raise EnergyError(f"{label} could not start ({error})") from None


def run_sta(step, folder, files, extra=()):
    environment = dict(os.environ, ENERGY_STEP=step)
    environment.update({f"ENERGY_{key.upper()}": str(value) for key, value in files.items()})
    environment.update(extra)
    command = [tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)]
    process = run_tool(command, folder, environment, STA_GUARD_SECONDS, f"OpenSTA {step}")
    output = process.stdout + process.stderr
    (folder / f"sta_{step}.log").write_text(output)

    # Fail on any warning too, since each means the netlist, SPEF, SDC or VCD disagree
    problems = [line.strip() for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    if process.returncode != 0 or problems:
        first = problems[0] if problems else f"exit {process.returncode}"
        raise EnergyError(f"OpenSTA {step}: {first}; see {folder / f'sta_{step}.log'}")
    return output


# Gate-level simulation

def parse_simulation(stdout, pairs, period=PERIOD):
    """The testbench's product lines, each held to the vector it belongs to and to the signed product."""
    products, summary, finished = [], None, None
    for line in stdout.splitlines():
        text = line.strip()
        if not text or text.startswith("VCD info: dumpfile window.vcd opened"):
            continue
        if text.startswith("SDF"):
            raise EnergyError(f"gate-level simulation: {text}")
        words = text.split()
        if words[0] == "product" and len(words) == 4 and all(re.fullmatch(r"-?\d+", word) for word in words[1:]):
            products.append(tuple(int(word) for word in words[1:]))
        elif words[0] == "mismatches" and len(words) == 2 and words[1].isdigit() and summary is None:
            summary = int(words[1])
        elif (match := re.fullmatch(r"\S+:\d+: \$finish called at (\d+) \(1ps\)", text)) and finished is None:
            finished = int(match.group(1))
        else:
            raise EnergyError(f"gate-level simulation: unparsed line {text!r}")
    if len(products) != len(pairs):
        raise EnergyError(f"gate-level simulation: {len(products)} products for {len(pairs)} vectors")
    for index, ((a, b), (sim_a, sim_b, sim_p)) in enumerate(zip(pairs, products)):
        if (sim_a, sim_b) != (a, b):
            raise EnergyError(f"gate-level simulation: vector {index} ran {sim_a} x {sim_b}, not {a} x {b}")
        if sim_p != a * b:
            raise EnergyError(f"gate-level simulation: vector {index}: {a} x {b} gave {sim_p}, not {a * b}")
    if summary != 0:
        raise EnergyError(f"gate-level simulation: the testbench counted {summary} mismatches")
    _, stop = window(len(pairs), GATE_LEVEL_LEAD, period)
    if finished != round(stop * 1e12):
        raise EnergyError(f"gate-level simulation: finished at {finished} ps, not at the window's end")
    return len(products)


def vcd_span(path):
    """First and last time of a VCD in picoseconds, which read_vcd takes as its window."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"{path}: the VCD is missing")
    text = path.read_text()
    if not re.search(r"\$timescale\s+1ps\s+\$end", text):
        raise EnergyError(f"{path}: the VCD's timescale is not 1ps")
    times = [int(value) for value in re.findall(r"^#(\d+)\s*$", text, flags=re.MULTILINE)]
    if not times:
        raise EnergyError(f"{path}: the VCD has no time")
    return times[0], times[-1]


def gate_level(netlist_path, pairs, folder, kit_folder):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    (folder / "vectors.hex").write_text(hex_vectors(pairs))
    models, dropped = icarus_models(kit_folder / "libs.ref" / "sg13g2_stdcell" / "verilog", folder)

    # OpenSTA writes min and max delays with no typical, so take the max, the one the end-of-vector check needs
    command = [
        iverilog, "-g2005", "-Tmax", "-gspecify", "-ginterconnect", "-s", TESTBENCH_TOP,
        f"-P{TESTBENCH_TOP}.COUNT={len(pairs)}", f"-P{TESTBENCH_TOP}.PERIOD={PERIOD * 1e9:g}",
        f"-P{TESTBENCH_TOP}.LEAD={GATE_LEVEL_LEAD * 1e9:g}",
        f"-P{TESTBENCH_TOP}.SAMPLE={SAMPLE * 1e9:g}", "-o", "kit_mult8.vvp",
        str(TESTBENCH), str(netlist_path), *map(str, models),
    ]
    process = run_tool(command, folder, dict(os.environ), STA_GUARD_SECONDS, "iverilog")
    (folder / "iverilog.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        first = (process.stderr.strip().splitlines() or ["no message"])[0]
        raise EnergyError(f"iverilog exited with {process.returncode} ({first}); see {folder / 'iverilog.log'}")

    # Simulate and check products
    process = run_tool([vvp, "-n", "kit_mult8.vvp"], folder, dict(os.environ), STA_GUARD_SECONDS, "vvp")
    (folder / "vvp.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise EnergyError(f"vvp exited with {process.returncode}; see {folder / 'vvp.log'}")
    checked = parse_simulation(process.stdout + process.stderr, pairs)

    # Check the VCD window
    start, stop = window(len(pairs), GATE_LEVEL_LEAD)
    span = vcd_span(folder / "window.vcd")
    if span != (round(start * 1e12), round(stop * 1e12)):
        raise EnergyError(f"window.vcd spans {span[0]} to {span[1]} ps, not the vector window")
    return checked, dropped


# Steps

def empty_folder(folder, what):
    """A folder made afresh, by its full path since the tools run inside it."""
    folder = Path(folder).resolve()
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
    except OSError as error:
        raise EnergyError(f"{folder}: cannot make the {what} ({error.strerror or error})") from None
    return folder


def write_report(out, report):
    """Write the JSON whole, through a staged file beside it."""
    staged = out.with_name(out.name + ".part")
    try:
        staged.write_text(json.dumps(report, indent=2) + "\n")
        staged.replace(out)
    except OSError as error:
        raise EnergyError(f"{out}: cannot write the report ({error.strerror or error})") from None


def result_files(results):
    results = Path(results)
    if not results.is_dir():
        raise EnergyError(f"{results}: the results folder is missing")
    files = {key: results / name for key, name in RESULT_FILES.items()}
    for key, path in files.items():
        if not path.is_file():
            raise EnergyError(f"{path}: the routed {key} is missing")
    return files


def measure(results, vectors_path, run_dir):
    timings = {}

    def step(label, started):
        timings[label] = round(time.monotonic() - started, 2)
        log(f"{label} done in {timings[label]:.1f} s")

    # Check tools and inputs
    started = time.monotonic()
    for name in ("sta", "iverilog", "vvp", "ngspice"):
        tool(name)
    pairs = read_vectors(vectors_path)
    files = result_files(results)
    try:
        kit = kit_files()
    except SpiceError as error:
        raise EnergyError(str(error)) from None
    liberty = kit.folder / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY
    if not liberty.is_file():
        raise EnergyError(f"{liberty}: the kit's typical Liberty is missing")

    # Copy the routed files into an empty run folder, since the flow may rebuild its results meanwhile
    run_dir = empty_folder(run_dir, "run folder")
    (run_dir / "results").mkdir()
    for key, path in files.items():
        files[key] = Path(shutil.copy2(path, run_dir / "results" / path.name))

    # Read netlist, parasitics and cells
    netlist = read_netlist(files["netlist"])
    check_ports(netlist)
    caps = read_spef_caps(files["spef"])
    cells = kit_cells(kit.stdcell)
    log(f"{len(pairs)} vectors from {vectors_path}, {len(netlist.instances)} instances, {len(caps)} SPEF nets")
    sta_files = {"liberty": liberty, "netlist": files["netlist"], "spef": files["spef"], "sdc": files["sdc"]}
    step("inputs", started)

    # Simulate the gate-level netlist
    started = time.monotonic()
    run_sta("sdf", run_dir, {**sta_files, "sdf": run_dir / "kit_mult8.sdf"})
    checked, dropped = gate_level(files["netlist"], pairs, run_dir, kit.folder)
    log(f"gate-level simulation: {checked} products match, {dropped} ifnone edge paths dropped from the models")
    step("gate_level", started)

    # Report power
    started = time.monotonic()
    scope = {"ENERGY_SCOPE": f"{TESTBENCH_TOP}/dut"}
    output = run_sta("power", run_dir, {**sta_files, "vcd": run_dir / "window.vcd"}, scope)
    pins = annotated_pins(output)
    if pins != pin_count(netlist):
        raise EnergyError(f"read_vcd annotated {pins} pins, not the {pin_count(netlist)} pins and ports of the netlist")
    power = parse_power_report(output)
    sta_joules = sta_energy(power["total"], PERIOD)
    log(f"OpenSTA: {power['total'] * 1e3:.4f} mW, {sta_joules * 1e12:.4f} pJ per multiply")
    step("opensta_power", started)

    # Simulate in ngspice
    started = time.monotonic()
    spice_deck = bench_deck(netlist, cells, caps, pairs)
    values = run_deck(spice_deck, run_dir, kit, report=log)
    spice_checked = check_spice_products(values, pairs, CORNER.vdd)
    spice_joules = spice_energy(values["supply_charge"], CORNER.vdd, len(pairs))
    log(f"ngspice: {spice_checked} products match, {spice_joules * 1e12:.4f} pJ per multiply")
    step("ngspice", started)

    # Compare the two figures
    ratio = check_ratio(sta_joules / spice_joules)
    log(f"OpenSTA over ngspice {ratio:.3f}, inside {RATIO_BAND[0]:g} to {RATIO_BAND[1]:g}")
    return {
        "vectors": {"file": display(vectors_path), "count": len(pairs)},
        "period_ns": PERIOD * 1e9,
        "corner": {
            "name": CORNER.name, "models": CORNER.models, "vdd": CORNER.vdd,
            "temperature": CORNER.temperature, "liberty": LIBERTY,
        },
        "energy_per_multiply_pj": {"opensta": sta_joules * 1e12, "ngspice": spice_joules * 1e12},
        "opensta_power_w": power,
        "ratio": ratio,
        "ratio_band": list(RATIO_BAND),
        "products_checked": {
            "gate_level": checked, "ngspice": spice_checked, "ngspice_bits": spice_checked * OUTPUT_BUS[1],
        },
        "step_seconds": timings,
    }


def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy per multiply of the routed baseline, by OpenSTA and ngspice")
    parser.add_argument("--results", required=True, help="the flow's results folder with 6_final.v, .spef and .sdc")
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--vectors", default=str(VECTORS))
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    args = parser.parse_args(argv)

    started = time.monotonic()
    out = Path(args.out)
    try:
        # Make the report's folder and remove the last run's JSON, so a failed run leaves none
        try:
            out.parent.mkdir(parents=True, exist_ok=True)
            out.unlink(missing_ok=True)
        except OSError as error:
            raise EnergyError(f"{out}: cannot write the report ({error.strerror or error})") from None
        report = {"run": shlex.join(sys.argv if argv is None else ["studies/baseline_energy.py", *argv])}
        report["results"] = display(args.results)
        with processes.stopping_signals(), processes.removed_when_stopped(Path(args.run_dir).resolve()):
            report.update(measure(args.results, args.vectors, args.run_dir))
        write_report(out, report)
    except (EnergyError, NetlistError, SpiceError) as error:
        print(f"energy: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    except processes.Interrupted as stop:
        print(f"energy: stopped by {stop.name}; every tool has ended and {args.run_dir} is removed", file=sys.stderr,
              flush=True)
        return stop.status
    except OSError as error:
        print(f"energy: FAIL: {error.filename}: {error.strerror or error}", file=sys.stderr, flush=True)
        return 1
    log(f"wrote {args.out} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
