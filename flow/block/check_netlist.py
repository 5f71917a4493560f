"""Gate-level check of the routed block"""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from knit_slice import processes  # noqa: E402
from knit_slice.characterise.expression import Expression, ExpressionError  # noqa: E402
from knit_slice.layout.kit import KitError, pdk_root  # noqa: E402
from knit_slice.spice.gate_netlist import NetlistError, icarus_models, read_netlist  # noqa: E402

NETLIST = ROOT / "build" / "flow" / "block" / "results" / "ihp-sg13g2" / "block" / "base" / "6_final.v"
RUN_DIR = ROOT / "build" / "flow" / "block" / "netlist_check"
SIGNOFF = ROOT / "signoff" / "knit_slice.toml"

DESIGN = "ks_block"
WIDTH = 4
OUTPUTS = ("parity", "parity_n")
TESTBENCH_TOP = "ks_block_check"

# The run has no delays, since Icarus reads no specify block without -gspecify, so any wait settles it
SETTLE_NS = 1
GUARD_SECONDS = 60

SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
VECTOR_LINE = re.compile(r"^vector (\d+) (\S) (\S)$")
LEGAL_LINE = re.compile(r"^legal (\d+) (\d+) (\S) (\S+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


class CheckError(Exception):
    pass


@dataclass
class Checked:
    """A library instance with its legal expression over its input pins."""
    name: str
    cell: str
    legal: Expression
    pins: list


def log(message):
    print(f"check_netlist: {message}", flush=True)


# Library


def read_library(path=SIGNOFF):
    """Each library cell's input pins, legal expression and Verilog model."""
    signoff = read_toml(path, "sign-off configuration")
    library = signoff.get("library", {})
    if not library.get("cells") or "verilog" not in library:
        raise CheckError(f"{path}: the sign-off configuration names no library cells or Verilog models")
    legal = {entry.get("name"): entry.get("legal") for entry in signoff.get("cell", [])}

    cells = {}
    for cell in library["cells"]:
        description = read_toml(ROOT / "cells" / cell / "cell.toml", "cell description")
        pins = description.get("pins", {})
        model = ROOT / library["verilog"].format(cell=cell)
        inputs = [pin for pin, kind in pins.items() if kind.endswith("input")]
        pairs = description.get("pairs", [])
        if not isinstance(pairs, list) or not all(isinstance(pair, list) and len(pair) == 2
                                                  and all(pin in pins for pin in pair) for pair in pairs):
            raise CheckError(f"{ROOT / 'cells' / cell / 'cell.toml'}: pairs is not a list of two pins each")
        paired = {pin for pair in pairs for pin in pair}
        needs_legal = any(pins[pin] == "pass input" or pin in paired for pin in inputs)
        cells[cell] = {"pins": list(pins), "inputs": inputs, "needs_legal": needs_legal, "legal": legal.get(cell),
                       "model": model}
    return cells


def read_toml(path, what):
    if not path.is_file():
        raise CheckError(f"{path}: the {what} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: cannot read the {what} ({error})") from None


def checked_instances(netlist, cells, source=SIGNOFF):
    """Every library instance in the netlist, each with its legal expression on connected input pins."""
    found = []
    for instance in netlist.instances:
        if instance.cell not in cells:
            continue
        cell = cells[instance.cell]
        unknown = sorted(set(instance.pins) - set(cell["pins"]))
        if unknown:
            raise CheckError(f"{netlist.path}: instance {instance.name} connects {', '.join(unknown)}, "
                             f"which {instance.cell} does not have")
        if not cell["inputs"]:
            continue

        # Pass a cell whose inputs are unpaired gate inputs alone, since it has no illegal input state
        if not cell["legal"]:
            if cell["needs_legal"]:
                raise CheckError(f"{source}: {instance.cell} has pass or dual-rail inputs but no legal expression")
            continue
        try:
            legal = Expression(cell["legal"], f"{instance.cell} legal")
        except ExpressionError as error:
            raise CheckError(str(error)) from None
        for pin in legal.names:
            if pin not in cell["inputs"]:
                raise CheckError(f"{source}: the legal expression of {instance.cell} names {pin}, "
                                 f"which is not one of its inputs")
            if pin not in instance.pins:
                raise CheckError(f"{netlist.path}: instance {instance.name} leaves pin {pin} unconnected")
        found.append(Checked(instance.name, instance.cell, legal, legal.names))
    if not found:
        raise CheckError(f"{netlist.path}: the netlist holds no library cell with inputs, so nothing can be checked")
    return found


def check_ports(netlist):
    expected = {f"x[{index}]": "input" for index in range(WIDTH)}
    expected.update({name: "output" for name in OUTPUTS})
    if netlist.name != DESIGN or netlist.ports != expected:
        raise CheckError(f"{netlist.path}: module {netlist.name} does not have the ports of {DESIGN} "
                         f"(x[3:0] in, parity and parity_n out)")


# Testbench


def reference(instance, pin):
    """A hierarchical reference to an instance pin, escaping a name that is not a plain identifier."""
    name = instance if SIMPLE_NAME.fullmatch(instance) else f"\\{instance} "
    return f"dut.{name}.{pin}"


def verilog_expression(node, instance):
    kind = node[0]
    if kind == "name":
        return reference(instance, node[1])
    if kind == "constant":
        return f"1'b{node[1]}"
    if kind == "not":
        return f"(~{verilog_expression(node[1], instance)})"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog_expression(node[1], instance)} {operator} {verilog_expression(node[2], instance)})"


