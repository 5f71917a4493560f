"""Tests of the cell characteriser and the library run"""

import shutil
from pathlib import Path

import pytest

from knit_slice.characterise import characteriser, decks, library, settings as settings_file
from knit_slice.characterise.arcs import cell_logic
from knit_slice.characterise.characteriser import (
    CharacteriseError, Prepared, Timing, check_tables, leakage_power, slowest, static_results,
)
from knit_slice.layout import cell as cell_description
from knit_slice.spice.corners import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
NETLISTS = CASES / "netlists"
TYPICAL = Corner("typ_1p20V_27C", "typ_1p20V_27C", "mos_tt", 1.2, 27.0)
KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


# Slowest case

def test_slowest_picks_the_greater_delay_in_either_order():
    print("picking the slowest of two unequal cases, given in both orders")
    assert slowest([("first", 1.0e-11), ("second", 2.0e-11)]) == "second"
    assert slowest([("second", 2.0e-11), ("first", 1.0e-11)]) == "second"
    assert slowest([("a", 3.0e-11), ("b", 5.0e-11), ("c", 4.0e-11)]) == "b"


def test_slowest_keeps_the_first_of_equals():
    print("picking the slowest of two equal cases")
    assert slowest([("first", 2.0e-11), ("second", 2.0e-11)]) == "first"
    assert slowest([("second", 2.0e-11), ("first", 2.0e-11)]) == "second"


def test_slowest_of_nothing_fails():
    print("picking the slowest of no cases")
    with pytest.raises(CharacteriseError, match="^no case was screened$"):
        slowest([])


# Extracted netlists

def prepare_with(tmp_path, source):
    """Characterise ks_xor2_1 from a case netlist, up to the point where the netlist is checked."""
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    if source:
        shutil.copyfile(NETLISTS / source, extracted / "ks_xor2_1.spice")
    return characteriser.characterise(["ks_xor2_1"], [], ROOT, settings_file.read(), 1, tmp_path / "run", None,
                                      extracted=extracted, report=print, extract_first=False)


@pytest.mark.parametrize("source, problem", [
    (None, "the extracted netlist of ks_xor2_1 cannot be read"),
    ("no_subckt.spice", "no .subckt line, so this is not an extracted netlist"),
    ("two_subckts.spice", "2 subcircuits named ks_xor2_1; the netlist holds one"),
    ("other_cell.spice", "0 subcircuits named ks_xor2_1; the netlist holds one"),
    ("no_ends.spice", "the subcircuit ks_xor2_1 has no .ends"),
    ("ends_of_another.spice", "the subcircuit ks_xor2_1 has no .ends"),
    ("unknown_pin.spice", "unknown pin Z of ks_xor2_1"),
    ("missing_pin.spice", "ks_xor2_1 has no port Y_N"),
    ("no_supply.spice", "ks_xor2_1 lacks a supply port"),
], ids=["missing", "no_subckt", "two_subckts", "other_cell", "no_ends", "ends_of_another", "unknown_pin",
        "missing_pin", "no_supply"])
def test_bad_netlist_fails_in_one_line_naming_the_file(tmp_path, source, problem):
    print(f"characterising ks_xor2_1 from the case netlist {source or 'that is missing'}")
    with pytest.raises(CharacteriseError) as caught:
        prepare_with(tmp_path, source)
    message = str(caught.value)
    path = (tmp_path / "extracted" / "ks_xor2_1.spice").resolve()
    assert message.startswith(f"{path}: "), message
    assert problem in message
    assert "\n" not in message


def test_good_netlist_is_prepared(tmp_path):
    print("preparing ks_xor2_1 from a case netlist with the schematic's ports")
    shutil.copyfile(NETLISTS / "good.spice", tmp_path / "ks_xor2_1.spice")
    lines = []
    prepared = characteriser.prepare(["ks_xor2_1"], ROOT, ROOT / "cells", tmp_path, lines.append)["ks_xor2_1"]
    assert prepared.netlist.ports == ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"]
    assert prepared.netlist.path == (tmp_path / "ks_xor2_1.spice").resolve()
    assert len(prepared.logic.states) == 4 and len(prepared.logic.arcs) == 4
    assert lines == ["ks_xor2_1: 4 legal states, 4 arcs"]



