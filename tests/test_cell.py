"""Tests of the cell description reader"""

import re
from pathlib import Path

import pytest

from knit_slice.layout import cell, schematic
from knit_slice.layout.cell import CellError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cell"
GOOD_CDL = ROOT / "tests" / "cases" / "cdl" / "good.cdl"

FAILURES = [
    ("zero_sites.toml", "sites is a whole number of sites, not 0"),
    ("no_sites.toml", "no sites"),
    ("unknown_class.toml", "class 'filler' is not one of core, spacer"),
    ("unknown_kind.toml", "pin A has the kind 'gate-input', not one of gate input, pass input, pass output, "
                          "driven output"),
    ("pair_misnamed.toml", "pair ['A', 'AN'] is not [NAME, NAME_N]"),
    ("pair_twice.toml", "pin A is in two pairs"),
    ("pair_without_kind.toml", "pair B, B_N names B, which has no kind under [pins]"),
    ("pair_kinds_differ.toml", "the rails of pair A, A_N differ in kind"),
    ("unknown_key.toml", "unknown key legal"),
    ("garbled.toml", "cannot read the cell description"),
    ("function_missing.toml", "output Y_N has no entry under [functions]"),
    ("function_of_input.toml", "[functions] names A, which is not an output under [pins]"),
    ("function_empty.toml", "functions is not a table of output pins and Liberty expressions"),
    ("paper_0.toml", "paper_transistors is a whole number of transistors, not 0"),
    ("paper_true.toml", "paper_transistors is a whole number of transistors, not True"),
    ("paper_22.toml", "paper_transistors is a whole number of transistors, not '22'"),
    ("limit_of_input.toml", "max_capacitance names A, which is not an output under [pins]"),
    ("limit_unknown.toml", "max_capacitance names Z, which is not an output under [pins]"),
    ("limit_zero.toml", "max_capacitance of Y is a load in pF above 0, not 0"),
    ("limit_text.toml", "max_capacitance of Y is a load in pF above 0, not '0.02'"),
    ("limit_scalar.toml", "max_capacitance is not a table of output pins and loads in pF"),
]


def test_good_description():
    print("reading the clean case good.toml")
    found = cell.read(CASES / "good.toml", "ks_case_1")
    assert (found.name, found.sites, found.kind, found.spacer) == ("ks_case_1", 4, "core", False)
    assert found.pairs == [("A", "A_N"), ("Y", "Y_N")]
    assert found.pins == {"A": "gate input", "A_N": "gate input", "Y": "pass output", "Y_N": "pass output"}
    assert (found.functions, found.paper_transistors) == ({"Y": "A", "Y_N": "!A"}, None)
    assert found.max_capacitance == {}


def test_output_load_limit_is_read():
    print("reading limit_good.toml, which limits Y alone")
    assert cell.read(CASES / "limit_good.toml", "ks_case_1").max_capacitance == {"Y": 0.02}


@pytest.mark.parametrize("name, sites, kind", [("ks_xor2_1", 8, "core"), ("ks_tapfill_1", 2, "spacer")])
def test_cell_descriptions(name, sites, kind):
    print(f"reading cells/{name}/cell.toml")
    found = cell.read(ROOT / "cells" / name / "cell.toml", name)
    assert (found.sites, found.kind) == (sites, kind)


@pytest.mark.parametrize("case, message", FAILURES, ids=[case for case, _ in FAILURES])
def test_bad_description_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(CellError, match=re.escape(f"{CASES / case}: {message}")):
        cell.read(CASES / case, "ks_case_1")


def test_missing_description_fails(tmp_path):
    print("reading a cell.toml that does not exist")
    with pytest.raises(CellError, match=re.escape(f"{tmp_path / 'cell.toml'}: the cell description is missing")):
        cell.read(tmp_path / "cell.toml", "ks_case_1")


# Against the schematic

def description(tmp_path, pins):
    path = tmp_path / "cell.toml"
    lines = ['function = "case"', "sites = 2", 'class = "core"', "", "[pins]"]
    lines += [f'{pin} = "{kind}"' for pin, kind in pins.items()]
    lines += ["", "[functions]"] + [f'{pin} = "A"' for pin, kind in pins.items() if kind.endswith("output")]
    path.write_text("\n".join(lines) + "\n")
    return cell.read(path, "ks_case_1")


def test_ports_match_the_schematic(tmp_path):
    print("pins A (gate input) and Y (driven output) against good.cdl")
    circuit = schematic.read(GOOD_CDL)
    cell.check_ports(description(tmp_path, {"A": "gate input", "Y": "driven output"}), circuit, ("VDD", "VSS"))


@pytest.mark.parametrize("pins, problem", [
    ({"A": "gate input"}, "port Y of {cdl} has no kind under [pins]"),
    ({"A": "gate input", "Y": "driven output", "Z": "gate input"}, "pin Z is not a signal port of {cdl}"),
    ({"A": "pass output", "Y": "driven output"}, "pin A is a pass output, but {cdl} gives it direction I"),
    ({"A": "pass input", "Y": "pass input"}, "pin Y is a pass input, but {cdl} gives it direction O"),
])
def test_ports_that_differ_from_the_schematic_fail(tmp_path, pins, problem):
    print(f"pins {pins} against good.cdl")
    circuit = schematic.read(GOOD_CDL)
    spec = description(tmp_path, pins)
    with pytest.raises(CellError) as caught:
        cell.check_ports(spec, circuit, ("VDD", "VSS"))
    assert str(caught.value) == f"{spec.path}: " + problem.format(cdl=GOOD_CDL)


def test_paper_count_of_one_is_read(tmp_path):
    print("reading good.toml with paper_transistors = 1, the least count")
    path = tmp_path / "cell.toml"
    path.write_text((CASES / "good.toml").read_text().replace('class = "core"', 'class = "core"\npaper_transistors = 1'))
    assert cell.read(path, "ks_case_1").paper_transistors == 1