def testbench(checked):
    lines = [
        "// Generated by flow/block/check_netlist.py from the routed netlist; do not edit",
        "`timescale 1ns/1ps",
        f"module {TESTBENCH_TOP};",
        f"  reg [{WIDTH - 1}:0] x;",
        "  wire parity, parity_n;",
        "  integer value;",
        "",
        f"  {DESIGN} dut (.x(x), .parity(parity), .parity_n(parity_n));",
        "",
        "  initial begin",
        f"    for (value = 0; value < {1 << WIDTH}; value = value + 1) begin",
        "      x = value;",
        f"      #{SETTLE_NS};",
        "      $display(\"vector %0d %b %b\", value, parity, parity_n);",
    ]
    for index, instance in enumerate(checked):
        pins = ", ".join(reference(instance.name, pin) for pin in instance.pins)
        form = "%b" * len(instance.pins)
        expression = verilog_expression(instance.legal.tree, instance.name)
        lines.append(f"      $display(\"legal %0d {index} %b {form}\", value, {expression}, {pins});")
    lines += ["    end", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_simulation(text, checked):
    """Check each vector's outputs and each library instance's rail state, in the order they were printed."""
    vectors, states, finished = {}, {}, False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := VECTOR_LINE.match(line):
            value = int(match.group(1))
            if value in vectors:
                raise CheckError(f"simulation: vector {value} is printed twice")
            vectors[value] = match.group(2), match.group(3)
        elif match := LEGAL_LINE.match(line):
            value, index = int(match.group(1)), int(match.group(2))
            if index >= len(checked) or (value, index) in states:
                raise CheckError(f"simulation: unexpected line {line!r}")
            states[value, index] = match.group(3), match.group(4)
        elif FINISH_LINE.match(line):
            finished = True
        else:
            raise CheckError(f"simulation: unparsed line {line!r}")
    if not finished:
        raise CheckError("simulation: the testbench did not finish")

    for value in range(1 << WIDTH):
        if value not in vectors:
            raise CheckError(f"simulation: vector {value} was not printed")
        bits = f"{value:0{WIDTH}b}"

        # Check every library instance's rail state
        for index, instance in enumerate(checked):
            if (value, index) not in states:
                raise CheckError(f"simulation: vector {value} has no state of instance {instance.name}")
            legal, levels = states[value, index]
            if len(levels) != len(instance.pins):
                raise CheckError(f"simulation: vector {value} gives {len(levels)} pin levels of instance "
                                 f"{instance.name}, not {len(instance.pins)}")
            if legal != "1":
                seen = " ".join(f"{pin}={level}" for pin, level in zip(instance.pins, levels))
                raise CheckError(f"x={bits}: instance {instance.name} ({instance.cell}) sees {seen}, "
                                 f"which its legal expression {instance.legal.text} does not allow")

        # Check parity and its complement
        expected = str(bits.count("1") % 2)
        for name, level, want in zip(OUTPUTS, vectors[value], (expected, str(1 - int(expected)))):
            if level != want:
                raise CheckError(f"x={bits}: {name} is {level}, not {want}")
    if len(vectors) != 1 << WIDTH:
        raise CheckError(f"simulation: {len(vectors)} vectors printed, not {1 << WIDTH}")
    return len(vectors)


# Tools


def tool(name):
    program = shutil.which(name)
    if not program:
        raise CheckError(f"{name} is not on PATH")
    return program


def run(command, folder, label):
    try:
        process = processes.run(command, cwd=folder, timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{label} did not finish within {GUARD_SECONDS} s") from None
    (folder / f"{label}.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        first = ((process.stderr + process.stdout).strip().splitlines() or ["no message"])[0]
        raise CheckError(f"{label} exited with {process.returncode} ({first}); see {folder / f'{label}.log'}")
    return process.stdout + process.stderr


# Steps


def check(netlist_path, run_dir):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    netlist_path, run_dir = Path(netlist_path).resolve(), Path(run_dir).resolve()

    # Read the netlist and the library
    log(f"reading {netlist_path}")
    netlist = read_netlist(netlist_path)
    check_ports(netlist)
    cells = read_library()
    checked = checked_instances(netlist, cells)
    used = sorted({instance.cell for instance in netlist.instances if instance.cell in cells})
    models = [cells[cell]["model"] for cell in used]
    for path in models:
        if not path.is_file():
            raise CheckError(f"{path}: the cell's Verilog model is missing")
    free = [instance for instance in netlist.instances
            if instance.cell in cells and cells[instance.cell]["inputs"] and not cells[instance.cell]["legal"]]
    log(f"{len(netlist.instances)} instances, {len(checked)} of them library cells with a legal expression "
        f"and {len(free)} with unpaired gate inputs alone, which need none")

    # Write the testbench and the kit models
    try:
        run_dir.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise CheckError(f"{run_dir}: cannot make the run folder ({error.strerror or error})") from None
    try:
        kit = pdk_root()
    except KitError as error:
        raise CheckError(str(error)) from None
    kit_models, _ = icarus_models(kit / "libs.ref" / "sg13g2_stdcell" / "verilog", run_dir)
    bench = run_dir / f"{TESTBENCH_TOP}.v"
    bench.write_text(testbench(checked))

    # Compile and simulate every input value
    log(f"simulating all {1 << WIDTH} values of x with Icarus in {run_dir}")
    run([iverilog, "-g2005", "-s", TESTBENCH_TOP, "-o", "check.vvp", str(bench), str(netlist.path),
         *map(str, models), *map(str, kit_models)], run_dir, "iverilog")
    output = run([vvp, "-n", "check.vvp"], run_dir, "vvp")
    count = parse_simulation(output, checked)
    log(f"passed: {count} values of x, parity and parity_n right on each, and {len(checked)} library instances "
        f"on legal rail states throughout")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the routed block's netlist and check its rails")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--run", type=Path, default=RUN_DIR)
    arguments = parser.parse_args(argv)
    try:
        check(arguments.netlist, arguments.run)
    except (CheckError, NetlistError) as error:
        print(f"check_netlist: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"check_netlist: {error.filename}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
