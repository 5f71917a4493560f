"""Tests that OpenROAD's resizer swaps no pins of the library's cells"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from knit_slice.layout.kit import KitError, pdk_root

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_swap"
SIGNOFF = tomllib.loads((ROOT / "signoff" / "knit_slice.toml").read_text())
LIBRARY_CELLS = SIGNOFF["library"]["cells"]
TYPICAL = [corner["lib"] for corner in SIGNOFF["corner"] if corner["name"].startswith("typ")][0]

# Kit cells whose A and B inputs are interchangeable, so the report must list them
CONTROLS = ["sg13g2_xor2_1", "sg13g2_nand2_1"]

# The move sequence that the flow's floorplan.tcl gives repair_timing
FLOW_SEQUENCE = "unbuffer,sizeup,swap,vt_swap"

GUARD_SECONDS = 120
REPORT_LINE = re.compile(r"^(\w+)/(\w+) ->((?: \w+)*)$")
PIN_LINE = re.compile(r"^pin (before|after) (\S+)/(\w+) (\S+) (\w+)$")
SEQUENCE_LINE = re.compile(r"^\[INFO RSZ-0100\] Repair move sequence:(.*)$")
SWAPPED_LINE = re.compile(r"^\[INFO RSZ-0043\] Swapped pins on (\d+) instances\.$")


def input_pins(cell):
    """The input pins of a library cell, from its description."""
    description = tomllib.loads((ROOT / "cells" / cell / "cell.toml").read_text())
    return [pin for pin, kind in description.get("pins", {}).items() if kind.endswith("input")]


def environment(liberty=None, **extra):
    """The probe's inputs: the kit under PDK_ROOT, every library LEF and the typical Liberty."""
    try:
        folder = pdk_root()
    except KitError as error:
        pytest.fail(str(error))
    kit = folder / "libs.ref" / "sg13g2_stdcell"
    for path in [kit / "lef" / "sg13g2_tech.lef", kit / "lef" / "sg13g2_stdcell.lef",
                 kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"]:
        if not path.is_file():
            pytest.fail(f"{path}: the kit's file is missing")
    lefs = [ROOT / SIGNOFF["library"]["lef"][0].format(cell=cell) for cell in LIBRARY_CELLS]
    libraries = [Path(liberty)] if liberty else [ROOT / name for name in TYPICAL]
    for path in lefs + libraries:
        if not path.is_file():
            pytest.fail(f"{path}: the library's view is missing")
    return dict(os.environ, PDK_ROOT=str(folder.parent),
                PIN_SWAP_LEFS=" ".join(map(str, lefs)), PIN_SWAP_LIBERTY=" ".join(map(str, libraries)), **extra)


def run_openroad(script, variables):
    """OpenROAD's output on a script, failing on a missing tool, a crash or a time-out."""
    program = shutil.which("openroad", path=variables.get("PATH"))
    if not program:
        pytest.fail("openroad is not on PATH; the pin swap tests need it")
    try:
        process = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)], env=variables,
                                 capture_output=True, text=True, timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        pytest.fail(f"openroad did not finish {script.name} within {GUARD_SECONDS} s")
    output = process.stdout + process.stderr
    if process.returncode != 0:
        errors = [line for line in output.splitlines() if "ERROR" in line or line.startswith("Error")]
        last = (errors or output.strip().splitlines() or ["no output"])[-1]
        pytest.fail(f"openroad exited with {process.returncode} on {script.name}: {last}")
    return output


def read_swappable(text):
    """Each cell's pins and the pins that report_swappable_pins says each may trade places with."""
    lines = text.splitlines()
    if "swappable: begin" not in lines:
        pytest.fail("report_swappable_pins: the report never started")
    start = lines.index("swappable: begin") + 1
    if "swappable: end" not in lines[start:]:
        pytest.fail("report_swappable_pins: the report ended early")
    stop = lines.index("swappable: end", start)

    # Read every line of the report
    found = {}
    for line in lines[start:stop]:
        match = REPORT_LINE.match(line)
        if not match:
            pytest.fail(f"report_swappable_pins: unparsed line {line!r}")
        cell, pin, others = match.group(1), match.group(2), match.group(3).split()
        if pin in found.setdefault(cell, {}):
            pytest.fail(f"report_swappable_pins: {cell}/{pin} is listed twice")
        found[cell][pin] = others
    if not found:
        pytest.fail("report_swappable_pins: the report lists no cell")
    return found