def test_body_line_without_parameters_is_not_read_as_ports():
    print("reading a subcircuit whose first body line holds no parameters")
    netlist = decks.read_netlist(NETLISTS / "bare_body.spice", "ks_tapfill_1")
    assert netlist.ports == ["VDD", "VSS"]

# Copies

def xor2():
    spec = cell_description.read(ROOT / "cells" / "ks_xor2_1" / "cell.toml", "ks_xor2_1")
    logic = cell_logic(spec, characteriser.legal_expressions(ROOT)["ks_xor2_1"])
    return Prepared(spec, logic, None)


def test_screen_copies_cover_every_case_state_and_switch():
    print("listing the screening copies of ks_xor2_1")
    found = settings_file.read()
    copies = characteriser.screen_copies("ks_xor2_1", xor2(), found)
    arcs = [item for item in copies if item.output]
    leak = [item for item in copies if "_leak_" in item.label]
    cap = [item for item in copies if "_cap_" in item.label]
    assert (len(arcs), len(leak), len(cap), len(copies)) == (16, 4, 8, 28)
    assert all((item.slew, item.loads) == (0.08, {"Y": 0.008, "Y_N": 0.008}) for item in arcs)
    assert all(item.loads == {"Y": 0.003, "Y_N": 0.003} and item.pin is None for item in leak)
    assert all(item.slew == 0.03 and item.charges in (["A", "A_N"], ["B", "B_N"]) for item in cap)


def test_table_copies_hold_the_whole_grid():
    print("listing the table copies of the slowest B to Y fall case of ks_xor2_1")
    found = settings_file.read()
    item = xor2()
    arc = next(arc for arc in item.logic.arcs if (arc.pin, arc.output) == ("B", "Y"))
    copies = characteriser.table_copies("ks_xor2_1", item, {("B", "Y", "fall"): arc.cases["fall"][1]}, found)
    assert len(copies) == 25
    assert sorted({(copy.slew, copy.loads["Y"]) for copy in copies}) == sorted(
        (slew, load) for slew in found.slews for load in found.loads["pass output"])
    assert all(copy.loads["Y_N"] == copy.loads["Y"] and copy.edge == "rise" for copy in copies)


# Leakage and pin capacitance

def made_up_values(copies, leakage=-50e-12, capacitance=2e-3, vdd=1.2):
    """Measurements of every leakage and charge copy, one current for each state and one charge for each rail."""
    values = {}
    for item in copies:
        values[item.measure("static_charge")] = leakage
        for pin in item.state:
            values[item.measure(pin + "_static_charge")] = 0.0
        for rail in item.charges:
            swing = vdd if item.state[rail] == 0 else -vdd
            values[item.measure(rail + "_charge")] = -capacitance * 1e-12 * swing
    return values


def test_static_results_read_leakage_and_capacitance():
    print("reading ks_xor2_1 leakage and pin capacitance from made-up measurements")
    item = xor2()
    copies = characteriser.screen_copies("ks_xor2_1", item, settings_file.read())
    result = static_results("ks_xor2_1", item, copies, made_up_values(copies), TYPICAL, settings_file.read())
    assert [when for when, _ in result.leakage] == ["!A&A_N&!B&B_N", "!A&A_N&B&!B_N", "A&!A_N&!B&B_N",
                                                    "A&!A_N&B&!B_N"]
    assert all(value == pytest.approx(60.0, rel=1e-9) for _, value in result.leakage)
    assert result.capacitance == pytest.approx({"A": 2e-3, "A_N": 2e-3, "B": 2e-3, "B_N": 2e-3}, rel=1e-9)
    assert [output.pin for output in result.outputs] == ["Y", "Y_N"]
    assert [(timing.pin, timing.sense) for timing in result.outputs[0].timings] == [("A", "non_unate"),
                                                                                   ("B", "non_unate")]


