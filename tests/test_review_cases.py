"""Tests of the second review's case study"""

import importlib.util
import re
from pathlib import Path

import pytest

from knit_slice.spice import corners
from knit_slice.spice.kit import kit_files
from knit_slice.spice.run import run_deck

ROOT = Path(__file__).resolve().parent.parent

STUDIED = {
    "typ": ("typ_1p20V_27C", "mos_tt", 1.2, 27.0),
    "slow": ("slow_1p08V_m40C", "mos_ss", 1.08, -40.0),
}


def load_study():
    spec = importlib.util.spec_from_file_location("review_cases", ROOT / "studies" / "review_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


review = load_study()


def close(value):
    # Compare by relative error alone, since pytest's default absolute margin swamps ps and fF
    return pytest.approx(value, rel=1e-6, abs=0)


def corner(key):
    return review.studied_corners()[key]


def case4_values(y_light, y_heavy, yn_light, yn_heavy):
    values = {}
    for rail, light, heavy in (("y", y_light, y_heavy), ("yn", yn_light, yn_heavy)):
        values[f"{rail}_rise_light"] = light
        values[f"{rail}_rise_heavy"] = heavy
        values[f"{rail}_fall_light"] = 1.0
        values[f"{rail}_fall_heavy"] = 50.0
        values[f"{rail}_full_light"] = 2.0
        values[f"{rail}_full_heavy"] = 70.0
    return values


# Figures

def test_other_rail_ratio_takes_the_rising_edge_of_each_rail():
    print("case 4 ratio with distinct rise, fall and 90% values")
    values = case4_values(y_light=10.0, y_heavy=30.0, yn_light=20.0, yn_heavy=80.0)
    assert review.other_rail_ratio(values, "y") == close(3.0)
    assert review.other_rail_ratio(values, "yn") == close(4.0)


def test_worst_other_rail_ratio_in_both_orders():
    print("worst case 4 ratio with Y worse, then Y_N worse")
    assert review.worst_other_rail_ratio(case4_values(10.0, 50.0, 10.0, 20.0)) == ("Y", close(5.0))
    assert review.worst_other_rail_ratio(case4_values(10.0, 20.0, 10.0, 50.0)) == ("Y_N", close(5.0))


def test_case4_rows_report_picoseconds_and_ratio():
    print("case 4 table row in picoseconds")
    values = case4_values(92.1e-12, 312.2e-12, 92.1e-12, 312.6e-12)
    row = review.case4_rows(corner("slow"), values)[0]
    assert row[:3] == ("slow_1p08V_m40C", "Y", "rise 50%")
    assert row[3] == close(92.1)
    assert row[4] == close(312.2)
    assert row[5] == close(312.2 / 92.1)


def test_liberty_estimate_adds_reference_drive_and_ramp_delay():
    print("case 3 estimate from the reference-load driver delay")
    values = {
        "inv_reference_drive_rise": 30e-12,
        "inv_real_drive_rise": 45e-12,
        "ideal_reference_rise": 60e-12,
        "ideal_real_rise": 300e-12,
    }
    assert review.liberty_estimate(values, "rise", "real") == close(330e-12)
    assert review.liberty_estimate(values, "rise", "reference") == close(90e-12)


def test_input_capacitance_from_source_charge():
    print("pin A capacitance from the charge the source delivers")
    values = {"ideal_real_charge": -18e-15 * 1.2}
    assert review.input_capacitance(values, "real", 1.2) == close(18e-15)


# Decks

def measure(deck, name):
    for line in deck.text.splitlines():
        if line.startswith(f".meas tran {name} "):
            return line
    raise AssertionError(f"no measure {name}")


def capacitance(deck, node):
    for line in deck.text.splitlines():
        words = line.split()
        if words and words[0].startswith("c_") and words[1] == node:
            return float(words[3])
    raise AssertionError(f"no load on {node}")


def test_case4_deck_loads_the_other_rail():
    print("case 4 deck: each heavy measure sits on a copy whose other rail is heavy")
    deck = review.case4_deck(corner("typ"))
    for rail, other in (("y", "yn"), ("yn", "y")):
        for load, own, partner in (("light", review.LIGHT, review.LIGHT), ("heavy", review.LIGHT, review.HEAVY)):
            line = measure(deck, f"{rail}_rise_{load}")
            node = re.search(r"targ v\((\w+)\)", line).group(1)
            copy = node[len(rail) + 1:]
            assert capacitance(deck, node) == close(own)
            assert capacitance(deck, f"{other}_{copy}") == close(partner)
            assert re.search(r"targ v\(\w+\) val=0\.6 rise=1$", line)


def test_case4_deck_triggers_on_the_edge_that_raises_each_rail():
    print("case 4 deck: Y rises when B falls, Y_N when B rises, with A high")
    deck = review.case4_deck(corner("typ"))
    assert "trig v(b) val=0.6 fall=1" in measure(deck, "y_rise_light")
    assert "trig v(b) val=0.6 rise=1" in measure(deck, "yn_rise_light")
    assert "va a 0 1.2" in deck.text and "va_n a_n 0 0" in deck.text


def test_stimulus_ramps_at_the_study_edges():
    print("B and B_N stimuli ramp together at the study's two edges")
    rising, falling = review.stimulus(1.08, True), review.stimulus(1.08, False)
    assert rising == "pwl(0 0 2e-10 0 2.5e-10 1.08 2.2e-09 1.08 2.25e-09 0)"
    assert falling == "pwl(0 1.08 2e-10 1.08 2.5e-10 0 2.2e-09 0 2.25e-09 1.08)"


def test_decks_load_models_and_one_thread():
    print("deck header and control block")
    deck = review.case3_deck(corner("slow"))
    lines = deck.text.splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".include sg13g2_stdcell.spice" in lines
    assert ".temp -40" in lines
    assert "set num_threads=1" in lines
    assert "x_drive_a_inv_real a_inv_real in_a_n vdd vss sg13g2_inv_1" in lines


# Corners and the whole script

def test_studied_corners_come_from_the_locked_limits():
    print("typ and slow as the locked limits define them")
    for key, (name, models, vdd, temperature) in STUDIED.items():
        found = corner(key)
        assert (found.key, found.name, found.models) == (key, name, models)
        assert found.vdd == close(vdd) and found.temperature == close(temperature)


def test_import_reads_no_limits(tmp_path, monkeypatch, capsys):
    print("importing the study with the limits path at a missing file")
    path = tmp_path / "absent.limits.toml"
    monkeypatch.setattr(corners, "LIMITS", path)
    study = load_study()

    # Show that the path is read when the script runs
    assert study.main(["--corners", "typ", "--run-dir", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().err == f"review_cases: FAIL: {path}: the locked limits file is missing\n"


def test_main_fails_without_the_kit(tmp_path, monkeypatch, capsys):
    print("whole script with PDK_ROOT at an empty folder")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert review.main(["--run-dir", str(tmp_path / "run")]) == 1
    kit = tmp_path / "ihp-sg13g2"
    assert capsys.readouterr().err == (
        f"review_cases: FAIL: {kit}: the kit is not installed; set PDK_ROOT to the folder that holds ihp-sg13g2\n"
    )
    assert not (tmp_path / "run").exists()


def test_main_fails_on_an_unknown_corner(tmp_path, capsys):
    print("whole script with corner nocorner")
    assert review.main(["--corners", "nocorner", "--run-dir", str(tmp_path)]) == 1
    assert capsys.readouterr().err == "review_cases: FAIL: unknown corner nocorner; choose from typ, slow\n"


# Simulation

@pytest.mark.ngspice
def test_case4_deck_at_typical(tmp_path):
    print("running the case 4 deck at the typical corner")
    deck = review.case4_deck(corner("typ"))
    values = run_deck(deck, tmp_path, kit_files())
    print({name: f"{review.ps(value):.1f} ps" for name, value in values.items()})

    # Expect the rising rail to wait for its heavy partner and the falling rail not to
    for rail in review.RAILS:
        assert 5e-12 < values[f"{rail}_rise_light"] < 500e-12
        assert review.other_rail_ratio(values, rail) > 1.5
        assert values[f"{rail}_fall_heavy"] / values[f"{rail}_fall_light"] < 1.2
