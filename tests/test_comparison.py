"""Tests of the comparison page's reports"""

import importlib.util
import json
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "comparison"


def load_study():
    spec = importlib.util.spec_from_file_location("comparison", ROOT / "studies" / "comparison.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


comparison = load_study()
ReportError = comparison.ReportError


def blocks(text):
    """The head of a timing report and its path blocks."""
    head, *paths = re.split(r"(?m)^(?=Startpoint: )", text)
    return head, paths


def with_arrival(block, value):
    """A path block whose arrival and slack are moved to a new arrival time."""
    block = re.sub(r"(?m)^(\s*)\S+(\s+data arrival time)$", lambda m: f"{m.group(1)}{value:.4f}{m.group(2)}", block, count=1)
    return re.sub(r"(?m)^(\s*)-\S+(\s+data arrival time)$", lambda m: f"{m.group(1)}-{value:.4f}{m.group(2)}", block)


# Timing reports


def test_real_report_gives_its_worst_path():
    print("reading the routed baseline's typical timing report")
    liberty, worst = comparison.read_timing(CASES / "timing_typ.rpt")
    assert liberty.endswith("sg13g2_stdcell_typ_1p20V_25C.lib")
    assert (worst.startpoint, worst.endpoint) == ("b[6]", "p[15]")
    assert worst.arrival == pytest.approx(2.4046)
    assert worst.slack == pytest.approx(0.0954)
    assert len(comparison.read_paths((CASES / "timing_typ.rpt").read_text())) == 3


@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_worst_path_is_the_latest_in_either_order(order):
    print(f"picking the worst of two unequal paths, {order}")
    head, paths = blocks((CASES / "timing_typ.rpt").read_text())
    slow, fast = with_arrival(paths[0], 2.5001), with_arrival(paths[1], 2.5000)
    text = head + (slow + fast if order == "slow first" else fast + slow)
    worst = comparison.worst_path(comparison.read_paths(text))
    assert worst.arrival == pytest.approx(2.5001)
    assert worst.endpoint == "p[15]"


def test_no_path_to_choose_from_fails():
    print("picking the worst of no paths")
    with pytest.raises(ReportError, match="no path"):
        comparison.worst_path([])


def garble(text, case):
    head, paths = blocks(text)
    if case == "no arrival":
        paths[1] = re.sub(r"(?m)^.*data arrival time\n", "", paths[1])
    elif case == "word for arrival":
        paths[1] = re.sub(r"(?m)^\s*2\.3763(\s+data arrival time)$", r"   two\1", paths[1], count=1)
    elif case == "no endpoint":
        paths[2] = re.sub(r"(?m)^Endpoint: .*\n", "", paths[2])
    elif case == "no slack":
        paths[0] = re.sub(r"(?m)^.*slack \(MET\)\n", "", paths[0])
    elif case == "zero arrival":
        paths[0] = with_arrival(paths[0], 0.0)
    elif case == "no paths":
        paths = []
    elif case == "no liberty":
        head = head.replace("timing: liberty", "timing: lib")
    elif case == "two liberties":
        head = head + head
    return head + "".join(paths)


@pytest.mark.parametrize("case, message", [
    ("no arrival", "path 2 has no data arrival time"),
    ("word for arrival", "path 2 has no data arrival time"),
    ("no endpoint", "path 3 has no endpoint"),
    ("no slack", "path 1 has no slack"),
    ("zero arrival", "path 1 arrives at 0.0000 ns, which is no delay"),
    ("no paths", "holds no path"),
    ("no liberty", "does not name its Liberty once"),
    ("two liberties", "does not name its Liberty once"),
])
def test_garbled_timing_report_fails(tmp_path, case, message):
    print(f"reading a timing report with {case}")
    path = tmp_path / "timing_typ.rpt"
    path.write_text(garble((CASES / "timing_typ.rpt").read_text(), case))
    with pytest.raises(ReportError, match=re.escape(message)):
        comparison.read_timing(path)


@pytest.mark.parametrize("content", [None, "", "\n  \n"])
def test_missing_or_empty_timing_report_fails(tmp_path, content):
    print(f"reading a timing report that is {'missing' if content is None else 'empty'}")
    path = tmp_path / "timing_typ.rpt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ReportError, match="missing" if content is None else "empty"):
        comparison.read_timing(path)


# Area reports


def test_real_area_report_is_read():
    print("reading the routed baseline's area report")
    area = comparison.read_area(CASES / "area.rpt")
    assert area == {"cells": 682, "fill_cells": 1042, "cell_area_um2": 6845.7312, "core_area_um2": 10287.648}


@pytest.mark.parametrize("change, message", [
    (("area: core_area_um2 10287.6480\n", ""), "has no core_area_um2"),
    (("area: cells 682\n", "area: cells 682\narea: cells 683\n"), "cells is given twice"),
    (("area: cells 682\n", "area: cells many\n"), "cannot read 'area: cells many'"),
    (("area: cells 682\n", "area: cell 682\n"), "cannot read 'area: cell 682'"),
    (("core_area_um2 10287.6480", "core_area_um2 6845.7311"), "within the core area"),
    (("cell_area_um2 6845.7312", "cell_area_um2 0"), "must be positive"),
])
def test_garbled_area_report_fails(tmp_path, change, message):
    print(f"reading an area report expecting '{message}'")
    path = tmp_path / "area.rpt"
    path.write_text((CASES / "area.rpt").read_text().replace(*change))
    with pytest.raises(ReportError, match=re.escape(message)):
        comparison.read_area(path)


def test_cell_area_just_inside_the_core_is_read(tmp_path):
    print("reading an area report whose cells just fill the core")
    path = tmp_path / "area.rpt"
    path.write_text((CASES / "area.rpt").read_text().replace("core_area_um2 10287.6480", "core_area_um2 6845.7312"))
    assert comparison.read_area(path)["core_area_um2"] == 6845.7312


# Whole page


@pytest.fixture()
def inputs(tmp_path):
    """A baseline folder and a cell comparison from the case files."""
    folder = tmp_path / "baseline"
    folder.mkdir()
    for name in ["area.rpt", "timing_typ.rpt", "timing_slow.rpt", "energy.json", "openroad_version.txt", "sta_version.txt"]:
        shutil.copy(CASES / name, folder / name)
    cells = tmp_path / "cells.json"
    shutil.copy(CASES / "cells.json", cells)
    return folder, cells


def test_page_names_a_run_for_every_figure(inputs, tmp_path):
    print("writing the comparison page from the case reports")
    folder, cells = inputs
    out = tmp_path / "comparison.md"
    assert comparison.main(["--baseline", str(folder), "--cells", str(cells), "--out", str(out)]) == 0
    page = out.read_text()
    assert page.startswith("<!-- Generated by studies/comparison.py")
    runs = set(re.findall(r"^\| (B\d|C\d) \|", page, re.MULTILINE))
    for line in page.splitlines():
        if line.startswith("| ") and not line.startswith(("| figure", "| run", "|---")) and line.split(" | ")[0][2:] not in runs:
            assert line.rstrip(" |").split(" | ")[-1] in runs, line
    assert "2.405" in page and "b[6] to p[15]" in page
    assert str(ROOT) not in page


@pytest.mark.parametrize("name", ["area.rpt", "timing_slow.rpt", "energy.json", "sta_version.txt"])
def test_page_is_not_written_without_a_report(inputs, tmp_path, name):
    print(f"writing the comparison page without {name}")
    folder, cells = inputs
    (folder / name).unlink()
    out = tmp_path / "comparison.md"
    assert comparison.main(["--baseline", str(folder), "--cells", str(cells), "--out", str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("change", ["not json", "no ngspice energy", "negative energy", "no corners", "one contender"])
def test_page_is_not_written_from_a_garbled_json(inputs, tmp_path, change):
    print(f"writing the comparison page from JSON with {change}")
    folder, cells = inputs
    energy = json.loads((folder / "energy.json").read_text())
    compared = json.loads(cells.read_text())
    if change == "not json":
        (folder / "energy.json").write_text("{energy")
    elif change == "no ngspice energy":
        del energy["energy_per_multiply_pj"]["ngspice"]
        (folder / "energy.json").write_text(json.dumps(energy))
    elif change == "negative energy":
        energy["energy_per_multiply_pj"]["opensta"] = -1.0
        (folder / "energy.json").write_text(json.dumps(energy))
    elif change == "no corners":
        del compared["corners"]
        cells.write_text(json.dumps(compared))
    elif change == "one contender":
        compared["area_um2"].pop(next(iter(compared["area_um2"])))
        cells.write_text(json.dumps(compared))
    out = tmp_path / "comparison.md"
    assert comparison.main(["--baseline", str(folder), "--cells", str(cells), "--out", str(out)]) == 1
    assert not out.exists()


def test_a_failed_write_ends_in_one_line(inputs, tmp_path, capsys):
    print("writing the comparison page under a regular file")
    folder, cells = inputs
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    out = blocker / "doc" / "comparison.md"
    assert comparison.main(["--baseline", str(folder), "--cells", str(cells), "--out", str(out)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "cannot write the page (Not a directory)" in error[0], error
