"""Tests of the cell characteriser and the library run"""

import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from knit_slice.characterise import characteriser, decks, library, settings as settings_file
from knit_slice.characterise.arcs import cell_logic
from knit_slice.characterise.characteriser import (
    CharacteriseError, Prepared, State, Timing, check_tables, leakage_power, slowest_side, static_results,
    tabled_sides, within,
)
from knit_slice.layout import cell as cell_description
from knit_slice.spice.corners import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
NETLISTS = CASES / "netlists"
TYPICAL = Corner("typ_1p20V_27C", "typ_1p20V_27C", "mos_tt", 1.2, 27.0)
KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


# Side states

def xor2_arc(pin, output):
    return next(arc for arc in xor2().logic.arcs if (arc.pin, arc.output) == (pin, output))


def screened(arc, rise, fall):
    """Delays at five screened points for each side state, rise and fall given in the arc's case order."""
    return {**dict(zip(arc.cases["rise"], rise)), **dict(zip(arc.cases["fall"], fall))}


def test_within_is_five_percent_of_the_slowest():
    print("checking delays just inside and just past 5% below the slowest")
    assert within(95.0, 100.0, 0.05)
    assert within(100.0, 100.0, 0.05)
    assert not within(94.9, 100.0, 0.05)


def test_a_state_slower_at_one_corner_is_tabled_in_either_order():
    print("screening two side states of B to Y, each slowest at a different screened point, in both orders")
    arc = xor2_arc("B", "Y")
    whens = list(arc.sides)
    slow_first = [[10, 10, 10, 10, 10], [9, 9, 11, 9, 9]]
    for rise in (slow_first, slow_first[::-1]):
        fall = [[5, 5, 5, 5, 5], [1, 1, 1, 1, 1]]
        assert tabled_sides(arc, screened(arc, rise, fall), 0.05) == whens


def test_a_state_more_than_five_percent_faster_everywhere_is_not_tabled():
    print("screening a side state 6% faster than the other at every point and edge, in both orders")
    arc = xor2_arc("B", "Y")
    whens = list(arc.sides)
    fast, slow = [94] * 5, [100] * 5
    rise_by_when = {case.when: case for case in arc.cases["rise"]}
    fall_by_when = {case.when: case for case in arc.cases["fall"]}
    for slowest, fastest in ((whens[0], whens[1]), (whens[1], whens[0])):
        delays = {rise_by_when[slowest]: slow, rise_by_when[fastest]: fast,
                  fall_by_when[slowest]: slow, fall_by_when[fastest]: fast}
        assert tabled_sides(arc, delays, 0.05) == [slowest]
        delays[fall_by_when[fastest]] = [95] * 5
        assert tabled_sides(arc, delays, 0.05) == [when for when in whens if when in (slowest, fastest)]


def sharing(arc, rise, fall, share=0.01):
    return characteriser.shared_tables(arc, screened(arc, rise, fall), list(arc.sides), share)


def test_states_within_one_percent_share_the_slowest_ones_tables_in_either_order():
    print("screening two side states of B to Y that differ by 0.9% at one point, in both orders")
    arc = xor2_arc("B", "Y")
    first, second = list(arc.sides)
    near = [[100, 100, 100, 100, 100], [100, 100, 99.1, 100, 100]]
    fall = [[50] * 5, [50] * 5]
    assert sharing(arc, near, fall) == {first: first, second: first}
    assert sharing(arc, near[::-1], fall) == {first: second, second: second}


def test_states_just_past_one_percent_keep_their_own_tables():
    print("screening two side states of B to Y that differ by 1.1% at one point of the fall")
    arc = xor2_arc("B", "Y")
    first, second = list(arc.sides)
    rise = [[100] * 5, [100] * 5]
    assert sharing(arc, rise, [[50] * 5, [50, 50, 50, 50, 49.45]]) == {first: first, second: second}


def test_unequal_screening_fails():
    print("screening one case at fewer points than the other")
    arc = xor2_arc("B", "Y")
    delays = screened(arc, [[1] * 5, [1] * 4], [[1] * 5, [1] * 5])
    with pytest.raises(CharacteriseError, match="^B to Y: the rise cases were not screened at the same points$"):
        tabled_sides(arc, delays, 0.05)


