"""Tests of failed writes in the commands and studies"""

import errno
import importlib.util
from pathlib import Path

import pytest

from knit_slice.spice.deck import deck
from knit_slice.spice.errors import SpiceError
from knit_slice.spice.kit import kit_files
from knit_slice.spice.run import run_decks
from knit_slice.views.tables import END, START, TableError, update_readme

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def blocker(tmp_path):
    """A regular file, under which no folder can be made."""
    path = tmp_path / "file"
    path.write_text("not a folder\n")
    return path


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in text, text
    return lines[0]


def test_a_run_folder_that_cannot_be_made_fails_once(blocker):
    print("running two decks in a run folder under a regular file")
    decks = [deck(f"deck{index}", "empty deck", None, [], [".meas tran t find time at=1n"], 1e-12, 1e-9)
             for index in range(2)]
    with pytest.raises(SpiceError) as caught:
        run_decks(decks, blocker / "run", kit_files(), 2)
    assert one_line(str(caught.value)) == f"{blocker / 'run'}: cannot make the run folder (Not a directory)"


def test_review_cases_ends_a_failed_write_in_one_line(blocker, capsys):
    print("running the review cases into a run folder under a regular file")
    study = load("review_cases")
    assert study.main(["--run-dir", str(blocker / "run")]) == 1
    line = one_line(capsys.readouterr().err)
    assert line.startswith("review_cases: FAIL:") and "cannot make the run folder (Not a directory)" in line


def test_power_check_ends_a_failed_write_in_one_line(blocker, capsys):
    print("writing the power check's JSON under a regular file")
    study = load("power_check")
    assert study.main(["--out", str(blocker / "out" / "power_check.json"), "--run-dir", str(blocker / "run")]) == 1
    line = one_line(capsys.readouterr().err)
    assert line.startswith("power_check: FAIL:") and "cannot write there (Not a directory)" in line


def test_cells_table_ends_a_failed_write_in_one_line(tmp_path, monkeypatch):
    print("writing the cell tables into a README whose write is refused")
    readme = tmp_path / "README.md"
    readme.write_text(f"{START}\nold\n{END}\n")

    def refuse(self, *args, **kwargs):
        raise PermissionError(errno.EACCES, "Permission denied", str(self))

    monkeypatch.setattr(Path, "write_text", refuse)
    with pytest.raises(TableError) as caught:
        update_readme("new block", readme)
    assert one_line(str(caught.value)) == f"{readme}: cannot write the README (Permission denied)"
