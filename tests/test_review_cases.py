"""Tests of the second review's case study"""

import importlib.util
import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("review_cases", ROOT / "studies" / "review_cases.py")
review = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(review)

EXPECTED = ["y_rise_light", "y_rise_heavy", "hand_charge"]

GOOD = """
Initial Transient Solution
No. of Data Rows : 4220

  Measurements for Transient Analysis

y_rise_light        =  9.205528e-11 targ=  2.317055e-09 trig=  2.225000e-09
y_rise_heavy        =  3.121923e-10 targ=  2.537192e-09 trig=  2.225000e-09
hand_charge         =  -1.200000e-14 from=  0.000000e+00 to=  2.200000e-09


Total analysis time (seconds) = 0.673788
"""

FAILED_STDERR = """
Error: measure  y_rise_heavy  trig(TARG) : out of interval
 .meas tran y_rise_heavy trig v(b) val=0.54 fall=1 targ v(y_yn_heavy) val=2 rise=1 failed!
"""


def close(value):
    # Compare by relative error alone; pytest's default absolute margin swamps ps and fF
    return pytest.approx(value, rel=1e-6, abs=0)


def parse(stdout, stderr="", expected=EXPECTED):
    return review.parse_measures(stdout, stderr, expected, "test")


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


# Parser

def test_parser_reads_every_measurement():
    print("parsing a complete measurement section")
    values = parse(GOOD)
    assert values == {"y_rise_light": 9.205528e-11, "y_rise_heavy": 3.121923e-10, "hand_charge": -1.2e-14}


def test_parser_fails_on_a_missing_measurement():
    print("parsing a section without y_rise_heavy")
    stdout = "\n".join(line for line in GOOD.splitlines() if not line.startswith("y_rise_heavy"))
    with pytest.raises(review.ReviewError, match="missing: y_rise_heavy"):
        parse(stdout)


def test_parser_fails_on_a_garbled_value():
    print("parsing a value that is not a number")
    with pytest.raises(review.ReviewError, match="not a number"):
        parse(GOOD.replace("9.205528e-11", "9.205528e-1x"))


def test_parser_fails_on_a_failed_measure():
    print("parsing ngspice's report of a failed .meas")
    stdout = "\n".join(line for line in GOOD.splitlines() if not line.startswith("y_rise_heavy"))
    with pytest.raises(review.ReviewError, match="measurement failed: y_rise_heavy"):
        parse(stdout, FAILED_STDERR)


def test_parser_fails_on_an_unparsed_line():
    print("parsing a section with a line it cannot read")
    with pytest.raises(review.ReviewError, match="unparsed line"):
        parse(GOOD.replace("hand_charge ", "warning: step too small\nhand_charge "))


def test_parser_fails_without_a_section():
    print("parsing output with no measurement section")
    with pytest.raises(review.ReviewError, match="no measurement section"):
        parse("Initial Transient Solution\n")
    with pytest.raises(review.ReviewError, match="no measurement section"):
        parse("")


def test_parser_fails_on_an_unexpected_or_repeated_measurement():
    print("parsing an unknown name and a repeated name")
    with pytest.raises(review.ReviewError, match="unexpected measurement"):
        parse(GOOD, expected=["y_rise_light", "hand_charge"])
    repeated = GOOD.replace("hand_charge ", "y_rise_light = 1e-11\nhand_charge ")
    with pytest.raises(review.ReviewError, match="appears twice"):
        parse(repeated)


def test_parser_fails_on_an_ngspice_error():
    print("parsing output with an ngspice error line")
    with pytest.raises(review.ReviewError, match="ngspice reported"):
        parse(GOOD, "Error: Could not find library file cornerMOSlv.lib\n")


def test_parser_holds_times_positive():
    print("parsing a delay at zero, just below and just above")
    for bad in ("0.000000e+00", "-1.000000e-15"):
        with pytest.raises(review.ReviewError, match="not a positive time"):
            parse(GOOD.replace("9.205528e-11", bad))
    assert parse(GOOD.replace("9.205528e-11", "1.000000e-15"))["y_rise_light"] == 1e-15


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
    row = review.case4_rows(review.CORNERS["slow"], values)[0]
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


# Hand check

def test_ramp_rc_delay_by_hand():
    print("RC delay formula against ln 2 and a worked point")
    assert review.ramp_rc_delay(100e-12, 0.0) == close(100e-12 * math.log(2))
    assert review.ramp_rc_delay(100e-12, 1e-15) == pytest.approx(100e-12 * math.log(2), rel=1e-4, abs=0)

    # tau 100 ps, ramp 50 ps: crossing at 100 ps * ln(4 (e^0.5 - 1)) = 95.35 ps
    assert review.ramp_rc_delay(100e-12, 50e-12) == pytest.approx(70.35e-12, abs=0.01e-12)
    with pytest.raises(review.ReviewError, match="before the ramp ends"):
        review.ramp_rc_delay(10e-12, 200e-12)


def test_hand_check_limit_in_both_directions():
    print("hand check just inside and just past its tolerance")
    delay = review.ramp_rc_delay(review.HAND_R * review.HAND_C, review.RAMP)
    charge = review.HAND_C * review.HAND_VDD
    inside, past = 0.99 * review.HAND_TOLERANCE, 1.01 * review.HAND_TOLERANCE
    for sign in (1, -1):
        review.hand_check({"hand_delay": delay * (1 + sign * inside), "hand_charge": -charge})
        review.hand_check({"hand_delay": delay, "hand_charge": -charge * (1 + sign * inside)})
        with pytest.raises(review.ReviewError, match="RC delay"):
            review.hand_check({"hand_delay": delay * (1 + sign * past), "hand_charge": -charge})
        with pytest.raises(review.ReviewError, match="RC charge"):
            review.hand_check({"hand_delay": delay, "hand_charge": -charge * (1 + sign * past)})