def read_probe(text):
    """The probe's net on each pin before and after repair_timing, its move sequence and its swap count."""
    pins = {"before": {}, "after": {}}
    sequence, swapped, ended = None, 0, False
    for line in text.splitlines():
        if line.startswith("pin "):
            match = PIN_LINE.match(line)
            if not match:
                pytest.fail(f"probe: unparsed pin line {line!r}")
            stage, instance, pin, net, cell = match.groups()
            pins[stage][(instance, pin)] = (net, cell)
        elif match := SEQUENCE_LINE.match(line):
            sequence = match.group(1).split()
        elif match := SWAPPED_LINE.match(line):
            swapped = int(match.group(1))
        elif line == "probe: end":
            ended = True
    if not ended:
        pytest.fail("probe: OpenROAD stopped before the end of the probe")
    if sequence is None:
        pytest.fail("probe: repair_timing printed no move sequence")
    if not pins["before"] or pins["before"].keys() != pins["after"].keys():
        pytest.fail("probe: the pins listed after repair_timing are not those listed before")
    return pins, sequence, swapped


def probe(sequence, skip=False, liberty=None):
    print(f"placing the probe and running repair_timing -sequence {sequence}{' -skip_pin_swap' if skip else ''}")
    variables = environment(liberty, PIN_SWAP_SEQUENCE=sequence, PIN_SWAP_SKIP="1" if skip else "0")
    return read_probe(run_openroad(CASES / "probe.tcl", variables))


def moved(pins, instance):
    """Each pin of an instance whose net changed, with its nets before and after."""
    return {pin: (net, pins["after"][(name, pin)][0])
            for (name, pin), (net, _) in pins["before"].items()
            if name == instance and pins["after"][(name, pin)][0] != net}


# Swappable pins


def check_no_library_pin_is_swappable(liberty=None):
    report = read_swappable(run_openroad(CASES / "swappable.tcl", environment(liberty)))

    # Check the kit controls, so a report that lists no pair at all cannot pass
    for cell in CONTROLS:
        print(f"checking that the control {cell} lists A and B as swappable")
        assert report.get(cell, {}).get("A") == ["B"] and report[cell].get("B") == ["A"], report.get(cell)

    # Check every input pin of every library cell
    for cell in LIBRARY_CELLS:
        pins = input_pins(cell)
        print(f"checking that no input of {cell} ({', '.join(pins) or 'none'}) is swappable")
        listed = report.get(cell, {})
        assert sorted(listed) == sorted(pins), f"{cell}: the report lists {sorted(listed)}, not {sorted(pins)}"
        pairs = {pin: others for pin, others in listed.items() if others}
        assert not pairs, f"{cell}: the resizer may swap {pairs}"


def test_no_pin_of_a_library_cell_is_swappable():
    print(f"asking OpenROAD for the swappable pins of the kit and of {', '.join(TYPICAL)}")
    check_no_library_pin_is_swappable()


REPORT = """\
swappable: begin
sg13g2_nand2_1/A -> B
sg13g2_nand2_1/B -> A
sg13g2_inv_1/A ->
ks_xor2_1/A ->
swappable: end
"""


def test_swappable_report_reads_pairs_and_empty_lists():
    print("reading a short report with a pair and two pins that swap with nothing")
    assert read_swappable(REPORT) == {"sg13g2_nand2_1": {"A": ["B"], "B": ["A"]}, "sg13g2_inv_1": {"A": []},
                                      "ks_xor2_1": {"A": []}}


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("ks_xor2_1/A ->", "ks_xor2_1 A B"), "unparsed line 'ks_xor2_1 A B'"),
    (REPORT.replace("swappable: end\n", ""), "the report ended early"),
    (REPORT.replace("swappable: begin\n", ""), "the report never started"),
    ("swappable: begin\nswappable: end\n", "the report lists no cell"),
    (REPORT.replace("sg13g2_inv_1/A ->", "sg13g2_nand2_1/A -> B"), "sg13g2_nand2_1/A is listed twice"),
])
def test_swappable_report_fails_on_a_garbled_report(text, message):
    print(f"reading a report that should fail with {message!r}")
    with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
        read_swappable(text)


