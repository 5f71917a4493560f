"""Tests of the kit rule import"""

import importlib.util
import json
import os
import re
import stat
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"
SPEC = importlib.util.spec_from_file_location("import_rules", ROOT / "tools" / "import_rules.py")
tool = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tool)

PREVIOUS = "# rule table from an earlier run\n"

FAILURES = [
    ("garbled.json", "not a JSON rule table"),
    ("no_drc_rules.json", "no 'drc_rules' table"),
    ("value_text.json", "rule Cnt_a has no numeric value ('0.16')"),
    ("value_marker_lowercase.json", "rule LBE_h has no numeric value ('no value')"),
    ("value_null.json", "rule M1_a has no numeric value (None)"),
    ("value_boolean.json", "rule Gat_a has no numeric value (True)"),
    ("value_nan.json", "rule Cnt_a has no numeric value (nan)"),
    ("value_huge_integer.json", f"rule AFil_g_w has no numeric value (1{'0' * 400})"),
    ("value_long_number.json", "not a JSON rule table (Exceeds the limit (4300 digits)"),
    ("missing_gat_a.json", "rule Gat_a is missing"),
    ("name_dotted.json", "rule name 'M1.a' is not usable as a key"),
    ("name_accented.json", "rule name 'M1_\u00e9' is not usable as a key"),
    ("duplicate_rule.json", "rule Cnt_a is given more than once"),
    ("duplicate_unread_rule.json", "rule AFil_g_w is given more than once"),
    ("duplicate_rules.json", "rules Cnt_a, M1_a are given more than once"),
    ("duplicate_table.json", "key drc_rules is given more than once"),
    ("grid_zero.json", "rule grid is 0 um, not a positive whole number of nanometres"),
    ("grid_negative.json", "rule grid is -0.005 um, not a positive whole number of nanometres"),
    ("grid_tenth_nm.json", "rule grid is 0.0001 um, not a positive whole number of nanometres"),
    ("grid_part_nm.json", "rule grid is 0.0015 um, not a positive whole number of nanometres"),
    ("grid_past_bound.json", "rule grid is 0.011 um, above the 0.01 um bound for the grid"),
    ("length_zero.json", "rule Cnt_a is 0 um, not a positive length"),
    ("length_negative.json", "rule Cnt_a is -0.16 um, not a positive length"),
    ("length_160um.json", "rule Cnt_a is 160 um, above the 3.78 um row height of the slice template"),
    ("length_past_bound.json", "rule M1_e_cr is 3.785 um, above the 3.78 um row height of the slice template"),
    ("length_off_grid.json", "rule Cnt_a is 0.162 um, off the 0.005 um grid"),
    ("area_zero.json", "rule Act_d is 0.0 um^2, not a positive area"),
    ("area_negative.json", "rule pSD_k is -0.25 um^2, not a positive area"),
    ("area_past_bound.json", "rule pSD_k is 1.001 um^2, above the 1.0 um^2 bound for a needed area"),
    ("area_off_step.json", "rule Act_d is 0.1225 um^2, not a whole number of 0.001 um^2"),
]

# Tables at or inside each limit, with the rule that sits there
PASSES = [
    ("grid_one_nm.json", "grid", 0.001),
    ("grid_at_bound.json", "grid", 0.01),
    ("length_at_bound.json", "M1_e_cr", 3.78),
    ("area_least.json", "M1_d", 0.001),
    ("area_at_bound.json", "pSD_k", 1.0),
    ("unread_rules.json", "Ant_a", 200),
    ("unread_rules.json", "AFil_h", 0.0),
    ("unread_rules.json", "Pad_i", -1.5),
]


def kit_root():
    return os.environ.get("PDK_ROOT") or tool.DEFAULT_PDK_ROOT


def rules_in_use():
    sources = list((ROOT / "knit_slice").rglob("*.py")) + list((ROOT / "cells").glob("*/layout.py"))
    names = set()
    for path in sources:
        names.update(re.findall(r'\b(?:r|rule|rules)\("(\w+)"\)', path.read_text()))
    return names


