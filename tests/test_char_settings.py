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


def dump(data):
    """TOML text for a settings table of plain values and one level of tables."""
    lines = [f"{key(name)} = {literal(value)}" for name, value in data.items() if not isinstance(value, dict)]
    for name, value in data.items():
        if isinstance(value, dict):
            lines.append(f"[{key(name)}]")
            lines += [f"{key(inner)} = {literal(item)}" for inner, item in value.items()]
    return "\n".join(lines) + "\n"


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
    assert found.slews == (0.01, 0.03, 0.08, 0.2, 0.5)
    assert found.loads == {"pass output": (0.001, 0.003, 0.008, 0.02, 0.04),
                           "driven output": (0.001, 0.006, 0.02, 0.06, 0.15)}
    assert (found.reference_slew, found.reference_load) == (0.03, 0.003)
    assert (found.start, found.settle, found.max_step) == (0.05, 3.0, 0.005)
    assert found.screen_point("pass output") == (0.08, 0.008)
    assert found.screen_point("driven output") == (0.08, 0.02)
    assert settings.Settings.ramp(0.03) == pytest.approx(0.05, rel=1e-12)
    assert found.stop == pytest.approx(0.05 + 0.5 / 0.6 + 3.0, rel=1e-12)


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
    path = variant(tmp_path, put(("slews",), [1e-6, 0.03, 0.08, 0.2, 0.5]))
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
    fails(tmp_path, put(("transient", "stop"), 4.0), "transient holds exactly a start, a settle and a max_step")
    fails(tmp_path, drop(("transient", "settle")), "transient holds exactly a start, a settle and a max_step")


@pytest.mark.parametrize("path, value", [(("reference", "slew"), 0.6), (("reference", "load"), 0.05)],
                         ids=["slew", "load"])
def test_reference_outside_the_table_fails(tmp_path, path, value):
    print(f"reading {label(path)} = {value}, past the end of its table axis")
    fails(tmp_path, put(path, value), f"{label(path)} {value:g} lies outside the ")


@pytest.mark.parametrize("path, value", [(("reference", "slew"), 0.5), (("reference", "slew"), 0.01),
                                         (("reference", "load"), 0.001), (("reference", "load"), 0.04)],
                         ids=["slew_last", "slew_first", "load_first", "load_last"])
def test_reference_on_the_table_edge_reads(tmp_path, path, value):
    print(f"reading {label(path)} = {value}, on the end of its table axis")
    assert getattr(settings.read(variant(tmp_path, put(path, value))), f"reference_{path[1]}") == value


# Keys and output kinds

@pytest.mark.parametrize("name", ["slews", "loads", "reference", "transient"])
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