@pytest.mark.parametrize("current", [0.0, 1e-12])
def test_non_positive_leakage_fails(current):
    print(f"reading ks_xor2_1 leakage with a supply current of {current:g} A in one state")
    item = xor2()
    copies = characteriser.screen_copies("ks_xor2_1", item, settings_file.read())
    values = made_up_values(copies)
    values["ks_xor2_1_leak_2_static_charge"] = current
    with pytest.raises(CharacteriseError, match=r"^ks_xor2_1 at typ_1p20V_27C: leakage in state A&!A_N&!B&B_N "
                                                r"is -?[0-9.e+-]+ pW, not positive$"):
        static_results("ks_xor2_1", item, copies, values, TYPICAL, settings_file.read())


def test_non_positive_capacitance_fails():
    print("reading ks_xor2_1 pin capacitance with charge of the wrong sign on every rail")
    item = xor2()
    copies = characteriser.screen_copies("ks_xor2_1", item, settings_file.read())
    with pytest.raises(CharacteriseError,
                       match="^ks_xor2_1 at typ_1p20V_27C: input A has a capacitance of -0.002 pF$"):
        static_results("ks_xor2_1", item, copies, made_up_values(copies, capacitance=-2e-3), TYPICAL,
                       settings_file.read())


def test_leakage_power_adds_each_held_high_input():
    print("adding the supply's and a held-high input's power in one state")
    item = decks.Copy("case_leak_0", "ks_case_1", {"X": 1, "X2": 0}, {"Y": 0.003})
    values = {"case_leak_0_static_charge": -50e-12, "case_leak_0_x_static_charge": -10e-12,
              "case_leak_0_x2_static_charge": 7e-12}
    assert leakage_power(values, item, TYPICAL) == pytest.approx(72.0, rel=1e-9)
    values["case_leak_0_static_charge"] = 50e-12
    assert leakage_power(values, item, TYPICAL) == pytest.approx(-48.0, rel=1e-9)


# Table check

def full_timing():
    return Timing("B", "non_unate", {}, {}, {key: [[0.1] * 5 for _ in range(5)] for key in KEYS})


def test_check_tables_passes_a_full_timing():
    print("checking a timing whose six tables are full")
    check_tables("ks_xor2_1", "typ_1p20V_27C", "Y", full_timing())


@pytest.mark.parametrize("key", KEYS)
def test_check_tables_fails_on_a_missing_table(key):
    print(f"checking a timing without its {key} table")
    timing = full_timing()
    del timing.tables[key]
    with pytest.raises(CharacteriseError,
                       match=f"^ks_xor2_1 at typ_1p20V_27C: the {key} table of B to Y is incomplete$"):
        check_tables("ks_xor2_1", "typ_1p20V_27C", "Y", timing)


@pytest.mark.parametrize("key", KEYS)
def test_check_tables_fails_on_a_missing_point(key):
    print(f"checking a timing whose {key} table lacks its last point")
    timing = full_timing()
    timing.tables[key][4][4] = None
    with pytest.raises(CharacteriseError, match=f"the {key} table of B to Y is incomplete$"):
        check_tables("ks_xor2_1", "typ_1p20V_27C", "Y", timing)


# Library corners

def test_corner_names():
    print("naming a typical corner at 1.2 V, 27 C and a slow one at 1.08 V, -40 C")
    assert library.corner_name("typ", 1.2, 27.0) == "typ_1p20V_27C"
    assert library.corner_name("slow", 1.08, -40.0) == "slow_1p08V_m40C"
    assert library.corner_name("slow", 1.08, 125) == "slow_1p08V_125C"


def test_corners_without_options_are_the_locked_ones():
    print("listing the corners with neither kinds nor temperatures asked for")
    found = library.corners(ROOT)
    assert [(corner.name, corner.models, corner.vdd, corner.temperature) for corner in found] == [
        ("typ_1p20V_27C", "mos_tt", 1.2, 27.0), ("slow_1p08V_m40C", "mos_ss", 1.08, -40.0),
        ("slow_1p08V_125C", "mos_ss", 1.08, 125.0)]
    for corner in found:
        kind = library.kind_of(corner)
        assert library.corner_name(kind, corner.vdd, corner.temperature) == corner.name