def test_slowest_side_picks_the_greater_delay_in_either_order():
    print("picking the slowest side state at one point, given in both orders")
    delays = {("first", "rise"): [1.0, 3.0], ("second", "rise"): [2.0, 1.0]}
    assert slowest_side(["first", "second"], 0, "rise", delays) == "second"
    assert slowest_side(["second", "first"], 0, "rise", delays) == "second"
    assert slowest_side(["first", "second"], 1, "rise", delays) == "first"
    assert slowest_side(["second", "first"], 1, "rise", delays) == "first"


def test_slowest_side_keeps_the_first_of_equals():
    print("picking the slowest of two equal side states")
    delays = {("first", "rise"): [2.0], ("second", "rise"): [2.0]}
    assert slowest_side(["first", "second"], 0, "rise", delays) == "first"
    assert slowest_side(["second", "first"], 0, "rise", delays) == "second"


def test_slowest_side_of_nothing_fails():
    print("picking the slowest side state when none has a fall delay")
    with pytest.raises(CharacteriseError, match="^no side state has a fall delay$"):
        slowest_side(["first"], 0, "fall", {("first", "rise"): [1.0]})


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
    assert len(prepared.logic.states) == 4 and len(prepared.logic.arcs) == 8
    assert lines == ["ks_xor2_1: 4 legal states, 8 arcs"]



def test_body_line_without_parameters_is_not_read_as_ports():
    print("reading a subcircuit whose first body line holds no parameters")
    netlist = decks.read_netlist(NETLISTS / "bare_body.spice", "ks_tapfill_1")
    assert netlist.ports == ["VDD", "VSS"]

# Copies

def xor2():
    spec = cell_description.read(ROOT / "cells" / "ks_xor2_1" / "cell.toml", "ks_xor2_1")
    logic = cell_logic(spec, characteriser.legal_expressions(ROOT)["ks_xor2_1"])
    return Prepared(spec, logic, None)


def test_screen_copies_cover_every_change_at_five_points_with_leakage_and_charge():
    print("listing the screening copies of ks_xor2_1")
    found = settings_file.read()
    copies = characteriser.screen_copies("ks_xor2_1", xor2(), found)
    changes = [item for item in copies if item.outputs]
    leak = [item for item in copies if "_leak_" in item.label]
    cap = [item for item in copies if "_cap_" in item.label]
    assert (len(changes), len(leak), len(cap), len(copies)) == (40, 4, 8, 52)
    points = {(item.slew, item.loads["Y"]) for item in changes}
    assert points == {(0.01, 0.001), (0.01, 0.04), (1.0, 0.001), (1.0, 0.04), (0.12, 0.008)}
    assert all(item.loads["Y_N"] == item.loads["Y"] for item in changes)
    assert all(set(item.outputs) == {"Y", "Y_N"} and item.outputs["Y"] != item.outputs["Y_N"] for item in changes)
    assert {(item.pin, item.rails) for item in changes} == {("A", ("A", "A_N")), ("B", ("B", "B_N"))}
    assert all(item.loads == {"Y": 0.003, "Y_N": 0.003} and item.pin is None for item in leak)
    assert all(item.slew == 0.03 and item.charges in (["A", "A_N"], ["B", "B_N"]) for item in cap)


def test_table_copies_hold_the_whole_grid_of_each_change():
    print("listing the table copies of one input change of ks_xor2_1")
    found = settings_file.read()
    item = xor2()
    case = xor2_arc("B", "Y").cases["fall"][1]
    copies = characteriser.table_copies("ks_xor2_1", item, [case.event], found)
    assert len(copies) == 25
    assert sorted({(copy.slew, copy.loads["Y"]) for copy in copies}) == sorted(
        (slew, load) for slew in found.slews for load in found.loads["pass output"])
    assert all(copy.loads["Y_N"] == copy.loads["Y"] and copy.edge == "rise" for copy in copies)
    assert all(copy.outputs == {"Y": "fall", "Y_N": "rise"} for copy in copies)