def test_hand_check_catches_a_sign_error():
    print("hand check with the source charge of the wrong sign")
    delay = review.ramp_rc_delay(review.HAND_R * review.HAND_C, review.RAMP)
    with pytest.raises(review.ReviewError, match="RC charge"):
        review.hand_check({"hand_delay": delay, "hand_charge": review.HAND_C * review.HAND_VDD})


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
    deck = review.case4_deck(review.CORNERS["typ"])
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
    deck = review.case4_deck(review.CORNERS["typ"])
    assert "trig v(b) val=0.6 fall=1" in measure(deck, "y_rise_light")
    assert "trig v(b) val=0.6 rise=1" in measure(deck, "yn_rise_light")
    assert "va a 0 1.2" in deck.text and "va_n a_n 0 0" in deck.text


def test_complementary_ramps_switch_together():
    print("B and B_N ramps share their break points")
    rising, falling = review.ramp(1.08, True), review.ramp(1.08, False)
    times = lambda text: re.findall(r"(\S+) \S+", text[4:-1])
    assert times(rising) == times(falling)
    assert rising.startswith("pwl(0 0 2e-10 0 2.5e-10 1.08")
    assert falling.startswith("pwl(0 1.08 2e-10 1.08 2.5e-10 0")


def test_decks_load_models_and_one_thread():
    print("deck header and control block")
    deck = review.case3_deck(review.CORNERS["slow"])
    lines = deck.text.splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".include sg13g2_stdcell.spice" in lines
    assert ".temp -40" in lines
    assert "set num_threads=1" in lines
    assert "x_drive_a_inv_real a_inv_real in_a_n vdd vss sg13g2_inv_1" in lines


def test_cell_subcircuit_calls_devices_as_instances():
    print("schematic converted for ngspice")
    text = review.cell_subcircuit()
    lines = text.splitlines()
    assert lines[0] == ".subckt ks_xor2_1 A A_N B B_N Y Y_N VDD VSS"
    assert lines[-1] == ".ends"
    devices = lines[1:-1]
    assert len(devices) == 6 and all(line.startswith("XM") for line in devices)
    assert "XMN0 Y B_N A VSS sg13_lv_nmos w=6e-07 l=1.3e-07 ng=1 m=1" in devices


def test_cell_subcircuit_fails_on_a_missing_schematic(tmp_path):
    print("schematic missing")
    with pytest.raises(review.ReviewError, match="missing"):
        review.cell_subcircuit(tmp_path / "absent.cdl")


# Kit and runs

def test_kit_paths_fail_on_a_wrong_kit(tmp_path):
    print("kit nokit and a kit without its model file")
    with pytest.raises(review.ReviewError, match="nokit is not installed"):
        review.kit_paths(tmp_path, kit="nokit")
    with pytest.raises(review.ReviewError, match="PDK_ROOT is not set"):
        review.kit_paths(None, kit="nokit")
    spiceinit = tmp_path / "nokit" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* empty\n")
    with pytest.raises(review.ReviewError, match="cornerMOSlv.lib: the kit's models file is missing"):
        review.kit_paths(tmp_path, kit="nokit")


def fake_run(tmp_path, script):
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("* empty\n")
    deck = review.Deck("fake", "* fake\n.end\n", EXPECTED)
    command = [sys.executable, "-c", script]
    return review.run_deck(deck, tmp_path / "run", spiceinit, tmp_path, command=command)


def test_run_fails_on_a_non_zero_exit(tmp_path):
    print("simulator exits with 3")
    with pytest.raises(review.ReviewError, match="exited with 3"):
        fake_run(tmp_path, f"import sys; print({GOOD!r}); sys.exit(3)")


def test_run_fails_on_an_unparsed_result(tmp_path):
    print("simulator exits 0 with a garbled section")
    with pytest.raises(review.ReviewError, match="not a number"):
        fake_run(tmp_path, f"print({GOOD.replace('3.121923e-10', 'nan?')!r})")


def test_run_reads_a_clean_result(tmp_path):
    print("simulator exits 0 with a clean section")
    values = fake_run(tmp_path, f"print({GOOD!r})")
    assert values["y_rise_heavy"] == close(3.121923e-10)
    assert (tmp_path / "run" / "fake" / ".spiceinit").is_file()


def test_main_fails_without_the_kit(tmp_path, monkeypatch, capsys):
    print("whole script with PDK_ROOT at an empty folder")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert review.main(["--run-dir", str(tmp_path / "run")]) == 1
    assert "FAIL" in capsys.readouterr().err


def test_main_fails_on_an_unknown_corner(tmp_path, capsys):
    print("whole script with corner nocorner")
    assert review.main(["--corners", "nocorner", "--run-dir", str(tmp_path)]) == 1
    assert "unknown corner nocorner" in capsys.readouterr().err


# Simulation

@pytest.mark.ngspice
def test_case4_deck_at_typical(tmp_path):
    print("running the case 4 deck at the typical corner")
    paths = review.kit_paths(os.environ.get("PDK_ROOT"))
    deck = review.case4_deck(review.CORNERS["typ"])
    values = review.run_deck(deck, tmp_path, paths["spiceinit"], paths["root"])
    print({name: f"{review.ps(value):.1f} ps" for name, value in values.items()})

    # The rising rail waits for its heavy partner; the falling rail does not
    for rail in review.RAILS:
        assert 5e-12 < values[f"{rail}_rise_light"] < 500e-12
        assert review.other_rail_ratio(values, rail) > 1.5
        assert values[f"{rail}_fall_heavy"] / values[f"{rail}_fall_light"] < 1.2