def prepare(tmp_path, existing):
    folder = tmp_path / "out"
    folder.mkdir()
    output = folder / "rules.toml"
    if existing:
        output.write_text(PREVIOUS)
    return output


def assert_untouched(output, existing):
    names = sorted(path.name for path in output.parent.iterdir())
    if existing:
        assert output.read_text() == PREVIOUS
        assert names == ["rules.toml"]
    else:
        assert names == []


def mode_of(path):
    return stat.S_IMODE(path.stat().st_mode)


# Kit table

def test_kit_table_holds_every_rule_in_use():
    print("reading the kit's rule table")
    table, open_rules = tool.read_table(tool.kit_table(kit_root()))
    used = rules_in_use()
    assert {"grid", "Cnt_a", "Cnt_c", "M1_a", "M1_b", "Gat_a", "pSD_k", "NW_d"} <= used
    assert sorted(used - set(table)) == []
    assert "LBE_h" in open_rules


def test_every_rule_in_use_has_a_kind():
    print("comparing the rules the package reads with the tool's needed rules")
    assert sorted(rules_in_use() ^ set(tool.NEEDED)) == []
    assert set(tool.NEEDED.values()) == {"grid", "length", "area"}
    assert sorted(name for name, kind in tool.NEEDED.items() if kind == "area") == ["Act_d", "M1_d", "pSD_k"]
    assert [name for name, kind in tool.NEEDED.items() if kind == "grid"] == ["grid"]


def test_main_writes_the_kit_table(tmp_path):
    print("importing the kit's table into a fresh file")
    output = tmp_path / "rules.toml"
    assert tool.main(["--output", str(output)]) == 0
    data = tomllib.loads(output.read_text())
    raw = json.loads(tool.kit_table(kit_root()).read_text())["drc_rules"]
    assert data["kit"] == "ihp-sg13g2"
    assert data["rules"] == {name: value for name, value in raw.items() if value != "No value"}
    assert output.read_bytes() == (ROOT / "knit_slice" / "rules.toml").read_bytes()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["rules.toml"]


def test_committed_table_is_the_tools_output():
    print("comparing knit_slice/rules.toml with a fresh render of the kit's table")
    table, open_rules = tool.read_table(tool.kit_table(kit_root()))
    assert (ROOT / "knit_slice" / "rules.toml").read_text() == tool.render(table, open_rules)


# Limits

@pytest.mark.parametrize("case, name, value", PASSES, ids=[f"{case}-{name}" for case, name, _ in PASSES])
def test_rule_at_its_limit_is_copied(tmp_path, case, name, value):
    print(f"importing {case}, which holds {name} = {value}")
    output = tmp_path / "rules.toml"
    assert tool.main(["--table", str(CASES / case), "--output", str(output)]) == 0
    raw = json.loads((CASES / case).read_text())["drc_rules"]
    data = tomllib.loads(output.read_text())
    assert data["rules"][name] == value and type(data["rules"][name]) is type(value)
    assert data["rules"] == {rule: number for rule, number in raw.items() if number != "No value"}


# Open rules

def test_open_rule_is_accepted_and_named_in_the_header(tmp_path):
    print("importing a small table with one rule marked No value")
    output = tmp_path / "rules.toml"
    assert tool.main(["--table", str(CASES / "good.json"), "--output", str(output)]) == 0
    text = output.read_text()
    header = [line for line in text.splitlines() if line.startswith("#")]
    assert header[0] == "# Generated by tools/import_rules.py from the kit's KLayout DRC rule table"
    assert "# The kit gives no value for LBE_h." in header
    raw = json.loads((CASES / "good.json").read_text())["drc_rules"]
    data = tomllib.loads(text)
    assert data["rules"] == {name: value for name, value in raw.items() if name != "LBE_h"}
    assert data["rules"]["AFil_g_w"] == 800 and isinstance(data["rules"]["AFil_g_w"], int)


# Failures

@pytest.mark.parametrize("existing", [False, True], ids=["no_output", "old_output"])
@pytest.mark.parametrize("case, message", FAILURES, ids=[case for case, _ in FAILURES])
def test_bad_table_fails_and_writes_nothing(tmp_path, capsys, case, message, existing):
    print(f"importing {case}")
    source = CASES / case
    output = prepare(tmp_path, existing)
    assert tool.main(["--table", str(source), "--output", str(output)]) == 1
    assert f"import_rules: error: {source}: {message}" in capsys.readouterr().err
    assert_untouched(output, existing)


