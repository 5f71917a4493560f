"""Tests of the characterisation settings"""

import copy
import json
import math
import re
import tomllib

import pytest

from knit_slice.characterise import settings
from knit_slice.characterise.settings import SettingsError


def committed():
    with open(settings.SETTINGS, "rb") as stream:
        return tomllib.load(stream)


def literal(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(literal(item) for item in value) + "]"
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    if isinstance(value, (int, float)):
        return repr(value)
    return json.dumps(value)


def key(name):
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else json.dumps(name)


def dump(data, prefix=()):
    """TOML text for a settings table of plain values and nested tables."""
    lines = [f"{key(name)} = {literal(value)}" for name, value in data.items() if not isinstance(value, dict)]
    for name, value in data.items():
        if isinstance(value, dict):
            lines.append(f"[{'.'.join(key(part) for part in (*prefix, name))}]")
            lines.append(dump(value, (*prefix, name)).rstrip("\n"))
    return "\n".join(line for line in lines if line) + "\n"


def variant(tmp_path, change):
    """A copy of the committed settings with one change."""
    data = copy.deepcopy(committed())
    change(data)
    path = tmp_path / "settings.toml"
    path.write_text(dump(data))
    return path


def fails(tmp_path, change, problem):
    path = variant(tmp_path, change)
    with pytest.raises(SettingsError, match=f"^{re.escape(str(path))}: {problem}"):
        settings.read(path)


def put(path, value):
    def change(data):
        *tables, last = path
        target = data
        for name in tables:
            target = target[name]
        target[last] = value
    return change


def drop(path):
    def change(data):
        *tables, last = path
        target = data
        for name in tables:
            target = target[name]
        del target[last]
    return change


AXES = [("slews",), ("loads", "pass output"), ("loads", "driven output")]


def axis_of(path):
    data = committed()
    for name in path:
        data = data[name]
    return data


def label(path):
    return ".".join(path)


# Committed file

def test_committed_settings_read():
    print("reading the committed characterisation settings")
    found = settings.read()
    assert found.path == settings.SETTINGS
    assert found.slews == (0.01, 0.04, 0.12, 0.35, 1.0)
    assert found.loads == {"pass output": (0.001, 0.003, 0.008, 0.02, 0.04),
                           "driven output": (0.001, 0.006, 0.02, 0.06, 0.15)}
    assert (found.reference_slew, found.reference_load) == (0.03, 0.003)
    assert (found.start, found.settle, found.max_step) == (0.05, 3.0, 0.005)
    assert found.screen_points("pass output") == [(0, 0, 0.01, 0.001), (0, 4, 0.01, 0.04), (4, 0, 1.0, 0.001),
                                                  (4, 4, 1.0, 0.04), (2, 2, 0.12, 0.008)]
    assert found.screen_points("driven output")[-1] == (2, 2, 0.12, 0.02)
    assert found.within == 0.05
    assert found.max_transition == {"gate input": 1.0, "pass input": 0.6}
    assert found.max_capacitance == {"pass output": 0.015, "driven output": 0.15}
    assert found.chain_start_slew == 0.15
    assert found.min_capacitance("pass output") == 0.001
    assert found.stop == pytest.approx(0.05 + found.ramp(1.0) + 3.0, rel=1e-12)


def test_edge_has_the_slew_between_its_20_and_80_percent_points():
    print("scaling the settings' waveform to slews of 0.04 ns and 1 ns")
    found = settings.read()
    for slew in (0.04, 1.0):
        edge = found.edge(slew)
        times = [time for time, _ in edge]
        shares = [share for _, share in edge]
        low, high = (settings.interpolate(shares, times, share) for share in (0.2, 0.8))
        assert high - low == pytest.approx(slew, rel=1e-9)
        assert edge[0] == (0.0, 0.0) and shares[-1] == 1.0
        assert found.ramp(slew) == times[-1]


def test_straight_edge_lasts_its_slew_over_six_tenths(tmp_path):
    print("reading a straight waveform and checking its 0% to 100% time")
    found = settings.read(variant(tmp_path, put(("waveform", "points"), [[-1.0, 0.0], [1.0, 1.0]])))
    assert found.ramp(0.03) == pytest.approx(0.05, rel=1e-9)


def test_dumped_copy_reads_as_the_committed_file(tmp_path):
    print("reading an unchanged copy written by the test's own TOML writer")
    assert settings.read(variant(tmp_path, lambda data: None)).loads == settings.read().loads


# Axes

@pytest.mark.parametrize("path", AXES, ids=label)
@pytest.mark.parametrize("count", [4, 6])
def test_axis_of_the_wrong_length_fails(tmp_path, path, count):
    print(f"reading {label(path)} with {count} points")
    values = axis_of(path)
    values = values[:4] if count == 4 else values + [values[-1] * 2]
    fails(tmp_path, put(path, values), f"{re.escape(label(path))} needs 5 points")


@pytest.mark.parametrize("path", AXES, ids=label)
@pytest.mark.parametrize("how", ["equal", "falling"])
def test_axis_that_does_not_rise_fails(tmp_path, path, how):
    print(f"reading {label(path)} with two {how} points")
    values = list(axis_of(path))
    values[3] = values[2] if how == "equal" else values[2] * 0.99
    fails(tmp_path, put(path, values), f"{re.escape(label(path))} does not rise point by point")


@pytest.mark.parametrize("path", AXES, ids=label)
@pytest.mark.parametrize("value", [0, 0.0, -0.001, True, "0.01", math.inf, math.nan])
def test_axis_value_that_is_not_a_positive_number_fails(tmp_path, path, value):
    print(f"reading {label(path)} with a first point of {value!r}")
    values = list(axis_of(path))
    values[0] = value
    fails(tmp_path, put(path, values), f"{re.escape(label(path))} holds .*, which is not a positive number")


@pytest.mark.parametrize("path", AXES, ids=label)
def test_axis_that_is_not_a_list_fails(tmp_path, path):
    print(f"reading {label(path)} as a single number")
    fails(tmp_path, put(path, 0.01), f"{re.escape(label(path))} needs 5 points")


def test_smallest_positive_axis_values_read(tmp_path):
    print("reading a slew axis that starts just above zero")
    path = variant(tmp_path, put(("slews",), [1e-6, 0.04, 0.12, 0.35, 1.0]))
    assert settings.read(path).slews[0] == 1e-6


# Reference point and transient timing

SCALARS = [("reference", "slew"), ("reference", "load"), ("transient", "start"), ("transient", "settle"),
           ("transient", "max_step")]


@pytest.mark.parametrize("path", SCALARS, ids=label)
@pytest.mark.parametrize("value", [0, -0.001, True, False, "1", math.inf])
def test_scalar_that_is_not_a_positive_number_fails(tmp_path, path, value):
    print(f"reading {label(path)} = {value!r}")
    fails(tmp_path, put(path, value), f"{re.escape(label(path))} is not a positive number")


def test_reference_with_an_extra_key_fails(tmp_path):
    print("reading a reference table that also holds an edge")
    fails(tmp_path, put(("reference", "edge"), 1), "reference holds exactly a slew and a load")


def test_reference_without_its_load_fails(tmp_path):
    print("reading a reference table with no load")
    fails(tmp_path, drop(("reference", "load")), "reference holds exactly a slew and a load")


def test_transient_with_an_extra_or_missing_key_fails(tmp_path):
    print("reading transient tables with a stop added and with settle removed")
    fails(tmp_path, put(("transient", "stop"), 4.0), "transient holds exactly a start, a settle, a max_step and copies")
    fails(tmp_path, drop(("transient", "settle")), "transient holds exactly a start, a settle, a max_step and copies")


@pytest.mark.parametrize("value", [0, -1, 2.5, True, "48"])
def test_copies_that_is_not_a_whole_number_above_zero_fails(tmp_path, value):
    print(f"reading transient.copies = {value!r}")
    fails(tmp_path, put(("transient", "copies"), value), "transient.copies is not a whole number above 0")


def test_one_copy_per_deck_reads(tmp_path):
    print("reading transient.copies = 1, the least")
    assert settings.read(variant(tmp_path, put(("transient", "copies"), 1))).copies == 1


@pytest.mark.parametrize("path, value", [(("reference", "slew"), 1.01), (("reference", "load"), 0.05)],
                         ids=["slew", "load"])
def test_reference_outside_the_table_fails(tmp_path, path, value):
    print(f"reading {label(path)} = {value}, past the end of its table axis")
    fails(tmp_path, put(path, value), f"{label(path)} {value:g} lies outside the ")


@pytest.mark.parametrize("path, value", [(("reference", "slew"), 1.0), (("reference", "slew"), 0.01),
                                         (("reference", "load"), 0.001), (("reference", "load"), 0.04)],
                         ids=["slew_last", "slew_first", "load_first", "load_last"])
def test_reference_on_the_table_edge_reads(tmp_path, path, value):
    print(f"reading {label(path)} = {value}, on the end of its table axis")
    assert getattr(settings.read(variant(tmp_path, put(path, value))), f"reference_{path[1]}") == value


# Keys and output kinds

@pytest.mark.parametrize("name", ["slews", "loads", "reference", "waveform", "side_states", "limits", "transient"])
def test_missing_key_fails(tmp_path, name):
    print(f"reading settings without {name}")
    fails(tmp_path, drop((name,)), f"no {name}$")


def test_unknown_key_fails(tmp_path):
    print("reading settings with an unknown key corners")
    fails(tmp_path, put(("corners",), 3), "unknown key corners$")


def test_load_kind_that_is_not_an_output_kind_fails(tmp_path):
    print("reading loads with an axis for a gate input")
    fails(tmp_path, put(("loads", "gate input"), [0.001, 0.002, 0.003, 0.004, 0.005]),
          "loads names 'gate input', which is not one of pass output, driven output")


def test_missing_output_kind_fails(tmp_path):
    print("reading loads without the driven output axis")
    fails(tmp_path, drop(("loads", "driven output")), "loads has no axis for a driven output$")


def test_loads_that_are_not_a_table_fail(tmp_path):
    print("reading loads as a list of numbers")
    fails(tmp_path, put(("loads",), [0.001, 0.002, 0.003, 0.004, 0.005]), "loads is not a table of output kinds$")


# Missing and garbled files

def test_missing_file_fails(tmp_path):
    print("reading settings from a file that does not exist")
    path = tmp_path / "nosuch.toml"
    with pytest.raises(SettingsError, match=f"^{re.escape(str(path))}: the characterisation settings is missing$"):
        settings.read(path)


def test_garbled_file_fails(tmp_path):
    print("reading settings from a file that is not TOML")
    path = tmp_path / "settings.toml"
    path.write_text("slews = [0.01, 0.03\n")
    with pytest.raises(SettingsError, match=f"^{re.escape(str(path))}: cannot read the characterisation settings"):
        settings.read(path)


# Waveform

@pytest.mark.parametrize("points, problem", [
    ([[0.0, 0.0]], "is not a list of"),
    ([[0.0, 0.0], [1.0]], "is not a list of"),
    ([[0.0, 0.0], [1.0, "1"]], "is not a list of"),
    ([[0.0, 0.0], [0.0, 1.0]], "do not rise in both time and share"),
    ([[0.0, 0.0], [1.0, 0.5], [2.0, 0.5], [3.0, 1.0]], "do not rise in both time and share"),
    ([[0.0, 0.1], [1.0, 1.0]], "run from share 0.1 to 1.0, not 0 to 1"),
    ([[0.0, 0.0], [1.0, 0.9]], "run from share 0.0 to 0.9, not 0 to 1"),
], ids=["one_point", "short_pair", "text", "equal_times", "flat_share", "late_start", "early_end"])
def test_bad_waveform_fails(tmp_path, points, problem):
    print(f"reading the waveform points {points}")
    fails(tmp_path, put(("waveform", "points"), points), f"waveform.points {re.escape(problem)}")


# Side states and limits

@pytest.mark.parametrize("value", [0, 1, 1.5, -0.05, True])
def test_side_state_share_outside_zero_to_one_fails(tmp_path, value):
    print(f"reading side_states.within = {value!r}")
    fails(tmp_path, put(("side_states", "within"), value), "side_states.within is")


def test_side_states_with_an_extra_key_fails(tmp_path):
    print("reading side_states with a third share")
    fails(tmp_path, put(("side_states", "near"), 0.02), "side_states holds exactly the shares within and same")


@pytest.mark.parametrize("value, problem", [(0, "side_states.same is not a positive number"),
                                            (-0.01, "side_states.same is not a positive number"),
                                            (0.05, "side_states.same 0.05 is not below side_states.within 0.05"),
                                            (0.0501, "side_states.same 0.0501 is not below side_states.within 0.05")])
def test_same_share_not_below_within_fails(tmp_path, value, problem):
    print(f"reading side_states.same = {value!r} against within 0.05")
    fails(tmp_path, put(("side_states", "same"), value), re.escape(problem))


def test_same_share_just_below_within_reads(tmp_path):
    print("reading side_states.same = 0.0499, just below within")
    assert settings.read(variant(tmp_path, put(("side_states", "same"), 0.0499))).same == 0.0499


@pytest.mark.parametrize("path, value, problem", [
    (("limits", "max_transition", "gate input"), 1.0001, "lies outside the slews"),
    (("limits", "max_transition", "pass input"), 0.01, "lies outside the slews"),
    (("limits", "max_capacitance", "pass output"), 0.0401, "lies outside the pass output loads"),
    (("limits", "max_capacitance", "driven output"), 0.001, "lies outside the driven output loads"),
    (("limits", "chain_start_slew"), 0.6001, "is above the pass input max_transition"),
], ids=["gate_past_axis", "pass_on_first_slew", "pass_load_past_axis", "driven_on_first_load", "start_past_pass"])
def test_limit_just_past_its_bound_fails(tmp_path, path, value, problem):
    print(f"reading {label(path)} = {value}, just past its bound")
    fails(tmp_path, put(path, value), f"{re.escape(label(path))} {value:g} {problem}")


@pytest.mark.parametrize("path, value", [
    (("limits", "max_transition", "gate input"), 1.0), (("limits", "max_capacitance", "pass output"), 0.04),
    (("limits", "chain_start_slew"), 0.6)], ids=["gate_on_axis_end", "pass_load_on_axis_end", "start_on_pass"])
def test_limit_on_its_bound_reads(tmp_path, path, value):
    print(f"reading {label(path)} = {value}, on its bound")
    settings.read(variant(tmp_path, put(path, value)))


def test_limits_naming_an_unknown_kind_fail(tmp_path):
    print("reading max_transition with an entry for a driven output")
    fails(tmp_path, put(("limits", "max_transition", "driven output"), 0.5),
          "limits.max_transition gives exactly gate input, pass input")