def test_complement_arc_takes_the_true_arcs_side_states():
    print("checking that each complement rail's arc has the when strings of its true rail's arc")
    logic = xor2().logic
    for true, complement in (("A", "A_N"), ("B", "B_N")):
        for output in ("Y", "Y_N"):
            first = next(arc for arc in logic.arcs if (arc.pin, arc.output) == (true, output))
            second = next(arc for arc in logic.arcs if (arc.pin, arc.output) == (complement, output))
            assert list(first.sides) == list(second.sides)
            assert [side.sdf_cond for side in first.sides.values()] == [
                side.sdf_cond for side in second.sides.values()]
            for when, side in first.sides.items():
                assert side.sense != second.sides[when].sense
            assert all(complement not in when and true not in when for when in first.sides)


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
    assert [(timing.pin, timing.sense) for timing in result.outputs[0].timings] == [
        ("A", "non_unate"), ("A_N", "non_unate"), ("B", "non_unate"), ("B_N", "non_unate")]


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
    sides = xor2_arc("B", "Y").sides
    timing = Timing("B", "non_unate", sides, tables={key: [[0.1] * 5 for _ in range(5)] for key in KEYS})
    timing.states = [State(when, side.sdf_cond, side.sense, {key: [[0.1] * 5 for _ in range(5)] for key in KEYS})
                     for when, side in sides.items()]
    return timing


def test_check_tables_passes_a_full_timing():
    print("checking a timing whose default arc and side states have six full tables")
    check_tables("ks_xor2_1", "typ_1p20V_27C", "Y", full_timing())


@pytest.mark.parametrize("key", KEYS)
def test_check_tables_fails_on_a_missing_table(key):
    print(f"checking a timing without its {key} table")
    timing = full_timing()
    del timing.tables[key]
    with pytest.raises(CharacteriseError,
                       match=f"^ks_xor2_1 at typ_1p20V_27C: the {key} table of B to Y \\(default arc\\) is incomplete$"):
        check_tables("ks_xor2_1", "typ_1p20V_27C", "Y", timing)


@pytest.mark.parametrize("key", KEYS)
def test_check_tables_fails_on_a_missing_point(key):
    print(f"checking a timing whose {key} table of one side state lacks its last point")
    timing = full_timing()
    timing.states[1].tables[key][4][4] = None
    with pytest.raises(CharacteriseError, match=f"the {key} table of B to Y \\(A&!A_N\\) is incomplete$"):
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


@pytest.mark.parametrize("text", ["hot", "1e2", "27,", "+27", "--40"])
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


def heavy_table_copies(name, item, chosen, settings):
    """The table copies with every output at 1 nF, which no output charges within the settle time."""
    copies = TABLE_COPIES(name, item, chosen, settings)
    for copy in copies:
        copy.loads = {output: 1000.0 for output in copy.loads}
    return copies


TABLE_COPIES = characteriser.table_copies


@pytest.mark.ngspice
@pytest.mark.parametrize("case, stage, measurement", [
    ("short_settle", "screening", "ks_xor2_1_a_0_s0_l0_a_y_delay"),
    ("heavy_tables", "tables", "ks_xor2_1_a_0_s0_l0_a_y_delay"),
])
def test_failed_measurement_fails_the_run_and_writes_nothing(tmp_path, monkeypatch, case, stage, measurement):
    print(f"characterising ks_xor2_1 with {case}, whose {stage} run cannot measure its outputs")
    root = tmp_root(tmp_path)
    if case == "heavy_tables":
        monkeypatch.setattr(characteriser, "table_copies", heavy_table_copies)
    else:
        monkeypatch.setattr(settings_file, "SETTINGS", CASES / "settings" / f"{case}.toml")
    typical = [corner for corner in library.corners(root) if corner.name == "typ_1p20V_27C"]
    with pytest.raises(CharacteriseError) as caught:
        library.run(["ks_xor2_1"], typical, root=root, jobs=1, cells=ROOT / "cells", extract=False)
    message = str(caught.value)
    assert message.startswith(f"{stage} failed: {stage if stage == 'tables' else 'screen'}_typ_1p20V_27C_ks_xor2_1_0: "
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


# Named cells

def named_root(tmp_path, libraries=True):
    """A tree with the sign-off files, the cells, the committed Liberty and the drawn tapfill slice."""
    root = tmp_root(tmp_path)
    shutil.copytree(ROOT / "cells", root / "cells")
    if libraries:
        for path in (ROOT / "lib").glob("*.lib"):
            shutil.copyfile(path, root / "lib" / path.name)
    (root / "build" / "gds").mkdir(parents=True)
    gds = ROOT / "build" / "gds" / "ks_tapfill_1.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; `knit-slice cells build --all` draws it")
    shutil.copyfile(gds, root / "build" / "gds" / "ks_tapfill_1.gds")
    return root