@pytest.mark.parametrize("existing", [False, True], ids=["no_output", "old_output"])
def test_missing_table_fails_and_writes_nothing(tmp_path, capsys, existing):
    print("importing a table that does not exist")
    source = tmp_path / "absent.json"
    output = prepare(tmp_path, existing)
    assert tool.main(["--table", str(source), "--output", str(output)]) == 1
    assert f"import_rules: error: {source}: the kit's rule table is missing" in capsys.readouterr().err
    assert_untouched(output, existing)


def test_unset_pdk_root_reads_the_default_kit(tmp_path, monkeypatch):
    print("importing with PDK_ROOT unset, from /opt/pdk")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert tool.kit_table(None) == Path("/opt/pdk") / "ihp-sg13g2" / tool.TABLE
    output = tmp_path / "rules.toml"
    assert tool.main(["--output", str(output)]) == 0
    assert output.read_text() == (ROOT / "knit_slice" / "rules.toml").read_text()


def test_pdk_root_without_the_kit_fails(tmp_path, capsys, monkeypatch):
    print("importing with PDK_ROOT at a folder that holds only nokit")
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    output = prepare(tmp_path, existing=False)
    assert tool.main(["--output", str(output)]) == 1
    expected = tmp_path / "ihp-sg13g2" / tool.TABLE
    assert f"import_rules: error: {expected}: the kit's rule table is missing" in capsys.readouterr().err
    assert_untouched(output, existing=False)


def test_table_without_a_primitive_rule_fails(tmp_path, capsys):
    print("importing a table without Cnt_c")
    source = CASES / "missing_cnt_c.json"
    output = prepare(tmp_path, existing=False)
    assert tool.main(["--table", str(source), "--output", str(output)]) == 1
    assert f"import_rules: error: {source}: rule Cnt_c is missing" in capsys.readouterr().err
    assert_untouched(output, existing=False)


@pytest.mark.parametrize("existing", [False, True], ids=["no_output", "old_output"])
def test_output_that_is_a_folder_fails_and_leaves_nothing(tmp_path, capsys, existing):
    print("importing good.json onto a path that is a folder")
    folder = tmp_path / "out"
    folder.mkdir()
    output = folder / "rules.toml"
    output.mkdir()
    if existing:
        (output / "kept").write_text(PREVIOUS)
    assert tool.main(["--table", str(CASES / "good.json"), "--output", str(output)]) == 1
    assert f"import_rules: error: {output}: cannot write the rule table (" in capsys.readouterr().err
    assert sorted(path.name for path in folder.iterdir()) == ["rules.toml"]
    assert sorted(path.name for path in output.iterdir()) == (["kept"] if existing else [])


# File mode

@pytest.mark.parametrize("mode", [0o644, 0o640, 0o664], ids=["644", "640", "664"])
def test_rewrite_keeps_the_file_mode(tmp_path, mode):
    print(f"importing good.json over a rules.toml of mode {mode:o}")
    output = prepare(tmp_path, existing=True)
    output.chmod(mode)
    assert tool.main(["--table", str(CASES / "good.json"), "--output", str(output)]) == 0
    assert mode_of(output) == mode
    assert output.read_text().startswith("# Generated by tools/import_rules.py")
    assert sorted(path.name for path in output.parent.iterdir()) == ["rules.toml"]


@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o027, 0o640), (0o077, 0o600)], ids=["022", "027", "077"])
def test_new_file_takes_the_umask(tmp_path, umask, mode):
    print(f"importing good.json into a new rules.toml under umask {umask:03o}")
    output = prepare(tmp_path, existing=False)
    previous = os.umask(umask)
    try:
        assert tool.main(["--table", str(CASES / "good.json"), "--output", str(output)]) == 0
    finally:
        os.umask(previous)
    assert mode_of(output) == mode
    assert sorted(path.name for path in output.parent.iterdir()) == ["rules.toml"]
