"""Tests of the CDL schematic reader"""

import re
from pathlib import Path

import pytest

from knit_slice.layout import schematic
from knit_slice.layout.schematic import SchematicError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cdl"

XOR_PORTS = ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"]
XOR_DEVICES = [
    ("MN0", "Y", "B_N", "A", "VSS", "sg13_lv_nmos", 0.6e-6),
    ("MN1", "Y", "B", "A_N", "VSS", "sg13_lv_nmos", 0.6e-6),
    ("MN2", "Y_N", "B_N", "A_N", "VSS", "sg13_lv_nmos", 0.6e-6),
    ("MN3", "Y_N", "B", "A", "VSS", "sg13_lv_nmos", 0.6e-6),
    ("MP0", "Y", "Y_N", "VDD", "VDD", "sg13_lv_pmos", 0.4e-6),
    ("MP1", "Y_N", "Y", "VDD", "VDD", "sg13_lv_pmos", 0.4e-6),
]

# Each case differs from good.cdl in one line; a line number of None means the whole file
FAILURES = [
    ("missing_w.cdl", 5, "device MN0 has no w parameter"),
    ("missing_l.cdl", 6, "device MP0 has no l parameter"),
    ("unknown_model.cdl", 5, "unknown model 'nomodel_nmos'"),
    ("garbled_line.cdl", 5, "cannot read 'Y A VSS VSS sg13_lv_nmos"),
    ("garbled_value.cdl", 5, "cannot read the value '6oo.00n'"),
    ("no_ends.cdl", None, "no complete .SUBCKT ... .ENDS"),
    ("no_direction.cdl", None, "port Y has no direction in *.PININFO"),
    ("duplicate_device.cdl", None, "device MN0 is named twice in ks_case_1"),
    ("zero_width.cdl", 5, "device MN0 has a size that is not positive"),
    ("negative_length.cdl", 6, "device MP0 has a size that is not positive"),
    ("pininfo_not_a_port.cdl", 4, "*.PININFO names Z, which is not a port"),
    ("repeated_port.cdl", 3, "a port is listed twice on the .SUBCKT line"),
    ("fractional_fingers.cdl", 5, "device MN0 has a fractional ng or m"),
    ("pininfo_before_subckt.cdl", 3, "*.PININFO comes before .SUBCKT"),
    ("pininfo_after_ends.cdl", 8, "'*.PININFO A:O' follows .ENDS"),
    ("length_without_unit.cdl", 5, "device MN0 has l=130.00, which reads as 130 m, outside 10 nm to 100 um; "
                                   "give its unit, such as 130n or 0.13u"),
    ("width_past_range.cdl", 6, "device MP0 has w=100.005u, which reads as 0.000100005 m"),
    ("length_below_range.cdl", 5, "device MN0 has l=9.995n, which reads as 9.995e-09 m"),
]


def expect_failure(path, line, message):
    where = f"{path}:{line}: " if line else f"{path}: "
    with pytest.raises(SchematicError, match=re.escape(where + message)):
        schematic.read(path)


# Cells

def test_xor2_schematic():
    print("reading cells/ks_xor2_1/ks_xor2_1.cdl")
    circuit = schematic.read(ROOT / "cells" / "ks_xor2_1" / "ks_xor2_1.cdl")
    assert circuit.name == "ks_xor2_1"
    assert circuit.ports == XOR_PORTS
    assert circuit.directions == {"A": "I", "A_N": "I", "B": "I", "B_N": "I",
                                  "Y": "O", "Y_N": "O", "VDD": "B", "VSS": "B"}
    assert len(circuit.devices) == 6
    for device, (name, drain, gate, source, bulk, model, width) in zip(circuit.devices, XOR_DEVICES):
        assert (device.name, device.drain, device.gate, device.source, device.bulk, device.model) == \
            (name, drain, gate, source, bulk, model)
        assert device.w == pytest.approx(width, rel=1e-9, abs=0)
        assert device.l == pytest.approx(0.13e-6, rel=1e-9, abs=0)
        assert (device.ng, device.m) == (1, 1)
        assert device.kind == ("n" if model.endswith("nmos") else "p")


def test_tapfill_schematic():
    print("reading cells/ks_tapfill_1/ks_tapfill_1.cdl")
    circuit = schematic.read(ROOT / "cells" / "ks_tapfill_1" / "ks_tapfill_1.cdl")
    assert circuit.name == "ks_tapfill_1"
    assert circuit.ports == ["VDD", "VSS"]
    assert circuit.directions == {"VDD": "B", "VSS": "B"}
    assert circuit.devices == []


def test_case_baseline_reads():
    print("reading the clean case good.cdl")
    circuit = schematic.read(CASES / "good.cdl")
    assert circuit.ports == ["A", "Y", "VDD", "VSS"]
    assert [d.name for d in circuit.devices] == ["MN0", "MP0"]


# Failures

@pytest.mark.parametrize("case, line, message", FAILURES, ids=[case for case, _, _ in FAILURES])
def test_bad_schematic_fails(case, line, message):
    print(f"reading {case}")
    expect_failure(CASES / case, line, message)


def test_sizes_at_both_ends_of_the_range_read():
    print("reading sizes of exactly 100 um and 10 nm, with and without unit letters")
    circuit = schematic.read(CASES / "sizes_at_range.cdl")
    for device in circuit.devices:
        assert device.w == pytest.approx(100e-6, rel=1e-12, abs=0)
        assert device.l == pytest.approx(10e-9, rel=1e-12, abs=0)


def test_missing_schematic_fails(tmp_path):
    print("reading a schematic that does not exist")
    expect_failure(tmp_path / "absent.cdl", None, "schematic is missing")


def test_unknown_direction_fails():
    print("reading unknown_direction.cdl")
    expect_failure(CASES / "unknown_direction.cdl", 4, "port Y has the unknown direction 'Q'")


def test_line_after_ends_fails():
    print("reading after_ends.cdl")
    expect_failure(CASES / "after_ends.cdl", 8, "'MN1 Y A' follows .ENDS")