def test_swappable_check_fails_without_openroad(tmp_path):
    print("running the report with no openroad on PATH")
    with pytest.raises(pytest.fail.Exception, match="openroad is not on PATH"):
        run_openroad(CASES / "swappable.tcl", {"PATH": str(tmp_path)})


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: load.tcl, 8 ORD-0001'; exit 1", "openroad exited with 1 on swappable.tcl: Error: load.tcl, 8"),
    ("echo 'swappable: begin'; echo 'ks_xor2_1/A ->'; kill -SEGV $$", "openroad exited with -11"),
])
def test_swappable_check_fails_when_openroad_crashes(tmp_path, body, message):
    print(f"running the report with a stand-in openroad that does: {body}")
    (tmp_path / "openroad").write_text(f"#!/bin/sh\n{body}\n")
    (tmp_path / "openroad").chmod(0o755)
    with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
        run_openroad(CASES / "swappable.tcl", {"PATH": f"{tmp_path}:{os.environ['PATH']}"})


# Swap probe


def check_resizer_keeps_every_library_pin_on_its_net(liberty=None):
    pins, sequence, swapped = probe("swap", liberty=liberty)
    print(f"repair_timing ran {' '.join(sequence)} and swapped pins on {swapped} instances")
    assert "SwapPinsMove" in sequence

    # Check the control, so a run where the resizer gains nothing from swapping cannot pass
    assert moved(pins, "control") == {"A": ("s", "c"), "B": ("c", "s")}, "the resizer did not swap the kit XOR2"

    # Check every library instance
    instances = sorted({name for (name, _), (_, cell) in pins["before"].items() if cell in LIBRARY_CELLS})
    assert instances, "the probe holds no library cell"
    for instance in instances:
        print(f"checking that every pin of {instance} keeps its net")
        assert not moved(pins, instance), f"{instance}: the resizer moved {moved(pins, instance)}"


def test_resizer_keeps_every_library_pin_on_its_net():
    check_resizer_keeps_every_library_pin_on_its_net()


@pytest.mark.parametrize("sequence", ["swap", FLOW_SEQUENCE])
def test_skip_pin_swap_stops_the_swap_move(sequence):
    pins, moves, swapped = probe(sequence, skip=True)
    print(f"repair_timing ran {' '.join(moves) or 'no move'} and swapped pins on {swapped} instances")
    assert "SwapPinsMove" not in moves
    assert swapped == 0
    assert not moved(pins, "control")


PROBE = """\
pin before gate/A a_true ks_xor2_1
pin before control/A s sg13g2_xor2_1
[INFO RSZ-0100] Repair move sequence: SwapPinsMove
[INFO RSZ-0043] Swapped pins on 1 instances.
pin after gate/A a_true ks_xor2_1
pin after control/A c sg13g2_xor2_1
probe: end
"""


def test_probe_reader_reads_nets_moves_and_swaps():
    print("reading a short probe output with one moved pin")
    pins, sequence, swapped = read_probe(PROBE)
    assert sequence == ["SwapPinsMove"] and swapped == 1
    assert moved(pins, "gate") == {} and moved(pins, "control") == {"A": ("s", "c")}


@pytest.mark.parametrize("text, message", [
    (PROBE.replace("probe: end\n", ""), "OpenROAD stopped before the end of the probe"),
    (PROBE.replace("[INFO RSZ-0100] Repair move sequence: SwapPinsMove\n", ""), "printed no move sequence"),
    (PROBE.replace("pin after control/A c sg13g2_xor2_1\n", ""), "are not those listed before"),
    (PROBE.replace("pin after gate/A a_true ks_xor2_1", "pin after gate/A"), "unparsed pin line 'pin after gate/A'"),
])
def test_probe_reader_fails_on_a_garbled_output(text, message):
    print(f"reading a probe output that should fail with {message!r}")
    with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
        read_probe(text)
