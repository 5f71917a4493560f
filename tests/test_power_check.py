"""Tests of the power check of one ks_xor2_1"""

import importlib.util
import re
from pathlib import Path

import pytest

from knit_slice.spice.deck import cell_subcircuit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "power_check"

# OpenSTA's output for the study's netlist and VCD, saved from a run of studies/power_check.py
REPORT = CASES / "sta_report.txt"


def load_study():
    spec = importlib.util.spec_from_file_location("power_check", ROOT / "studies" / "power_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()


def close(value, rel=1e-9):
    # Compare by relative error alone, since pytest's default absolute margin swamps uW and fJ
    return pytest.approx(value, rel=rel, abs=0)


# Stimulus

def test_sequence_meets_each_edge_against_both_states_of_the_other_pair():
    print("listing each pair's edges against the other pair's state")
    found = study.coverage(study.events())
    assert found == {(pair, edge, other) for pair in ("A", "B") for edge in ("rise", "fall") for other in (0, 1)}
    assert len(study.events()) == 8


def test_sequence_that_does_not_return_to_its_start_fails():
    print("a sequence that leaves A at 1")
    with pytest.raises(study.PowerCheckError, match="does not end in the state"):
        study.events(("A", "B", "B"))


def test_expected_activity_of_each_pin():
    print("transitions per second and duty of each pin over the 16 ns window")
    activity = study.expected_activity()
    for pin in ("A", "A_N", "B", "B_N"):
        assert activity[pin]["density"] == close(4 / 16e-9)
        assert activity[pin]["duty"] == close(0.5)
    for pin in ("Y", "Y_N"):
        assert activity[pin]["density"] == close(8 / 16e-9)
        assert activity[pin]["duty"] == close(0.5)


# Gate-level run

def good_simulation():
    lines = ["VCD info: dumpfile power_check.vcd opened for output."]
    for segment in study.segments():
        values = study.rail_values(segment.state)
        lines.append(f"state {segment.index} " + " ".join(str(values[pin]) for pin in study.PORTS))
    lines.append("power_check_tb.v:24: $finish called at 16000 (1ps)")
    return "\n".join(lines)


def test_gate_level_states_match_the_logic():
    print("reading the strobed states of a good run")
    assert study.parse_simulation(good_simulation()) == 9


@pytest.mark.parametrize("change, message", [
    (("state 3 0 1 1 0 1 0", "state 3 0 1 1 0 x x"), "after event 3 the pins are"),
    (("state 3 0 1 1 0 1 0", "state 3 0 1 1 0 0 1"), "after event 3 the pins are"),
    (("state 8 0 1 0 1 0 1\n", ""), "not 0 to 8"),
    (("16000 (1ps)", "15000 (1ps)"), "finished at 15000 ps"),
    (("VCD info", "VCD warning"), "unparsed line"),
], ids=["x_outputs", "swapped_outputs", "missing_state", "early_finish", "stray_line"])
def test_gate_level_run_fails(change, message):
    print(f"reading a gate-level run with {change[0]!r} replaced by {change[1]!r}")
    text = good_simulation()
    assert change[0] in text
    with pytest.raises(study.PowerCheckError, match=message):
        study.parse_simulation(text.replace(change[0], change[1]))


# OpenSTA report

def test_report_reads_the_instance_row_and_every_activity():
    print("reading the saved OpenSTA report")
    report = study.parse_report(REPORT.read_text())
    assert report["power"]["internal"] == close(8.636746e-07)
    assert report["power"]["switching"] == close(2.16e-06)
    assert report["power"]["leakage"] == close(8.087669e-11)
    assert report["power"]["total"] == close(3.023756e-06)
    assert report["annotated"] == 12
    assert study.check_activity(report) == 12


def test_report_without_the_instance_row_fails():
    print("reading the report with the row of u_xor removed")
    text = "\n".join(line for line in REPORT.read_text().splitlines() if not line.endswith(" u_xor"))
    with pytest.raises(study.PowerCheckError, match="no row for u_xor"):
        study.parse_report(text)


@pytest.mark.parametrize("old, new, message", [
    ("8.636746e-07 2.16", "8.63x746e-07 2.16", "not a number"),
    ("8.636746e-07 2.16", "8.636746e-07", "unparsed line in the instance power table"),
    ("Power (Watts)", "Power (mW)", "units in watts"),
    ("unannotated     0", "unannotated zero", "unparsed line"),
    ("Annotated 12 pin activities.", "Annotated pins.", "unparsed line"),
    ("3.023756e-06 u_xor", "4.023756e-06 u_xor", "not the sum of its parts"),
    ("u_xor\n", "u_xor2\n", "a row for u_xor2"),
], ids=["garbled_number", "short_row", "unit", "garbled_count", "no_count", "total_not_sum", "other_instance"])
def test_report_with_a_garbled_line_fails(old, new, message):
    print(f"reading the report with {old!r} replaced by {new!r}")
    text = REPORT.read_text()
    assert old in text
    with pytest.raises(study.PowerCheckError, match=re.escape(message)):
        study.parse_report(text.replace(old, new))


def test_report_with_a_warning_fails():
    print("reading the report with an OpenSTA warning in it")
    text = REPORT.read_text().replace("vcd            12", "Warning: 1451 problem parsing bus y.\nvcd            12")
    with pytest.raises(study.PowerCheckError, match="Warning: 1451"):
        study.parse_report(text)


@pytest.mark.parametrize("old, new, message", [
    ("u_xor/Y 5.00000e+08 0.500 vcd", "u_xor/Y 5.00000e+08 0.500 propagated", "comes from propagated"),
    ("activity u_xor/Y_N 5.00000e+08", "activity u_xor/Y_N 2.50000e+08", "u_xor/Y_N has 2.5e+08 transitions"),
    ("activity u_xor/B 2.50000e+08 0.500", "activity u_xor/B 2.50000e+08 0.250", "at duty 0.250"),
    ("Annotated 12 pin", "Annotated 10 pin", "annotated 10 pins"),
    ("unannotated     0", "unannotated     2", "with 2 left unannotated"),
    ("activity u_xor/A_N 2.50000e+08 0.500 vcd\n", "", "activity reported for"),
], ids=["output_propagated", "output_density", "input_duty", "annotated_count", "unannotated", "missing_pin"])
def test_activity_that_is_not_the_sequence_fails(old, new, message):
    print(f"checking the activity with {old!r} replaced by {new!r}")
    text = REPORT.read_text()
    assert old in text
    report = study.parse_report(text.replace(old, new))
    with pytest.raises(study.PowerCheckError, match=re.escape(message)):
        study.check_activity(report)


# Band

@pytest.mark.parametrize("ratio, passes", [
    (0.7501, True), (0.7499, False), (1.3299, True), (1.3301, False), (1.0, True), (2.0, False), (0.5, False),
])
def test_band_edges(ratio, passes):
    print(f"comparing at a ratio of {ratio}")
    assert study.in_band(ratio) is passes
    if passes:
        assert study.compare(ratio, 1.0) == close(ratio)
    else:
        with pytest.raises(study.PowerCheckError, match="outside 0.75 to 1.33"):
            study.compare(ratio, 1.0)


def test_band_refuses_a_power_that_is_not_positive():
    print("comparing against a negative and a zero ngspice figure")
    for spice in (-0.5, 0.0):
        with pytest.raises(study.PowerCheckError, match="no ratio can be taken"):
            study.compare(0.8, spice)


# ngspice measure

VDD = 1.2
LOAD = 0.003


def stand_in_values(charge=-40e-15, static=-2e-20):
    """Every measurement of the bench, each output settled at its rail."""
    values = {"supply_charge": charge}
    for segment in study.segments():
        values[f"held{segment.index}_static_charge"] = static
        for pin in study.OUTPUTS:
            values[f"held{segment.index}_{study.PORTS[pin]}_level"] = VDD
    return values


def test_internal_energy_by_the_liberty_definition():
    print("internal energy of a stand-in run by hand")
    found = study.spice_power(stand_in_values(), VDD, LOAD)
    supply = 40e-15 * VDD
    static = 2e-20 / (study.QUIET * 1e-9) * VDD * 16e-9
    loads = 8 * LOAD * 1e-12 * VDD ** 2
    assert found["rising_loads"] == 8
    assert found["internal_fj"] == close((supply - static - loads) / 1e-15)
    assert found["internal_uw"] == close((supply - static - loads) / 16e-9 / 1e-6)


def test_unsettled_output_fails():
    print("a stand-in run whose Y_N stops 0.4 V short of its rail after event 5")
    values = stand_in_values()
    values["held5_y_n_level"] = VDD - 0.4
    with pytest.raises(study.PowerCheckError, match="Y_N is 0.4 V from its rail at the end of held state 5"):
        study.spice_power(values, VDD, LOAD)


def test_missing_measurement_fails():
    print("a stand-in run without its supply charge")
    values = stand_in_values()
    del values["supply_charge"]
    with pytest.raises(study.PowerCheckError, match="supply_charge is missing"):
        study.spice_power(values, VDD, LOAD)


@pytest.mark.ngspice
def test_cell_without_its_regen_pair_fails_the_ngspice_measure(tmp_path):
    print("running the schematic of ks_xor2_1 with its two pMOS removed, so no output is restored")
    # Deliberate test fault: a copy of the cell without its cross-coupled pMOS pair
    text = cell_subcircuit(ROOT / "cells" / "ks_xor2_1" / "ks_xor2_1.cdl")
    kept = [line for line in text.splitlines() if "sg13_lv_pmos" not in line]
    assert len(kept) == len(text.splitlines()) - 2
    netlist = tmp_path / "ks_xor2_1.spice"
    netlist.write_text("\n".join(kept) + "\n")

    corner = study.locked_corners({"typ": study.CORNER})["typ"]
    settings = study.settings_file.read()
    cell = study.read_netlist(netlist, study.CELL)
    deck = study.bench_deck(corner, cell, settings, settings.reference_slew, settings.reference_load)
    values = study.simulate(deck, tmp_path / "ngspice", study.kit_files())
    with pytest.raises(study.PowerCheckError, match="Y_N is [0-9.]+ V from its rail at the end of held state 0"):
        study.spice_power(values, corner.vdd, settings.reference_load)


# Inputs

@pytest.mark.parametrize("which", ["liberty", "netlist", "extracted"])
def test_missing_input_fails_naming_it(tmp_path, which, capsys):
    print(f"running the study with the {which} missing")
    missing = tmp_path / f"nokit_{which}"
    arguments = {"liberty": study.LIBERTY, "netlist": study.NETLIST, "extracted": study.EXTRACTED}
    arguments[which] = missing
    with pytest.raises(study.PowerCheckError, match=re.escape(str(missing))):
        study.check(**arguments, run_dir=tmp_path / "run")

    # Check the command line too, which must leave no JSON
    out = tmp_path / "power_check.json"
    out.write_text("{}")
    status = study.main([f"--{which}", str(missing), "--out", str(out), "--run-dir", str(tmp_path / "run")])
    assert status == 1
    assert f"power_check: FAIL: {missing}" in capsys.readouterr().err
    assert not out.exists()


def test_liberty_of_another_corner_fails(tmp_path):
    print("running the study on the slow Liberty at -40 C")
    slow = ROOT / "lib" / "knit_slice_slow_1p08V_m40C.lib"
    with pytest.raises(study.PowerCheckError, match="not knit_slice_typ_1p20V_27C"):
        study.check(liberty=slow, run_dir=tmp_path / "run")


# Whole check

POWER_VALUES = re.compile(r"((?:rise|fall)_power \(\w+\) \{\s*values \()(.*?)(\);)", re.DOTALL)
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def scaled_liberty(path, factor, target):
    """A copy of a Liberty with every internal energy table scaled."""
    def scale(match):
        values = NUMBER.sub(lambda number: f"{float(number.group(0)) * factor:.6g}", match.group(2))
        return match.group(1) + values + match.group(3)

    text, count = POWER_VALUES.subn(scale, Path(path).read_text())
    assert count > 0
    target.write_text(text)
    return target


@pytest.mark.ngspice
def test_opensta_agrees_with_ngspice_on_the_committed_liberty(tmp_path):
    print("running the whole check on the committed typical Liberty")
    result = study.check(run_dir=tmp_path / "run")
    print(f"OpenSTA {result['opensta']['internal_uw']:.4f} uW, ngspice {result['ngspice']['internal_uw']:.4f} uW, "
          f"ratio {result['ratio']:.3f}")
    assert study.in_band(result["ratio"])
    assert result["opensta"]["annotated_pins"] == 12
    assert not list((tmp_path / "run").iterdir())


@pytest.mark.ngspice
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_scaled_energy_fails_the_check(tmp_path, factor):
    print(f"running the whole check on the committed typical Liberty with its energy tables scaled by {factor:g}")
    # Deliberate test fault: a copy of the Liberty whose internal energy is off by a factor of 2
    liberty = scaled_liberty(study.LIBERTY, factor, tmp_path / study.LIBERTY.name)
    with pytest.raises(study.PowerCheckError, match="outside 0.75 to 1.33"):
        study.check(liberty=liberty, run_dir=tmp_path / "run")
