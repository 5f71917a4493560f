"""Tests of the Liberty table lookup"""

from pathlib import Path

import pytest

from knit_slice.characterise import lookup
from knit_slice.characterise.datasheet import DatasheetError, read_library

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "tests" / "cases" / "cell_compare" / "liberty"
KIT = LIBERTY / "kit_typ.lib"
CORNER = "typ_1p20V_25C"


def close(value, rel=1e-9):
    # Compare by relative error alone, since pytest's default absolute margin swamps ns and pF
    return pytest.approx(value, rel=rel, abs=0)


def kit(path=KIT):
    return lookup.read_kit_library(path, CORNER)


def edited(tmp_path, old, new, count=1):
    """The stand-in kit Liberty with one piece of text replaced."""
    text = KIT.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(old, new))
    return kit(path)


def value(library, table="cell_rise", slew=0.06, load=0.0125, when="B"):
    return lookup.table_value(library, "sg13g2_xor2_1", "X", "A", when, table, slew, load)


# Libraries

def test_both_libraries_are_read_with_their_names_and_temperatures():
    print("reading the stand-in kit and project Liberty files")
    library = kit()
    assert library.group.args[0] == "sg13g2_stdcell_typ_1p20V_25C"
    assert library.temperature == 25 and library.voltage == 1.2
    ours = read_library(LIBERTY / "ours_typ.lib", "typ_1p20V_27C")
    assert ours.group.args[0] == "knit_slice_typ_1p20V_27C"


@pytest.mark.parametrize("case, message", [
    ("nothere.lib", "missing"),
    ("kit_garbled.lib", "cannot read"),
    ("kit_other_library.lib", "holds library nokit_stdcell_typ_1p20V_25C, not sg13g2_stdcell_typ_1p20V_25C"),
])
def test_a_missing_or_garbled_kit_liberty_fails(case, message):
    print(f"reading the kit Liberty case {case}")
    with pytest.raises(DatasheetError, match=message):
        kit(LIBERTY / case)


def test_a_missing_project_liberty_fails():
    print("reading a project Liberty that is not there")
    with pytest.raises(DatasheetError, match="missing"):
        read_library(LIBERTY / "nothere.lib", "typ_1p20V_27C")


def test_a_kit_liberty_in_other_units_fails(tmp_path):
    print("reading the stand-in kit Liberty with time in ps")
    with pytest.raises(DatasheetError, match="gives time_unit 1ps, not 1ns"):
        edited(tmp_path, 'time_unit : "1ns"', 'time_unit : "1ps"')


# Table values

@pytest.mark.parametrize("slew, load, expected", [
    (0.02, 0.005, 0.2), (0.02, 0.02, 0.4), (0.1, 0.005, 0.6), (0.1, 0.02, 0.8), (0.06, 0.0125, 0.5),
    (0.04, 0.005, 0.3),
])
def test_table_value_interpolates_by_hand(slew, load, expected):
    print(f"cell_rise of A to X when B at {slew} ns and {load} pF, which is {expected} ns by hand")
    assert value(kit(), slew=slew, load=load) == close(expected)


@pytest.mark.parametrize("slew, load", [
    (0.1 * (1 + 1e-6), 0.0125), (0.02 * (1 - 1e-6), 0.0125), (0.06, 0.02 * (1 + 1e-6)), (0.06, 0.005 * (1 - 1e-6)),
])
def test_a_point_just_past_the_table_fails(slew, load):
    print(f"cell_rise at {slew:.9g} ns and {load:.9g} pF, just past an edge of the table")
    with pytest.raises(DatasheetError, match="the point lies outside the table"):
        value(kit(), slew=slew, load=load)


def test_the_when_condition_picks_the_group():
    print("cell_rise of A to X when B and without a condition, which differ")
    assert value(kit(), when="B") == close(0.5)
    assert value(kit(), when=None) == close(9.9)


def test_a_missing_timing_group_fails():
    print("the A to X arc when A, which the stand-in does not describe")
    with pytest.raises(DatasheetError, match="0 timing groups related to A when A, not one"):
        value(kit(), when="A")


def test_two_matching_timing_groups_fail(tmp_path):
    print("a Liberty whose two A to X groups both lack a condition")
    library = edited(tmp_path, '        when : "B";\n', "")
    with pytest.raises(DatasheetError, match="2 timing groups related to A without a condition, not one"):
        value(library, when=None)