def test_corners_of_typ_at_two_temperatures():
    print("listing the corners for --corner typ --temp -40,125")
    found = library.corners(ROOT, ["typ"], library.parse_temperatures("-40,125"))
    assert [(corner.name, corner.models, corner.vdd, corner.temperature) for corner in found] == [
        ("typ_1p20V_m40C", "mos_tt", 1.2, -40.0), ("typ_1p20V_125C", "mos_tt", 1.2, 125.0)]


@pytest.mark.parametrize("kinds, temperatures", [(["typ", "typ"], None), (["slow"], "27,27")],
                         ids=["kind_twice", "temperature_twice"])
def test_corner_asked_for_twice_fails(kinds, temperatures):
    print(f"listing the corners for --corner {','.join(kinds)} --temp {temperatures}")
    with pytest.raises(CharacteriseError, match="is asked for twice$"):
        library.corners(ROOT, kinds, library.parse_temperatures(temperatures) if temperatures else None)


def test_corners_of_an_unknown_kind_fail():
    print("listing the corners for --corner fast")
    with pytest.raises(CharacteriseError, match="^unknown corner kind fast; use typ or slow$"):
        library.corners(ROOT, ["fast"])


@pytest.mark.parametrize("text", ["hot", "1e2", "27,", "", "+27", "--40"])
def test_parse_temperatures_refuses_what_is_not_a_number_in_c(text):
    print(f"reading the temperatures {text!r}")
    with pytest.raises(CharacteriseError, match="is not a number in C$"):
        library.parse_temperatures(text)


def test_parse_temperatures_reads_a_list():
    print("reading the temperatures -40, 27.5, 125")
    assert library.parse_temperatures("-40, 27.5,125") == [-40.0, 27.5, 125.0]


# Failed measurements

def tmp_root(tmp_path):
    """A tree with the sign-off files, a case netlist of ks_xor2_1 and an empty lib/."""
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    for name in ("knit_slice.toml", "knit_slice.limits.toml"):
        shutil.copyfile(ROOT / "signoff" / name, root / "signoff" / name)
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copyfile(NETLISTS / "good.spice", root / "build" / "extracted" / "ks_xor2_1.spice")
    (root / "lib").mkdir()
    return root


@pytest.mark.ngspice
@pytest.mark.parametrize("case, stage, measurement", [
    ("short_settle", "screening", "ks_xor2_1_a_y_rise_0_delay"),
    ("table_load", "tables", "ks_xor2_1_a_y_rise_s0_l4_delay"),
])
def test_failed_measurement_fails_the_run_and_writes_nothing(tmp_path, monkeypatch, case, stage, measurement):
    print(f"characterising ks_xor2_1 with the {case} settings, whose {stage} run cannot measure its outputs")
    root = tmp_root(tmp_path)
    monkeypatch.setattr(settings_file, "SETTINGS", CASES / "settings" / f"{case}.toml")
    typical = [corner for corner in library.corners(root) if corner.name == "typ_1p20V_27C"]
    with pytest.raises(CharacteriseError) as caught:
        library.run(["ks_xor2_1"], typical, root=root, jobs=1, cells=ROOT / "cells", extract=False)
    message = str(caught.value)
    assert message.startswith(f"{stage} failed: {stage if stage == 'tables' else 'screen'}_typ_1p20V_27C_ks_xor2_1: "
                              f"measurement failed: "), message
    assert measurement in message
    assert "\n" not in message
    assert list((root / "lib").iterdir()) == []
    assert not (root / "verilog").exists()
    assert not (root / "build" / "lib").exists() and not (root / "build" / "verilog").exists()


@pytest.mark.parametrize("kinds, temperatures, expected", [
    (None, None, True), (["typ", "slow"], None, True), (["slow", "typ"], None, True),
    (["typ"], None, False), (["typ", "slow"], "-40,27,125", False), (None, "27", False),
], ids=["default", "both_kinds", "kinds_reversed", "typ_only", "every_temperature", "one_temperature"])
def test_only_the_locked_corners_install(kinds, temperatures, expected):
    print(f"asking whether --corner {kinds} --temp {temperatures} is the locked set")
    found = library.corners(ROOT, kinds, library.parse_temperatures(temperatures) if temperatures else None)
    assert library.locked_set(found, library.locked(ROOT)) is expected
