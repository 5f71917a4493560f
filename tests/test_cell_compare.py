"""Tests of the cell comparison study"""

import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from knit_slice.characterise import settings as settings_file
from knit_slice.characterise.datasheet import read_library
from knit_slice.characterise.lookup import read_kit_library
from knit_slice.spice.corners import Corner
from knit_slice.spice.deck import deck, ramp, supply_lines
from knit_slice.spice.kit import kit_files

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cell_compare"
NETLISTS = CASES / "netlists"
LIBERTY = CASES / "liberty"
LEF = CASES / "lef"

TYPICAL = Corner("typ", "typ_1p20V_27C", "mos_tt", 1.2, 27.0)
SLOW = Corner("slow_m40c", "slow_1p08V_m40C", "mos_ss", 1.08, -40.0)

# Stand-in figures in seconds and coulombs; each table of the stand-in Liberty is 0.25 ns at 60 ps and 12.5 fF
DELAY = 0.25e-9
STAGE = 0.3e-9
SLEW = 0.06e-9
CHARGE = -10e-15


def load_study():
    spec = importlib.util.spec_from_file_location("cell_compare", ROOT / "studies" / "cell_compare.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()


def close(value, rel=1e-6):
    # Compare by relative error alone, since pytest's default absolute margin swamps ns and fF
    return pytest.approx(value, rel=rel, abs=0)


def measure_names(contender, vdd):
    return [statement.split()[2] for statement in study.bench_measures(contender, vdd)]


def stand_in_values(contender, vdd):
    """Every measurement of one bench run, at the stand-in figures."""
    values = {}
    for name in measure_names(contender, vdd):
        if name.endswith("_charge"):
            values[name] = CHARGE
        elif name.endswith("_level"):
            values[name] = vdd
        elif name.endswith("_stage"):
            values[name] = STAGE
        elif name.endswith("_delay"):
            values[name] = DELAY
        else:
            values[name] = SLEW
    return values


def stand_in_figures(corner=TYPICAL):
    return {contender.key: study.contender_figures(contender, corner, stand_in_values(contender, corner.vdd), "test")
            for contender in study.CONTENDERS}


def netlist_folder(tmp_path, name=None, case=None):
    """The four stand-in netlists, with one of them replaced by a case or left out."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    for path in NETLISTS.glob("*.spice"):
        if path.stem in (*study.KS.names, *study.KIT.names, study.DRIVER) and path.stem != name:
            shutil.copyfile(path, folder / path.name)
    if name and case:
        shutil.copyfile(NETLISTS / case, folder / f"{name}.spice")
    return folder


def libraries(kit="kit_typ.lib"):
    return (read_kit_library(LIBERTY / kit, study.KIT_CORNER),
            read_library(LIBERTY / "ours_typ.lib", study.OUR_CORNER))


def stand_in_result(tmp_path):
    kit_library, our_library = libraries()
    figures = {corner.name: {"vdd": corner.vdd, "temperature_c": corner.temperature, **stand_in_figures(corner)}
               for corner in (TYPICAL, SLOW)}
    summary = study.checks(figures[TYPICAL.name], kit_library, our_library, TYPICAL)
    area = {study.KS.key: 14.5152, study.KIT.key: 29.0304}
    return study.result("python studies/cell_compare.py", tmp_path / "kit", settings_file.read(), area, figures,
                        summary)


# Stimulus

def test_sequence_meets_every_edge_at_both_side_values_and_returns():
    print("the eight events of the input sequence")
    found = [(event.pin, event.edge, tuple(event.side.items())) for event in study.events()]
    assert len(found) == 8 and len(set(found)) == 8
    for pin in ("A", "B"):
        for edge in ("rise", "fall"):
            assert {side[0][1] for item, edge_of, side in found if item == pin and edge_of == edge} == {0, 1}
    assert study.events()[-1].after == {"A": 0, "B": 0}


def test_every_event_switches_both_outputs():
    print("every event toggles the XOR and the XNOR output")
    for event in study.events():
        for function in ("xor", "xnor"):
            assert study.logic(function, event.before) != study.logic(function, event.after)


def test_the_ks_bench_drives_each_rail_and_loads_each_output():
    print("the ks_xor2_1 bench on stand-in netlists")
    netlists = study.read_netlists(NETLISTS)
    text = study.bench_deck(study.KS, TYPICAL, netlists, settings_file.read()).text
    lines = text.splitlines()
    assert sorted(line.split()[1] for line in lines if line.startswith("x_drive_")) == ["a", "a_n", "b", "b_n"]
    assert all(line.split()[3] == "drive" for line in lines if line.startswith("x_drive_"))
    duts = [line for line in lines if line.startswith("x_dut_")]
    assert duts == ["x_dut_ks_xor2_1 a a_n b b_n y y_n cell 0 ks_xor2_1"]
    loads = [line.split() for line in lines if line.startswith("x_load_")]
    assert len(loads) == 8 and all(words[3] == "load" for words in loads)
    assert sorted(words[2] for words in loads) == ["y"] * 4 + ["y_n"] * 4


def test_the_kit_bench_drives_both_cells_from_one_inverter_per_input():
    print("the kit pair's bench on stand-in netlists")
    netlists = study.read_netlists(NETLISTS)
    lines = study.bench_deck(study.KIT, TYPICAL, netlists, settings_file.read()).text.splitlines()
    assert sorted(line.split()[1] for line in lines if line.startswith("x_drive_")) == ["a", "b"]
    duts = sorted(line for line in lines if line.startswith("x_dut_"))
    assert duts == [
        "x_dut_sg13g2_xnor2_1 xn a b cell 0 sg13g2_xnor2_1",
        "x_dut_sg13g2_xor2_1 x a b cell 0 sg13g2_xor2_1",
    ]


def test_the_ideal_run_replaces_only_the_named_drivers():
    print("the ks_xor2_1 bench with A from ideal sources")
    netlists = study.read_netlists(NETLISTS)
    item = study.bench_deck(study.KS, TYPICAL, netlists, settings_file.read(), ("A",))
    lines = item.text.splitlines()
    assert sorted(line.split()[1] for line in lines if line.startswith("x_drive_")) == ["b", "b_n"]
    assert sorted(line.split()[0] for line in lines if line.startswith("b_drive_")) == ["b_drive_a", "b_drive_a_n"]
    assert item.name == "typ_ks_xor2_1_ideal_a"


# Worst pick and band

@pytest.mark.parametrize("order", [(0.10, 0.20), (0.20, 0.10)])
def test_worst_takes_the_larger_in_both_orders(order):
    print(f"worst delay of arcs at {order[0]} and {order[1]} ns")
    arcs = [{"arc": f"arc {index}", "delay_ns": value} for index, value in enumerate(order)]
    assert study.worst(arcs, "delay_ns")["delay_ns"] == 0.20


def test_worst_delay_of_a_contender_names_its_arc():
    print("worst delay and stage delay of a stand-in run with two slow arcs")
    values = stand_in_values(study.KS, TYPICAL.vdd)
    values["e3_y_delay"] = 2 * DELAY
    values["e5_y_n_stage"] = 2 * STAGE
    figures = study.contender_figures(study.KS, TYPICAL, values, "test")
    assert figures["worst_delay_ns"] == close(0.5)
    assert figures["worst_delay_arc"] == "A fall (B=1) to ks_xor2_1 Y rise"
    assert figures["worst_stage_delay_ns"] == close(0.6)
    assert figures["worst_stage_delay_arc"] == "B rise (A=0) to ks_xor2_1 Y_N fall"


def test_the_band_is_narrower_than_a_factor_of_2():
    print(f"the band {study.BAND}")
    low, high = study.BAND
    assert 0.5 < low < 1 < high < 2


@pytest.mark.parametrize("ratio, inside", [
    (study.BAND[0], True), (study.BAND[0] * (1 - 1e-6), False),
    (study.BAND[1], True), (study.BAND[1] * (1 + 1e-6), False),
])
def test_a_ratio_just_past_each_edge_fails(tmp_path, ratio, inside):
    print(f"a check ratio of {ratio:.7g} against the band {study.BAND}")
    data = stand_in_result(tmp_path)
    data["check"]["points"][1]["ratio"] = ratio
    out = tmp_path / "cells.json"
    if inside:
        study.finish(out, data)
        assert out.is_file()
    else:
        with pytest.raises(study.StudyError, match="outside"):
            study.finish(out, data)
        assert not out.exists()


# Check against Liberty

def test_check_interpolates_the_liberty_by_hand():
    print("both check points on the stand-in Liberty files")
    kit_library, our_library = libraries()
    summary = study.checks(stand_in_figures(), kit_library, our_library, TYPICAL)
    kit, ours = summary["points"]
    assert kit["load_pf"] == close(0.0125)
    assert kit["liberty_input_slew_ns"] == close(0.06)
    assert kit["liberty_delay_ns"] == close(0.25)
    assert kit["ratio"] == close(1.0)
    assert kit["ratio_with_rise_and_fall_swapped"] == close(0.5)
    assert kit["output_slew_ratio"] == close(0.06 / 0.125)
    assert kit["temperature_note"] == "the Liberty is at 25 C and the bench at 27 C"
    assert ours["liberty_delay_ns"] == close(0.25)
    assert ours["ratio_with_rise_and_fall_swapped"] == close(2.0)
    assert ours["temperature_note"] == "the Liberty and the bench share the temperature"


def test_the_slowest_side_state_is_checked_when_the_liberty_names_none():
    print("ks_xor2_1's check takes the slower of its two B to Y rising arcs, in both orders")
    kit_library, our_library = libraries()
    for slow in ("e5_y_delay", "e7_y_delay"):
        figures = stand_in_figures()
        values = stand_in_values(study.KS, TYPICAL.vdd)
        values[slow] = 1.2 * DELAY
        figures[study.KS.key] = study.contender_figures(study.KS, TYPICAL, values, "test")
        ours = study.checks(figures, kit_library, our_library, TYPICAL)["points"][1]
        assert ours["ratio"] == close(1.2)


def test_a_liberty_timed_off_50_percent_fails_the_check(tmp_path):
    print("both check points against a kit Liberty whose rising delays start at 40% of the input")
    path = tmp_path / "kit_typ.lib"
    path.write_text((LIBERTY / "kit_typ.lib").read_text().replace("input_threshold_pct_rise : 50",
                                                                     "input_threshold_pct_rise : 40"))
    kit_library = read_kit_library(path, study.KIT_CORNER)
    _, our_library = libraries()
    with pytest.raises(study.StudyError, match="times at 40% on input rise"):
        study.checks(stand_in_figures(), kit_library, our_library, TYPICAL)


def test_a_missing_kit_liberty_fails_the_study(tmp_path):
    print("reading the Liberty files from a kit folder that holds none")
    with pytest.raises(study.StudyError, match="the Liberty file of corner typ_1p20V_25C is missing"):
        study.read_libraries(tmp_path / "nokit", ROOT)


# Netlists and areas

def test_the_stand_in_netlists_are_read():
    print("reading the four stand-in netlists")
    netlists = study.read_netlists(NETLISTS)
    assert netlists["sg13g2_xor2_1"].ports == ["X", "A", "B", "VDD", "VSS"]


def test_ports_continued_on_a_second_line_are_read(tmp_path):
    print("reading sg13g2_xor2_1 with its .subckt line continued")
    netlists = study.read_netlists(netlist_folder(tmp_path, "sg13g2_xor2_1", "continued_ports.spice"))
    assert netlists["sg13g2_xor2_1"].ports == ["X", "A", "B", "VDD", "VSS"]


@pytest.mark.parametrize("name, case, message", [
    ("sg13g2_xnor2_1", None, "was not written"),
    ("ks_xor2_1", "garbled_no_subckt.spice", "no .subckt line"),
    ("ks_xor2_1", "garbled_no_ends.spice", "no .ends"),
    ("ks_xor2_1", "ends_of_another.spice", "no .ends"),
    ("ks_xor2_1", "two_subckts.spice", "2 subcircuits"),
    ("sg13g2_inv_1", "parameters.spice", "carries parameters"),
    ("sg13g2_xor2_1", "missing_port.spice", "has ports X A VDD VSS"),
    ("sg13g2_inv_1", "no_devices.spice", "holds no transistors"),
])
def test_a_missing_or_garbled_netlist_fails(tmp_path, name, case, message):
    print(f"reading the netlists with {name} {'left out' if case is None else 'from ' + case}")
    with pytest.raises(study.StudyError, match=message):
        study.read_netlists(netlist_folder(tmp_path, name, case))


def test_lef_area_is_width_by_height():
    print("the area of ks_xor2_1 in the stand-in LEF")
    assert study.lef_area(LEF / "good.lef", "ks_xor2_1") == close(3.84 * 3.78)
    assert study.lef_area(LEF / "good.lef", "sg13g2_xor2_1") == close(4.32 * 3.78)


@pytest.mark.parametrize("case, message", [
    ("nothere.lef", "missing"),
    ("no_macro.lef", "no MACRO"),
    ("garbled_size.lef", "unreadable SIZE"),
    ("two_sizes.lef", "2 times"),
    ("zero_size.lef", "not positive"),
])
def test_a_missing_or_garbled_lef_fails(case, message):
    print(f"the area of ks_xor2_1 in {case}")
    with pytest.raises(study.StudyError, match=message):
        study.lef_area(LEF / case, "ks_xor2_1")


# Measurements

def test_a_missing_measurement_fails():
    print("a bench run without one delay")
    values = stand_in_values(study.KS, TYPICAL.vdd)
    del values["e4_y_n_delay"]
    with pytest.raises(study.StudyError, match="e4_y_n_delay is missing"):
        study.contender_figures(study.KS, TYPICAL, values, "test")


def test_a_non_positive_delay_fails():
    print("a bench run with a negative stage delay")
    values = stand_in_values(study.KIT, TYPICAL.vdd)
    values["e2_x_stage"] = -1e-12
    with pytest.raises(study.StudyError, match="e2_x_stage is not positive"):
        study.contender_figures(study.KIT, TYPICAL, values, "test")


def test_a_non_positive_energy_fails():
    print("a bench run whose cell supply takes in charge")
    values = stand_in_values(study.KS, TYPICAL.vdd)
    values["cell_charge"] = 1e-15
    with pytest.raises(study.StudyError, match="cell energy per event is not positive"):
        study.contender_figures(study.KS, TYPICAL, values, "test")


def test_an_output_that_has_not_settled_fails():
    print("an output 10% of the supply from its rail before the next event")
    values = stand_in_values(study.KS, TYPICAL.vdd)
    values["e6_y_level"] = 0.9 * TYPICAL.vdd
    with pytest.raises(study.StudyError, match="too close"):
        study.contender_figures(study.KS, TYPICAL, values, "test")


def stand_in_deck(capacitances, extra=()):
    """Each supply charges its own capacitor through an ideal switch on every rising control edge."""
    vdd = TYPICAL.vdd
    times = [event.time * study.NS for event in study.events()]
    body = [*supply_lines(vdd, study.SOURCES), f"v_control control 0 {ramp(vdd, True, times, 50e-12)}"]

    # Switch through 10 kohm, since a faster step than the 5 ps time step loses a few percent of the charge
    body += [".model up sw vt=0.8 vh=0 ron=10k roff=1e12", ".model down sw vt=-0.4 vh=0 ron=10k roff=1e12"]
    for node, capacitance in capacitances.items():
        body += [f"s_up_{node} {node} out_{node} control 0 up", f"s_down_{node} out_{node} 0 0 control down",
                 f"c_{node} out_{node} 0 {capacitance:g}"]
    return deck("stand_in", "energy stand-in", None, body, [*study.energy_measures(), *extra], 5e-12,
                study.stop_time() * study.NS)


@pytest.mark.ngspice
def test_energy_matches_the_hand_calculation(tmp_path):
    print("energy per event of capacitors charged on four of the eight events")
    capacitances = {"drive": 20e-15, "cell": 10e-15, "load": 5e-15}
    values = study.simulate([stand_in_deck(capacitances)], tmp_path, kit_files(), 1)["stand_in"]

    # Expect C V2 drawn on each of four rises, spread over eight events
    per_event = {node: 4 * capacitance * TYPICAL.vdd ** 2 / 8 / study.FJ for node, capacitance in capacitances.items()}
    energies = study.energies(values, TYPICAL.vdd, "stand_in")
    assert energies["drivers_and_cell"] == close(per_event["drive"] + per_event["cell"], 0.01)
    assert energies["cell"] == close(per_event["cell"], 0.01)
    assert energies["loads"] == close(per_event["load"], 0.01)
    assert energies["cell"] == close(7.2, 0.01)


@pytest.mark.ngspice
def test_a_failed_measurement_stops_the_run(tmp_path):
    print("a stand-in run whose delay never triggers")
    item = stand_in_deck({"drive": 20e-15, "cell": 10e-15, "load": 5e-15},
                         [".meas tran never_delay trig v(control) val=5 rise=1 targ v(control) val=0.6 fall=1"])
    with pytest.raises(study.StudyError, match="never_delay"):
        study.simulate([item], tmp_path, kit_files(), 1)


# Output

def test_the_json_holds_every_key(tmp_path):
    print("the JSON of a stand-in result")
    out = tmp_path / "cells.json"
    study.finish(out, stand_in_result(tmp_path))
    data = json.loads(out.read_text())
    assert {"run", "kit", "bench", "area_um2", "corners", "check"} <= set(data)
    assert {"path", "liberty", "lef", "netlists"} <= set(data["kit"])
    assert set(data["area_um2"]) == {study.KS.key, study.KIT.key}
    for corner in (TYPICAL, SLOW):
        for contender in study.CONTENDERS:
            figures = data["corners"][corner.name][contender.key]
            assert {"arcs", "worst_delay_ns", "worst_stage_delay_ns", "worst_output_slew_ns",
                    "energy_per_event_fj"} <= set(figures)
            assert len(figures["arcs"]) == 16
            assert {"delay_ns", "stage_delay_ns", "output_slew_ns", "input_slew_ns"} <= set(figures["arcs"][0])
            assert set(figures["energy_per_event_fj"]) == {"drivers_and_cell", "cell", "loads"}
    assert data["check"]["band"] == list(study.BAND)
    assert len(data["check"]["points"]) == 2
    for point in data["check"]["points"]:
        assert {"ratio", "bench_delay_ns", "liberty_delay_ns", "liberty", "temperature_note"} <= set(point)


def test_a_run_without_signoff_fails_and_leaves_no_json(tmp_path, monkeypatch, capsys):
    print("the study with signoff off the PATH and an earlier JSON in place")
    out = tmp_path / "compare" / "cells.json"
    out.parent.mkdir()
    out.write_text("{}\n")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert study.main(["--out", str(out), "--jobs", "1"]) == 1
    assert "signoff is not on PATH" in capsys.readouterr().err
    assert not out.exists()


def test_a_failed_write_ends_in_one_line(tmp_path):
    print("the study with --out under a regular file, run as a script")
    (tmp_path / "file").write_text("not a folder\n")
    out = tmp_path / "file" / "compare" / "cells.json"
    process = subprocess.run([sys.executable, str(ROOT / "studies" / "cell_compare.py"), "--out", str(out)],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert process.returncode == 1
    assert process.stderr == f"compare: FAIL: {out}: cannot write the JSON (Not a directory)\n"