def test_a_missing_table_or_other_index_fails(tmp_path):
    print("an arc without its rise_transition table, and one indexed by the other rail's load")
    library = edited(tmp_path, "rise_transition (TIMING_2x2)", "rise_power (TIMING_2x2)", 2)
    with pytest.raises(DatasheetError, match="has 0 rise_transition tables, not one"):
        value(library, table="rise_transition")
    library = edited(tmp_path, "variable_2 : total_output_net_capacitance",
                     "variable_2 : related_out_total_output_net_capacitance")
    with pytest.raises(DatasheetError, match="not by slew and load"):
        value(library)


def test_a_table_value_that_is_not_positive_fails(tmp_path):
    print("a cell_rise table whose middle is -0.05 ns")
    library = edited(tmp_path, 'values ("0.2, 0.4", "0.6, 0.8")', 'values ("-0.2, -0.2", "0.1, 0.1")')
    with pytest.raises(DatasheetError, match="cell_rise is not positive"):
        value(library)


# Pins and thresholds

def test_pin_capacitance_is_read():
    print("the capacitance of sg13g2_inv_1 A in the stand-in")
    assert lookup.pin_capacitance(kit(), "sg13g2_inv_1", "A") == close(0.003125)


def test_a_missing_or_zero_pin_capacitance_fails(tmp_path):
    print("a pin that is not there, a cell that is not there and a capacitance of 0 pF")
    with pytest.raises(DatasheetError, match="cell sg13g2_inv_1 has 0 pins Z, not one"):
        lookup.pin_capacitance(kit(), "sg13g2_inv_1", "Z")
    with pytest.raises(DatasheetError, match="cell nocell is described 0 times, not once"):
        lookup.pin_capacitance(kit(), "nocell", "A")
    library = edited(tmp_path, "capacitance : 0.003125", "capacitance : 0")
    with pytest.raises(DatasheetError, match="the capacitance of sg13g2_inv_1 A is not positive"):
        lookup.pin_capacitance(library, "sg13g2_inv_1", "A")


def test_thresholds_of_the_stand_in():
    print("the rise thresholds of the stand-in, 20% and 80% with a derate of 1")
    assert lookup.thresholds(kit(), "rise") == (20, 80, 1)


def test_slew_is_converted_to_the_liberty_thresholds():
    print("a 60 ps 20-80% slew against 10-90% thresholds with a derate of 0.5")
    library = kit(LIBERTY / "kit_thresholds_10_90.lib")
    assert lookup.liberty_slew(library, 0.06, "rise") == close(0.06 * 80 / 60 / 0.5)
    assert lookup.liberty_slew(kit(), 0.06, "fall") == close(0.06)


def test_a_liberty_timed_off_50_percent_fails():
    print("a Liberty whose delays start at 40% of the input")
    library = kit(LIBERTY / "kit_input_at_40.lib")
    with pytest.raises(DatasheetError, match="40%"):
        lookup.liberty_slew(library, 0.06, "rise")


@pytest.mark.parametrize("old, new, message", [
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 80", "thresholds 80% to 80%"),
    ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 100.5", "thresholds 20% to 100.5%"),
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : -0.5", "thresholds -0.5% to 80%"),
    ("slew_upper_threshold_pct_rise : 80;\n", "", "has no slew_upper_threshold_pct_rise"),
    ("output_threshold_pct_rise : 50", "output_threshold_pct_rise : 50.5", "times at 50.5% on output rise"),
])
def test_thresholds_just_past_each_limit_fail(tmp_path, old, new, message):
    print(f"the rise thresholds with {new.strip() or 'no ' + old.split()[0]}, and the fall thresholds untouched")
    library = edited(tmp_path, old, new)
    with pytest.raises(DatasheetError, match=message):
        lookup.thresholds(library, "rise")
    assert lookup.thresholds(library, "fall") == (20, 80, 1)


def test_thresholds_take_any_positive_derate(tmp_path):
    print("the rise thresholds with a derate of 1e-6, then of 0")
    assert lookup.thresholds(edited(tmp_path, "derate_from_library : 1", "derate_from_library : 1e-6"),
                             "rise") == (20, 80, 1e-6)
    with pytest.raises(DatasheetError, match="derate 0"):
        lookup.thresholds(edited(tmp_path, "derate_from_library : 1", "derate_from_library : 0"), "rise")