KEPT = ["ks_ppg_1", "ks_regen_1", "ks_xor2_1"]


def test_named_cell_run_keeps_every_other_cells_tables(tmp_path):
    print("characterising ks_tapfill_1 alone at the locked corners and keeping the other cells' committed tables")
    root = named_root(tmp_path)
    written, _ = library.run(["ks_tapfill_1"], library.locked(root), root=root, jobs=1, cells=root / "cells",
                             extract=False)
    assert sorted(str(path) for path in written if str(path).startswith("lib/")) == sorted(
        f"lib/{path.name}" for path in (ROOT / "lib").glob("*.lib"))
    for path in (ROOT / "lib").glob("*.lib"):
        before, after = parse_liberty(path.read_text()), parse_liberty((root / "lib" / path.name).read_text())
        assert [str(cell.args[0]) for cell in after.get_groups("cell")] == sorted(KEPT + ["ks_tapfill_1"])
        for name in KEPT:
            old = [cell for cell in before.get_groups("cell") if str(cell.args[0]) == name]
            new = [cell for cell in after.get_groups("cell") if str(cell.args[0]) == name]
            assert str(old[0]) == str(new[0]), (path.name, name)
    for name in KEPT:
        assert not (root / "verilog" / f"{name}.v").exists()
        assert not (root / "doc" / "datasheets" / f"{name}.md").exists()


def test_named_cell_run_without_earlier_tables_fails(tmp_path):
    print("characterising ks_tapfill_1 alone where no Liberty holds the other cells' tables")
    root = named_root(tmp_path, libraries=False)
    with pytest.raises(CharacteriseError, match=f"the earlier tables of {', '.join(KEPT)} cannot be read .*; "
                                                "characterise every cell$"):
        library.run(["ks_tapfill_1"], library.locked(root), root=root, jobs=1, cells=root / "cells", extract=False)
    assert list((root / "lib").iterdir()) == []


@pytest.mark.parametrize("value, inside", [(0.0011, True), (0.001, False), (0.15, True), (0.1501, False)])
def test_own_max_capacitance_must_lie_inside_its_kind(tmp_path, value, inside):
    found = settings_file.read()
    print(f"limiting a driven output to {value} pF, against loads above {found.loads['driven output'][0]} pF "
          f"and a driven output limit of {found.max_capacitance['driven output']} pF")
    path = tmp_path / "cell.toml"
    path.write_text('function = "buffer"\nsites = 2\nclass = "core"\n[pins]\nA = "gate input"\n'
                    f'Y = "driven output"\n[functions]\nY = "A"\n[max_capacitance]\nY = {value}\n')
    prepared = {"ks_case_1": characteriser.Prepared(cell_description.read(path, "ks_case_1"), None, None)}
    if inside:
        characteriser.check_load_limits(prepared, found)
    else:
        with pytest.raises(characteriser.CharacteriseError, match=f"max_capacitance of Y is {value:g} pF, outside"):
            characteriser.check_load_limits(prepared, found)


@pytest.mark.parametrize("count, size, parts", [(48, 48, [48]), (49, 48, [48, 1]), (97, 48, [48, 48, 1]),
                                                (1, 48, [1]), (3, 1, [1, 1, 1])])
def test_portions_split_in_order_by_a_fixed_size(count, size, parts):
    print(f"splitting {count} copies into decks of at most {size}")
    copies = list(range(count))
    found = characteriser.portions(copies, size)
    assert [len(part) for part in found] == parts
    assert [item for part in found for item in part] == copies


@pytest.mark.parametrize("failures, expected", [
    ("deck_0: measurement failed: a", "deck_0: measurement failed: a"),
    ("deck_0: measurement failed: a\ndeck_1: measurement failed: b",
     "deck_0: measurement failed: a (and 1 more run failed)"),
    ("deck_0: x\ndeck_1: y\ndeck_2: z", "deck_0: x (and 2 more runs failed)"),
])
def test_failures_of_several_runs_end_in_one_line(failures, expected):
    print(f"folding {failures.count(chr(10)) + 1} failed runs into one line")
    assert characteriser.one_line(failures) == expected
