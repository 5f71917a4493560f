"""Tests of the Verilog port reader"""

import re
from pathlib import Path

import pytest

from knit_slice.layout import schematic
from knit_slice.views import verilog
from knit_slice.views.verilog import VerilogError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
FOUR_PORTS = ROOT / "tests" / "cases" / "cdl" / "four_ports.cdl"
EXPECTED = ("ks_case_1", [("A", "I"), ("B", "I"), ("Y", "O"), ("Z", "B")])

FAILURES = [
    ("two_modules.v", "2 modules; a function model holds one"),
    ("vector.v", "input [1:0] A is a vector; cell ports are single bits"),
    ("undeclared.v", "port Y of module ks_case_1 has no direction"),
    ("declared_twice.v", "port A of module ks_case_1 is declared twice"),
    ("not_listed.v", "input W is not in the port list of module ks_case_1"),
    ("no_endmodule.v", "module ks_case_1 has no endmodule"),
    ("garbled_header.v", "cannot read the module header"),
]


def read(case):
    path = CASES / case
    return verilog.ports(path.read_text(), path)


@pytest.mark.parametrize("case", ["ansi.v", "older.v"])
def test_port_styles_read_alike(case):
    print(f"reading the ports of {case}")
    assert read(case) == EXPECTED


@pytest.mark.parametrize("case, message", FAILURES, ids=[case for case, _ in FAILURES])
def test_bad_model_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(VerilogError, match=re.escape(f"{CASES / case}: {message}")):
        read(case)


def test_cell_models_read():
    print("reading the ports of the cell models")
    path = ROOT / "cells" / "ks_xor2_1" / "ks_xor2_1.v"
    assert verilog.ports(path.read_text(), path) == \
        ("ks_xor2_1", [("A", "I"), ("A_N", "I"), ("B", "I"), ("B_N", "I"), ("Y", "O"), ("Y_N", "O")])
    path = ROOT / "cells" / "ks_tapfill_1" / "ks_tapfill_1.v"
    assert verilog.ports(path.read_text(), path) == ("ks_tapfill_1", [])


# Against the schematic

def test_model_matches_the_schematic():
    print("older.v against four_ports.cdl")
    path = CASES / "older.v"
    verilog.check_against(path.read_text(), path, schematic.read(FOUR_PORTS), ("VDD", "VSS"))


@pytest.mark.parametrize("old, new, problem", [
    ("module ks_case_1 (A, B, Y, Z)", "module ks_case_2 (A, B, Y, Z)", "the module is named ks_case_2, not ks_case_1"),
    ("module ks_case_1 (A, B, Y, Z)", "module ks_case_1 (B, A, Y, Z)",
     "the ports (B, A, Y, Z) differ from the signal ports of {cdl} (A, B, Y, Z)"),
    ("  inout Z;", "  output Z;", "port Z has direction O, but {cdl} gives it B"),
    ("  output Y;", "  inout Y;", "port Y has direction B, but {cdl} gives it O"),
])
def test_model_that_differs_from_the_schematic_fails(tmp_path, old, new, problem):
    print(f"older.v with {old.strip()!r} as {new.strip()!r} against four_ports.cdl")
    text = (CASES / "older.v").read_text()
    assert text.count(old) == 1
    path = tmp_path / "model.v"
    path.write_text(text.replace(old, new))
    with pytest.raises(VerilogError) as caught:
        verilog.check_against(path.read_text(), path, schematic.read(FOUR_PORTS), ("VDD", "VSS"))
    assert str(caught.value) == f"{path}: " + problem.format(cdl=FOUR_PORTS)
