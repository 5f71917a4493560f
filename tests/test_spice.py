"""Tests of the SPICE stage"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from knit_slice.layout import kit as layout_kit
from knit_slice.spice import corners, run
from knit_slice.spice.corners import Corner, locked_corners
from knit_slice.spice.deck import (
    Deck, average_current_measure, cell_subcircuit, charge_measure, charge_measures, crossing, deck, delay_measure,
    level_measure, ramp, slew_measure, supplies, supply_lines, value_measure,
)
from knit_slice.spice.errors import SpiceError
from knit_slice.spice.hand import LowPass, hand_check, hand_deck, ramp_rc_delay
from knit_slice.spice.kit import kit_files
from knit_slice.spice.measures import parse_measures

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "tests" / "cases" / "cdl"
CELL = ROOT / "cells" / "ks_xor2_1" / "ks_xor2_1.cdl"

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

LIMITS = """
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_27C"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_1p08V_m40C"
process = "ss"
vdd = 1.08
temp = -40
"""

STUDIED = {"typ": "typ_1p20V_27C", "slow": "slow_1p08V_m40C"}
TYPICAL = Corner("typ", "typ_1p20V_27C", "mos_tt", 1.2, 27.0)
SLOW = Corner("slow", "slow_1p08V_m40C", "mos_ss", 1.08, -40.0)

CIRCUIT = LowPass(
    resistance=10e3, capacitance=10e-15, vdd=1.2, ramp_time=50e-12,
    edge=0.2e-9, stop=2.2e-9, step=1e-12, tolerance=0.01,
)


def close(value):
    # Compare by relative error alone, since pytest's default absolute margin swamps ps and fF
    return pytest.approx(value, rel=1e-6, abs=0)


def parse(stdout, stderr="", expected=EXPECTED):
    return parse_measures(stdout, stderr, expected, "test")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def fake_kit(folder):
    write(folder / "libs.tech" / "ngspice" / ".spiceinit", "* empty\n")
    write(folder / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib", "* empty\n")
    write(folder / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice", "* empty\n")
    return kit_files(folder)


# Stage order

def test_spice_imports_without_the_kit(tmp_path):
    print("importing every spice module with PDK_ROOT at an empty folder and HOME empty")
    script = (
        "import knit_slice.spice.corners, knit_slice.spice.deck, knit_slice.spice.hand,"
        " knit_slice.spice.kit, knit_slice.spice.measures, knit_slice.spice.run,"
        " knit_slice.spice.subcircuit, knit_slice.spice.gate_netlist"
    )
    environment = {"PDK_ROOT": str(tmp_path), "HOME": str(tmp_path), "PATH": "/usr/bin:/bin"}
    process = subprocess.run(
        [sys.executable, "-c", script], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60
    )
    assert process.returncode == 0, process.stderr


# Parser

def test_parser_reads_every_measurement():
    print("parsing a complete measurement section")
    values = parse(GOOD)
    assert values == {"y_rise_light": 9.205528e-11, "y_rise_heavy": 3.121923e-10, "hand_charge": -1.2e-14}


def test_parser_fails_on_a_missing_measurement():
    print("parsing a section without y_rise_heavy")
    stdout = "\n".join(line for line in GOOD.splitlines() if not line.startswith("y_rise_heavy"))
    with pytest.raises(SpiceError, match="^test: measurement missing: y_rise_heavy$"):
        parse(stdout)


def test_parser_fails_on_a_garbled_value():
    print("parsing a value that is not a number")
    with pytest.raises(SpiceError, match=r"^test: measurement y_rise_light is not a number: '9\.205528e-1x'$"):
        parse(GOOD.replace("9.205528e-11", "9.205528e-1x"))


def test_parser_fails_on_a_value_that_is_not_finite():
    print("parsing a value of inf")
    with pytest.raises(SpiceError, match="^test: measurement y_rise_light is not finite: 'inf'$"):
        parse(GOOD.replace("9.205528e-11", "inf"))


def test_parser_fails_on_a_failed_measure():
    print("parsing ngspice's report of a failed .meas")
    stdout = "\n".join(line for line in GOOD.splitlines() if not line.startswith("y_rise_heavy"))
    with pytest.raises(SpiceError, match="^test: measurement failed: y_rise_heavy$"):
        parse(stdout, FAILED_STDERR)


def test_parser_fails_on_an_unparsed_line():
    print("parsing a section with a line it cannot read")
    with pytest.raises(SpiceError, match="^test: unparsed line in the measurement section: 'warning: step too small'$"):
        parse(GOOD.replace("hand_charge ", "warning: step too small\nhand_charge "))


def test_parser_fails_without_a_section():
    print("parsing output with no measurement section")
    with pytest.raises(SpiceError, match="^test: no measurement section in the ngspice output$"):
        parse("Initial Transient Solution\n")
    with pytest.raises(SpiceError, match="^test: no measurement section in the ngspice output$"):
        parse("")


def test_parser_fails_on_an_unexpected_or_repeated_measurement():
    print("parsing an unknown name and a repeated name")
    with pytest.raises(SpiceError, match="^test: unexpected measurement y_rise_heavy$"):
        parse(GOOD, expected=["y_rise_light", "hand_charge"])
    repeated = GOOD.replace("hand_charge ", "y_rise_light = 1e-11\nhand_charge ")
    with pytest.raises(SpiceError, match="^test: measurement y_rise_light appears twice$"):
        parse(repeated)


def test_parser_fails_on_an_ngspice_error():
    print("parsing output with an ngspice error line")
    with pytest.raises(SpiceError, match="^test: ngspice reported: Error: Could not find library file cornerMOSlv.lib$"):
        parse(GOOD, "Error: Could not find library file cornerMOSlv.lib\n")


def test_parser_holds_times_positive():
    print("parsing a delay at zero, just below and just above")
    for bad in ("0.000000e+00", "-1.000000e-15"):
        with pytest.raises(SpiceError, match="y_rise_light is not a positive time"):
            parse(GOOD.replace("9.205528e-11", bad))
    assert parse(GOOD.replace("9.205528e-11", "1.000000e-15"))["y_rise_light"] == 1e-15



def test_parser_takes_any_sign_for_named_measurements():
    print("parsing a level at zero and below, named as any sign, and the same level as a time")
    for level in ("0.000000e+00", "-1.000000e-03"):
        stdout = GOOD.replace("9.205528e-11", level)
        values = parse_measures(stdout, "", ["y_rise_light", "y_rise_heavy", "hand_charge"], "test",
                                any_sign={"y_rise_light"})
        assert values["y_rise_light"] == float(level)
        with pytest.raises(SpiceError, match="y_rise_light is not a positive time"):
            parse_measures(stdout, "", ["y_rise_light", "y_rise_heavy", "hand_charge"], "test",
                           any_sign={"y_rise_heavy"})


def test_parser_takes_levels_of_any_sign_and_still_fails_on_a_missing_or_unparsed_value():
    print("reading output levels named as any sign, then a section with a missing and a garbled value")
    section = "  Measurements for Transient Analysis\n\n{}\n\nTotal analysis time (seconds) = 1\n"
    expected = ["supply_charge", "out_0_0"]
    good = section.format("supply_charge = -2.5e-11 from= 5e-10 to= 4e-08\nout_0_0 = -1.2e-03")
    assert parse_measures(good, "", expected, "case", set(expected)) == {"supply_charge": -2.5e-11,
                                                                        "out_0_0": -1.2e-03}
    with pytest.raises(SpiceError, match="measurement missing: out_0_0"):
        parse_measures(section.format("supply_charge = -2.5e-11"), "", expected, "case", set(expected))
    with pytest.raises(SpiceError, match="unparsed line"):
        parse_measures(section.format("supply_charge is -2.5e-11"), "", ["supply_charge"], "case", {"supply_charge"})
    with pytest.raises(SpiceError, match="ngspice reported"):
        parse_measures(good, "Error: no such vector", expected, "case", set(expected))


# Deck writer

def test_complementary_ramps_switch_together():
    print("a rising and a falling ramp share their break points")
    rising, falling = ramp(1.08, True, (0.2e-9, 2.2e-9), 50e-12), ramp(1.08, False, (0.2e-9, 2.2e-9), 50e-12)
    times = lambda text: re.findall(r"(\S+) \S+", text[4:-1])
    assert times(rising) == times(falling)
    assert rising == "pwl(0 0 2e-10 0 2.5e-10 1.08 2.2e-09 1.08 2.25e-09 0)"
    assert falling == "pwl(0 1.08 2e-10 1.08 2.5e-10 0 2.2e-09 0 2.25e-09 1.08)"


def test_measure_statements_use_the_kit_thresholds():
    print("delay at 50%, slew at 20-80% rising and 80-20% falling, charge over a window")
    assert delay_measure("d", "a", "rise", "y", "fall", 1.2) == ".meas tran d trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1"
    assert delay_measure("d", "a", "rise", "y", "rise", 1.2, 0.9).endswith("targ v(y) val=1.08 rise=1")
    assert slew_measure("s", "y", "rise", 1.0) == ".meas tran s trig v(y) val=0.2 rise=1 targ v(y) val=0.8 rise=1"
    assert slew_measure("s", "y", "fall", 1.0) == ".meas tran s trig v(y) val=0.8 fall=1 targ v(y) val=0.2 fall=1"
    assert charge_measure("q", "va", 2e-10, 1.7e-9) == ".meas tran q integ i(va) from=2e-10 to=1.7e-09"


def test_measure_statements_after_a_time_wait_at_both_ends():
    print("delay, slew and crossing from 1 ns on, the delay's target at 90%")
    assert crossing("y", "fall", 1.2) == "v(y) val=0.6 fall=1"
    assert crossing("y", "fall", 1.2, 0.2, 1e-9) == "v(y) val=0.24 fall=1 td=1e-09"
    assert delay_measure("d", "a", "rise", "y", "fall", 1.2, 0.9, after=1e-9) == (
        ".meas tran d trig v(a) val=0.6 rise=1 td=1e-09 targ v(y) val=1.08 fall=1 td=1e-09")
    assert slew_measure("s", "y", "fall", 1.0, 2.5e-9) == (
        ".meas tran s trig v(y) val=0.8 fall=1 td=2.5e-09 targ v(y) val=0.2 fall=1 td=2.5e-09")


def test_level_and_value_statements_read_at_a_time():
    print("an output's distance from the rail it left, high and low, and a plain value")
    assert level_measure("h", "y", 1, 2.99e-9, 1.2) == ".meas tran h find par('v(y)') at=2.99e-09"
    assert level_measure("l", "y", 0, 2.99e-9, 1.2) == ".meas tran l find par('1.2-v(y)') at=2.99e-09"
    assert value_measure("o", "v(p_3_)", 5.49e-9) == ".meas tran o find v(p_3_) at=5.49e-09"


def test_supply_lines_and_their_charges_follow_the_source_order():
    print("three supplies at 1.08 V and their charges over a window, and the plain pair of supplies")
    sources = {"drive": "v_drive", "cell": "v_cell", "load": "v_load"}
    assert supply_lines(1.08, sources) == ["v_drive drive 0 1.08", "v_cell cell 0 1.08", "v_load load 0 1.08"]
    assert charge_measures(sources, 5e-10, 1.7e-8) == [
        ".meas tran drive_charge integ i(v_drive) from=5e-10 to=1.7e-08",
        ".meas tran cell_charge integ i(v_cell) from=5e-10 to=1.7e-08",
        ".meas tran load_charge integ i(v_load) from=5e-10 to=1.7e-08",
    ]
    assert supplies(SLOW) == ["vdd vdd 0 1.08", "vss vss 0 0"]
    assert average_current_measure("q", "vdd0", 0.0, 1e-9) == ".meas tran q avg i(vdd0) from=0 to=1e-09"


def test_deck_loads_models_and_one_thread():
    print("deck at the slow corner: header, supplies, transient and control block")
    measures = [delay_measure("D_Rise", "a", "rise", "y", "rise", 1.08)]
    written = deck("probe", "probe deck", SLOW, supplies(SLOW), measures, 1e-12, 4.2e-9, includes=("extra.spice",))
    lines = written.text.splitlines()
    assert lines[:4] == ["* probe deck", ".lib cornerMOSlv.lib mos_ss", ".include extra.spice", ".temp -40"]
    assert "vdd vdd 0 1.08" in lines and "vss vss 0 0" in lines
    assert ".tran 1e-12 4.2e-09" in lines
    assert written.text.endswith("\n.control\nset num_threads=1\n.endc\n.end\n")
    assert written.name == "probe" and written.measures == ["d_rise"]


def test_deck_without_a_corner_loads_no_models():
    print("deck without a corner")
    written = deck("plain", "plain deck", None, ["r1 a 0 1k"], [], 1e-12, 1e-9)
    assert ".lib" not in written.text and ".temp" not in written.text


def test_deck_fails_on_a_repeated_or_garbled_measure():
    print("deck with a measure named twice, then with a line that is not a measure")
    twice = [charge_measure("q", "va", 0, 1e-9), charge_measure("Q", "vb", 0, 1e-9)]
    with pytest.raises(SpiceError, match="^deck probe: measurement q appears twice$"):
        deck("probe", "probe", None, [], twice, 1e-12, 1e-9)
    with pytest.raises(SpiceError, match="^deck probe: not a measure statement: 'r1 a 0 1k'$"):
        deck("probe", "probe", None, [], ["r1 a 0 1k"], 1e-12, 1e-9)


def test_cell_subcircuit_calls_devices_as_instances():
    print("ks_xor2_1 schematic converted for ngspice")
    lines = cell_subcircuit(CELL).splitlines()
    assert lines[0] == ".subckt ks_xor2_1 A A_N B B_N Y Y_N VDD VSS"
    assert lines[-1] == ".ends"
    devices = lines[1:-1]
    assert len(devices) == 6 and all(line.startswith("XM") for line in devices)
    assert "XMN0 Y B_N A VSS sg13_lv_nmos w=6e-07 l=1.3e-07 ng=1 m=1" in devices


def test_cell_subcircuit_takes_any_schematic():
    print("schematic case good.cdl converted for ngspice")
    assert cell_subcircuit(CDL / "good.cdl").splitlines() == [
        ".subckt ks_case_1 A Y VDD VSS",
        "XMN0 Y A VSS VSS sg13_lv_nmos w=6e-07 l=1.3e-07 ng=1 m=1",
        "XMP0 Y A VDD VDD sg13_lv_pmos w=4e-07 l=1.3e-07 ng=1 m=1",
        ".ends",
    ]


def test_cell_subcircuit_fails_on_a_missing_schematic(tmp_path):
    print("schematic absent.cdl missing")
    path = tmp_path / "absent.cdl"
    with pytest.raises(SpiceError) as caught:
        cell_subcircuit(path)
    assert str(caught.value) == f"{path}: schematic is missing"


def test_cell_subcircuit_fails_on_a_garbled_or_empty_schematic(tmp_path):
    print("schematic with a garbled line, then one without devices")
    with pytest.raises(SpiceError) as caught:
        cell_subcircuit(CDL / "garbled_line.cdl")
    assert str(caught.value).startswith(f"{CDL / 'garbled_line.cdl'}:")
    empty = write(tmp_path / "empty.cdl", ".SUBCKT ks_empty_1 VDD VSS\n*.PININFO VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(SpiceError) as caught:
        cell_subcircuit(empty)
    assert str(caught.value) == f"{empty}: ks_empty_1 has no devices"


# Kit files

def test_kit_files_fail_on_a_wrong_kit(tmp_path):
    print("kit nokit, then nokit without its model file")
    folder = tmp_path / "nokit"
    with pytest.raises(SpiceError) as caught:
        kit_files(folder)
    assert str(caught.value) == f"{folder}: kit nokit is not installed"
    write(folder / "libs.tech" / "ngspice" / ".spiceinit", "* empty\n")
    models = folder / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    with pytest.raises(SpiceError) as caught:
        kit_files(folder)
    assert str(caught.value) == f"{models}: the kit's models file is missing"


def test_kit_files_fail_with_pdk_root_at_an_empty_folder(tmp_path, monkeypatch):
    print("PDK_ROOT at an empty folder")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError) as caught:
        kit_files()
    kit = tmp_path / "ihp-sg13g2"
    assert str(caught.value) == f"{kit}: the kit is not installed; set PDK_ROOT to the folder that holds ihp-sg13g2"


def test_kit_files_default_without_pdk_root(tmp_path, monkeypatch):
    print("PDK_ROOT unset, default root moved to a folder holding a stand-in kit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(layout_kit, "DEFAULT_PDK_ROOT", str(tmp_path))
    fake_kit(tmp_path / "ihp-sg13g2")
    files = kit_files()
    assert files.folder == tmp_path / "ihp-sg13g2"
    assert files.root == tmp_path and files.name == "ihp-sg13g2"
    assert files.stdcell == tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


# Corners

def test_locked_corners_read_the_limits_file():
    print("reading typ and slow from the locked limits")
    assert locked_corners(STUDIED) == {"typ": TYPICAL, "slow": SLOW}


def test_locked_corners_read_a_given_file(tmp_path):
    print("reading one corner under its own key from a written limits file")
    path = write(tmp_path / "limits.toml", LIMITS)
    assert locked_corners({"cold": "slow_1p08V_m40C"}, path) == {"cold": Corner("cold", "slow_1p08V_m40C", "mos_ss", 1.08, -40.0)}


def test_locked_corners_fail_on_a_missing_file(tmp_path):
    print("reading corners from a limits file that does not exist")
    path = tmp_path / "absent.limits.toml"
    with pytest.raises(SpiceError) as caught:
        locked_corners(STUDIED, path)
    assert str(caught.value) == f"{path}: the locked limits file is missing"


def test_locked_corners_read_the_limits_path_when_called(tmp_path, monkeypatch):
    print("moving the default limits path to a missing file after import")
    path = tmp_path / "absent.limits.toml"
    monkeypatch.setattr(corners, "LIMITS", path)
    with pytest.raises(SpiceError) as caught:
        locked_corners(STUDIED)
    assert str(caught.value) == f"{path}: the locked limits file is missing"


def test_locked_corners_fail_on_a_missing_corner(tmp_path):
    print("reading slow_1p08V_125C from a file that lacks it")
    path = write(tmp_path / "limits.toml", LIMITS)
    with pytest.raises(SpiceError) as caught:
        locked_corners({"hot": "slow_1p08V_125C"}, path)
    assert str(caught.value) == f"{path}: no corner slow_1p08V_125C"


def test_locked_corners_fail_on_a_garbled_file(tmp_path):
    print("reading a limits file that is not TOML, then one without corner tables")
    path = write(tmp_path / "limits.toml", LIMITS.replace("vdd = 1.08", "vdd = = 1.08"))
    with pytest.raises(SpiceError) as caught:
        locked_corners(STUDIED, path)
    assert str(caught.value).startswith(f"{path}: cannot read the locked limits file (")
    path = write(tmp_path / "bare.toml", 'kind = "cells"\ncorner = "typ_1p20V_27C"\n')
    with pytest.raises(SpiceError) as caught:
        locked_corners(STUDIED, path)
    assert str(caught.value) == f"{path}: no [[corner]] tables"
    path = write(tmp_path / "binary.toml", "")
    path.write_bytes(b"\xff\xfe\x00corner")
    with pytest.raises(SpiceError) as caught:
        locked_corners(STUDIED, path)
    assert str(caught.value).startswith(f"{path}: cannot read the locked limits file (")


def test_locked_corners_fail_on_a_bad_entry(tmp_path):
    print("reading corners with a repeated name, no process, a text vdd and no temp")
    cases = {
        LIMITS + '\n[[corner]]\nname = "typ_1p20V_27C"\nprocess = "ff"\nvdd = 1.3\ntemp = 0\n':
            "corner typ_1p20V_27C appears twice",
        LIMITS.replace('process = "tt"\n', ""): "corner typ_1p20V_27C has no process, or an unreadable one (None)",
        LIMITS.replace("vdd = 1.2", 'vdd = "1.2"'): "corner typ_1p20V_27C has no positive vdd ('1.2')",
        LIMITS.replace("vdd = 1.2", "vdd = nan"): "corner typ_1p20V_27C has no positive vdd (nan)",
        LIMITS.replace("temp = 27\n", ""): "corner typ_1p20V_27C has no temp (None)",
        LIMITS.replace("temp = 27", "temp = true"): "corner typ_1p20V_27C has no temp (True)",
        LIMITS.replace('name = "typ_1p20V_27C"\n', ""): "a corner has no name",
    }
    for number, (text, problem) in enumerate(cases.items()):
        path = write(tmp_path / f"limits_{number}.toml", text)
        with pytest.raises(SpiceError) as caught:
            locked_corners(STUDIED, path)
        assert str(caught.value) == f"{path}: {problem}"


def test_locked_corners_hold_vdd_positive(tmp_path):
    print("reading vdd at zero, just below and just above")
    for bad in ("0", "-0.001"):
        path = write(tmp_path / "limits.toml", LIMITS.replace("vdd = 1.2", f"vdd = {bad}"))
        with pytest.raises(SpiceError, match="has no positive vdd"):
            locked_corners(STUDIED, path)
    path = write(tmp_path / "limits.toml", LIMITS.replace("vdd = 1.2", "vdd = 0.001"))
    assert locked_corners(STUDIED, path)["typ"].vdd == 0.001


# Hand check

def test_ramp_rc_delay_by_hand():
    print("RC delay formula against ln 2 and a worked point")
    assert ramp_rc_delay(100e-12, 0.0) == close(100e-12 * math.log(2))
    assert ramp_rc_delay(100e-12, 1e-15) == pytest.approx(100e-12 * math.log(2), rel=1e-4, abs=0)

    # Check tau 100 ps with a 50 ps ramp, which crosses at 100 ps * ln(4 (e^0.5 - 1)) = 95.35 ps
    assert ramp_rc_delay(100e-12, 50e-12) == pytest.approx(70.35e-12, abs=0.01e-12)
    with pytest.raises(SpiceError, match="before the ramp ends"):
        ramp_rc_delay(10e-12, 200e-12)


def test_hand_deck_measures_delay_and_source_charge():
    print("hand deck: one rising ramp, 50% delay and the source charge to the stop time")
    written = hand_deck(CIRCUIT)
    lines = written.text.splitlines()
    assert written.name == "hand_check" and written.measures == ["hand_delay", "hand_charge"]
    assert "vin in 0 pwl(0 0 2e-10 0 2.5e-10 1.2)" in lines
    assert "r1 in out 10000" in lines and "c1 out 0 1e-14" in lines
    assert ".tran 1e-12 2.2e-09" in lines
    assert ".meas tran hand_charge integ i(vin) from=0 to=2.2e-09" in lines
    assert ".lib" not in written.text


def test_hand_check_limit_in_both_directions():
    print("hand check just inside and just past its tolerance")
    delay = ramp_rc_delay(CIRCUIT.tau, CIRCUIT.ramp_time)
    charge = CIRCUIT.capacitance * CIRCUIT.vdd
    inside, past = 0.99 * CIRCUIT.tolerance, 1.01 * CIRCUIT.tolerance
    for sign in (1, -1):
        hand_check({"hand_delay": delay * (1 + sign * inside), "hand_charge": -charge}, CIRCUIT)
        hand_check({"hand_delay": delay, "hand_charge": -charge * (1 + sign * inside)}, CIRCUIT)
        with pytest.raises(SpiceError, match="RC delay"):
            hand_check({"hand_delay": delay * (1 + sign * past), "hand_charge": -charge}, CIRCUIT)
        with pytest.raises(SpiceError, match="RC charge"):
            hand_check({"hand_delay": delay, "hand_charge": -charge * (1 + sign * past)}, CIRCUIT)


def test_hand_check_catches_a_sign_error():
    print("hand check with the source charge of the wrong sign")
    delay = ramp_rc_delay(CIRCUIT.tau, CIRCUIT.ramp_time)
    with pytest.raises(SpiceError, match="RC charge"):
        hand_check({"hand_delay": delay, "hand_charge": CIRCUIT.capacitance * CIRCUIT.vdd}, CIRCUIT)


# Runs

def fake_deck(name="fake"):
    return Deck(name, "* fake\n.end\n", EXPECTED)


def fake_run(tmp_path, script, **options):
    kit = fake_kit(tmp_path / "ihp-sg13g2")
    command = [sys.executable, "-c", script]
    return run.run_deck(fake_deck(), tmp_path / "run", kit, command=command, **options)


def test_run_fails_on_a_non_zero_exit(tmp_path):
    print("simulator exits with 3")
    with pytest.raises(SpiceError, match="^fake: ngspice exited with 3 "):
        fake_run(tmp_path, f"import sys; print({GOOD!r}); sys.exit(3)")


def test_run_fails_on_an_unparsed_result(tmp_path):
    print("simulator exits 0 with a garbled section")
    with pytest.raises(SpiceError, match="^fake: measurement y_rise_heavy is not a number: 'nan\\?'$"):
        fake_run(tmp_path, f"print({GOOD.replace('3.121923e-10', 'nan?')!r})")


def test_run_fails_on_a_hang(tmp_path):
    print("simulator that sleeps past a guard of one second")
    with pytest.raises(SpiceError, match="^fake: ngspice did not finish within 1 s$"):
        fake_run(tmp_path, "import time; time.sleep(30)", guard=1)


def test_run_fails_without_ngspice(monkeypatch):
    print("PATH without ngspice")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SpiceError, match="^ngspice is not on PATH$"):
        run.ngspice_command()


def test_run_reads_a_clean_result_in_its_own_folder(tmp_path):
    print("simulator exits 0 with a clean section and reports its environment")
    script = (
        "import os, pathlib;"
        " pathlib.Path('environment').write_text(' '.join(os.environ[key] for key in ('PDK', 'PDK_ROOT', 'OMP_NUM_THREADS')));"
        f" print({GOOD!r})"
    )
    values = fake_run(tmp_path, script)
    assert values["y_rise_heavy"] == close(3.121923e-10)
    folder = tmp_path / "run" / "fake"
    assert (folder / ".spiceinit").is_file() and (folder / "deck.cir").read_text() == "* fake\n.end\n"
    assert (folder / "environment").read_text() == f"ihp-sg13g2 {tmp_path} 1"


def test_run_decks_reports_every_failure(tmp_path):
    print("two decks at two jobs, one clean and one that exits with 3")
    kit = fake_kit(tmp_path / "ihp-sg13g2")
    script = (
        "import os, pathlib, sys;"
        f" print({GOOD!r});"
        " sys.exit(3 if pathlib.Path.cwd().name == 'broken' else 0)"
    )
    command = [sys.executable, "-c", script]
    results = run.run_decks([fake_deck("clean")], tmp_path / "run", kit, 2, command=command)
    assert results["clean"]["hand_charge"] == close(-1.2e-14)
    with pytest.raises(SpiceError) as caught:
        run.run_decks([fake_deck("clean"), fake_deck("broken")], tmp_path / "run", kit, 2, command=command)
    assert str(caught.value).startswith("broken: ngspice exited with 3 ")
    assert (tmp_path / "run" / "clean" / "ngspice.log").is_file()


def test_run_decks_holds_to_one_job(tmp_path):
    print("three decks at one job, each failing if another runs beside it")
    kit = fake_kit(tmp_path / "ihp-sg13g2")
    lock = tmp_path / "running"
    script = (
        "import os, sys, time;"
        f" handle = os.open({str(lock)!r}, os.O_CREAT | os.O_EXCL);"
        " time.sleep(0.2);"
        f" os.close(handle); os.remove({str(lock)!r});"
        f" print({GOOD!r})"
    )
    decks = [fake_deck(f"deck_{number}") for number in range(3)]
    results = run.run_decks(decks, tmp_path / "run", kit, 1, command=[sys.executable, "-c", script])
    assert sorted(results) == ["deck_0", "deck_1", "deck_2"]


def test_run_decks_fail_on_a_bad_job_count_or_deck_list(tmp_path):
    print("job counts 0 and True, a repeated deck name and no decks")
    kit = fake_kit(tmp_path / "ihp-sg13g2")
    for jobs in (0, True, 1.5):
        with pytest.raises(SpiceError, match="job count must be a whole number from 1"):
            run.run_decks([fake_deck()], tmp_path / "run", kit, jobs)
    with pytest.raises(SpiceError, match="^deck fake appears twice and would share a run folder$"):
        run.run_decks([fake_deck(), fake_deck()], tmp_path / "run", kit, 2)
    with pytest.raises(SpiceError, match="^no decks to run$"):
        run.run_decks([], tmp_path / "run", kit, 2)


# Simulation

@pytest.mark.ngspice
def test_hand_check_on_ngspice(tmp_path):
    print("running the RC hand deck on ngspice in the kit's folder setup")
    values = run.run_deck(hand_deck(CIRCUIT), tmp_path, kit_files())
    figures = hand_check(values, CIRCUIT)
    print({label: f"{measured:.4g} against {expected:.4g}" for label, (measured, expected) in figures.items()})
    assert figures["delay"][0] == pytest.approx(70.35e-12, rel=CIRCUIT.tolerance, abs=0)


def test_a_report_number_is_a_finite_float():
    from knit_slice.spice.measures import finite_number
    print("reading report numbers that are plain, garbled, infinite and not a number")
    assert finite_number("-1.5e-3", "report") == -1.5e-3
    for text, problem in (("1.2.3", "is not a number"), ("", "is not a number"), ("inf", "is not finite"),
                          ("nan", "is not finite")):
        with pytest.raises(SpiceError, match=problem):
            finite_number(text, "report")

    class ReportError(Exception):
        pass

    with pytest.raises(ReportError, match="^row 3: 'x' is not a number$"):
        finite_number("x", "row 3", ReportError)
