"""Tests of the venv set-up and the end of make ci"""

import fcntl
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "setup"
SPEC = importlib.util.spec_from_file_location("setup_venv", ROOT / "tools" / "setup_venv.py")
tool = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tool)

REQUIREMENT = ">=3.11,<3.12"
PENDING = "knit_slice:liberty  No characteriser exists yet.\n"


def interpreter(command, version):
    return tool.Interpreter(command, version, command)


class FakeMachine:
    """Interpreters by name, and venvs whose bin/python holds the version and base as text"""

    def __init__(self, interpreters, fail=None):
        self.interpreters = {found.command: found for found in interpreters}
        self.fail = fail
        self.commands = []

    def probe(self, command):
        if command in self.interpreters:
            return self.interpreters[command]
        path = Path(command)
        if path.is_file():
            version, base = path.read_text().split()
            return tool.Interpreter(command, tuple(int(part) for part in version.split(".")), base)
        return None

    def run(self, command, what, log, cwd):
        self.commands.append(command)
        if self.fail and self.fail in command:
            raise tool.SetupError(f"{what} failed with exit 1")
        if command[1:3] == ["-m", "venv"]:
            venv = Path(command[3])
            base = next(found for found in self.interpreters.values() if found.executable == command[0])
            (venv / "bin").mkdir(parents=True)
            (venv / "pyvenv.cfg").write_text(f"version = {tool.show(base.version)}\n")
            (venv / "bin" / "python").write_text(f"{tool.show(base.version)} {base.executable}")


def project(tmp_path, text=None):
    root = tmp_path / "project"
    root.mkdir()
    shutil.copy(CASES / "good.toml", root / "pyproject.toml")
    if text is not None:
        (root / "pyproject.toml").write_text(text)
    return root


def plant_venv(venv, version, base):
    (venv / "bin").mkdir(parents=True)
    (venv / "pyvenv.cfg").write_text(f"version = {version}\n")
    (venv / "bin" / "python").write_text(f"{version} {base}")
    (venv / "planted").write_text("left from an earlier venv\n")


# Requirement parsing

@pytest.mark.parametrize("version, allowed", [
    ((3, 10, 99), False),
    ((3, 11, 0), True),
    ((3, 11, 99), True),
    ((3, 12, 0), False),
])
def test_bounds(version, allowed):
    print(f"testing Python {tool.show(version)} against {REQUIREMENT}")
    assert tool.satisfies(version, tool.parse_requirement(REQUIREMENT)) is allowed


@pytest.mark.parametrize("text, version, allowed", [
    ("==3.11.*", (3, 11, 7), True),
    ("==3.11.*", (3, 12, 0), False),
    ("!=3.11.*", (3, 11, 7), False),
    ("~=3.11", (3, 11, 0), True),
    ("~=3.11", (3, 10, 99), False),
    ("~=3.11", (4, 0, 0), False),
    ("==3.11", (3, 11, 0), True),
    ("==3.11", (3, 11, 1), False),
    (">3.11", (3, 11, 0), False),
    ("<=3.11", (3, 11, 0), True),
    ("<=3.11", (3, 11, 1), False),
])
def test_other_operators(text, version, allowed):
    print(f"testing Python {tool.show(version)} against {text}")
    assert tool.satisfies(version, tool.parse_requirement(text)) is allowed


@pytest.mark.parametrize("text, message", [
    ("", "has a clause that cannot be read: ''"),
    (">=3.11;<3.12", "cannot be read: '>=3.11;<3.12'"),
    ("=>3.11", "cannot be read: '=>3.11'"),
    (">=three", "cannot be read: '>=three'"),
    (">=3.11,", "cannot be read: ''"),
    (">=3.*", "puts a wildcard after >="),
    ("~=3", "needs two parts after ~="),
])
def test_garbled_requirement(text, message):
    print(f"parsing the garbled requirement {text!r}")
    with pytest.raises(tool.SetupError, match=message.replace("*", r"\*")):
        tool.parse_requirement(text)


@pytest.mark.parametrize("case, message", [
    (None, "pyproject.toml is missing"),
    ("garbled.toml", "is not valid TOML"),
    ("no_requires.toml", "has no requires-python string in \\[project\\]"),
    ("requires_number.toml", "has no requires-python string in \\[project\\]"),
])
def test_bad_pyproject(tmp_path, case, message):
    print(f"reading the pyproject case {case or 'missing'}")
    path = tmp_path / "pyproject.toml"
    if case:
        shutil.copy(CASES / case, path)
    with pytest.raises(tool.SetupError, match=message):
        tool.read_project(path)


# Interpreter choice

@pytest.mark.parametrize("order", [1, -1])
def test_pick_skips_a_version_outside(order):
    print("picking from python3 at 3.13.5 and python3.11 at 3.11.7 in both orders")
    machine = FakeMachine([interpreter("python3", (3, 13, 5)), interpreter("python3.11", (3, 11, 7))])
    candidates = ["python3", "python3.11"][::order]
    found = tool.pick_interpreter(None, candidates, REQUIREMENT, tool.parse_requirement(REQUIREMENT), machine.probe)
    assert found.command == "python3.11"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_first_that_fits(order):
    print("picking from two interpreters that both fit, in both orders")
    machine = FakeMachine([interpreter("python3", (3, 11, 2)), interpreter("python3.11", (3, 11, 7))])
    candidates = ["python3", "python3.11"][::order]
    found = tool.pick_interpreter(None, candidates, REQUIREMENT, tool.parse_requirement(REQUIREMENT), machine.probe)
    assert found.command == candidates[0]


def test_pick_none_fits():
    print("picking when no interpreter on the list fits")
    machine = FakeMachine([interpreter("python3", (3, 13, 5))])
    with pytest.raises(tool.SetupError) as error:
        tool.pick_interpreter(None, ["nokit", "python3"], REQUIREMENT, tool.parse_requirement(REQUIREMENT),
                              machine.probe)
    assert str(error.value) == ("no Python on PATH satisfies requires-python '>=3.11,<3.12' "
                                "(nokit not found, python3 is 3.13.5); name one with PYTHON=")


def test_requested_outside():
    print("asking for PYTHON at 3.13.5 against >=3.11,<3.12")
    machine = FakeMachine([interpreter("python3.13", (3, 13, 5)), interpreter("python3.11", (3, 11, 7))])
    with pytest.raises(tool.SetupError) as error:
        tool.pick_interpreter("python3.13", ["python3.11"], REQUIREMENT, tool.parse_requirement(REQUIREMENT),
                              machine.probe)
    assert str(error.value) == ("PYTHON=python3.13 is Python 3.13.5, "
                                "which requires-python '>=3.11,<3.12' in pyproject.toml does not allow")


def test_requested_missing():
    print("asking for PYTHON=nokit")
    with pytest.raises(tool.SetupError, match="PYTHON=nokit does not run as a Python interpreter"):
        tool.pick_interpreter("nokit", ["python3.11"], REQUIREMENT, tool.parse_requirement(REQUIREMENT),
                              FakeMachine([]).probe)


def test_requested_wins_over_candidates():
    print("asking for PYTHON at 3.11.2 while python3.11 is 3.11.7")
    machine = FakeMachine([interpreter("python3.11", (3, 11, 7)), interpreter("/usr/bin/python3.11", (3, 11, 2))])
    found = tool.pick_interpreter("/usr/bin/python3.11", ["python3.11"], REQUIREMENT,
                                  tool.parse_requirement(REQUIREMENT), machine.probe)
    assert found.version == (3, 11, 2)


# Venv decisions

STAMP = {"python": "3.11.7", "pip": tool.PIP, "pyproject": "0" * 64}


@pytest.mark.parametrize("current, stamp, action", [
    (None, STAMP, "build"),
    ((3, 13, 5), STAMP, "build"),
    ((3, 11, 2), STAMP, "build"),
    ((3, 11, 7), None, "build"),
    ((3, 11, 7), dict(STAMP, pyproject="1" * 64), "install"),
    ((3, 11, 7), dict(STAMP, pip="0.1"), "install"),
    ((3, 11, 7), STAMP, "keep"),
])
def test_decide(current, stamp, action):
    print(f"deciding on a venv at {current} with stamp {stamp}")
    assert tool.decide(current, (3, 11, 7), stamp, STAMP)[0] == action


def test_wrong_version_is_rebuilt(tmp_path):
    print("setting up over a planted 3.13.5 venv")
    root = project(tmp_path)
    venv = root / ".venv"
    plant_venv(venv, "3.13.5", "python3.13")
    machine = FakeMachine([interpreter("python3.11", (3, 11, 7))])
    tool.set_up(root, venv, None, ["python3.11"], machine.probe, machine.run)
    assert not (venv / "planted").exists()
    assert (venv / "bin" / "python").read_text() == "3.11.7 python3.11"
    assert [command[1:3] for command in machine.commands] == [["-m", "venv"], ["-m", "pip"], ["-m", "pip"]]
    assert machine.commands[1][-1] == f"pip=={tool.PIP}"
    assert machine.commands[2][-2:] == ["-e", ".[test]"]
    assert tool.read_stamp(venv)["python"] == "3.11.7"


@pytest.mark.parametrize("requested, rebuilt", [(None, False), ("python3.11", True)])
def test_venv_that_fits_is_kept_without_python(tmp_path, requested, rebuilt):
    print(f"setting up over a 3.11.2 venv with PYTHON={requested} while python3.11 is 3.11.7")
    root = project(tmp_path)
    venv = root / ".venv"
    machine = FakeMachine([interpreter("python3.11", (3, 11, 2))])
    tool.set_up(root, venv, None, ["python3.11"], machine.probe, machine.run)
    machine.interpreters["python3.11"] = interpreter("python3.11", (3, 11, 7))
    tool.set_up(root, venv, requested, ["python3.11"], machine.probe, machine.run)
    assert len(machine.commands) == (6 if rebuilt else 3)
    assert tool.read_stamp(venv)["python"] == ("3.11.7" if rebuilt else "3.11.2")


def test_matching_stamp_is_kept(tmp_path):
    print("setting up twice, the second time with a matching stamp")
    root = project(tmp_path)
    venv = root / ".venv"
    machine = FakeMachine([interpreter("python3.11", (3, 11, 7))])
    tool.set_up(root, venv, None, ["python3.11"], machine.probe, machine.run)
    assert len(machine.commands) == 3
    tool.set_up(root, venv, None, ["python3.11"], machine.probe, machine.run)
    assert len(machine.commands) == 3


def test_changed_pyproject_reinstalls(tmp_path):
    print("setting up after pyproject.toml gains a line")
    root = project(tmp_path)
    venv = root / ".venv"
    machine = FakeMachine([interpreter("python3.11", (3, 11, 7))])
    tool.set_up(root, venv, None, ["python3.11"], machine.probe, machine.run)
    (venv / "planted").write_text("kept across a reinstall\n")
    with open(root / "pyproject.toml", "a") as handle:
        handle.write('description = "changed"\n')
    tool.set_up(root, venv, None, ["python3.11"], machine.probe, machine.run)
    assert (venv / "planted").exists()
    assert [command[1:3] for command in machine.commands[3:]] == [["-m", "pip"], ["-m", "pip"]]


def test_cut_short_install_is_redone(tmp_path):
    print("setting up with a failing install, then again")
    root = project(tmp_path)
    venv = root / ".venv"
    broken = FakeMachine([interpreter("python3.11", (3, 11, 7))], fail=".[test]")
    with pytest.raises(tool.SetupError, match="installing knit-slice failed"):
        tool.set_up(root, venv, None, ["python3.11"], broken.probe, broken.run)
    assert tool.read_stamp(venv) is None
    (venv / "planted").write_text("left from the failed install\n")
    machine = FakeMachine([interpreter("python3.11", (3, 11, 7))])
    tool.set_up(root, venv, None, ["python3.11"], machine.probe, machine.run)
    assert not (venv / "planted").exists()
    assert len(machine.commands) == 3


def test_refused_python_leaves_venv(tmp_path):
    print("setting up with PYTHON at 3.13.5 over a ready venv")
    root = project(tmp_path)
    venv = root / ".venv"
    machine = FakeMachine([interpreter("python3.11", (3, 11, 7)), interpreter("python3.13", (3, 13, 5))])
    tool.set_up(root, venv, None, ["python3.11"], machine.probe, machine.run)
    before = sorted(path.name for path in venv.iterdir())
    with pytest.raises(tool.SetupError, match="PYTHON=python3.13 is Python 3.13.5"):
        tool.set_up(root, venv, "python3.13", ["python3.11"], machine.probe, machine.run)
    assert sorted(path.name for path in venv.iterdir()) == before
    assert len(machine.commands) == 3


def test_foreign_folder_is_left(tmp_path):
    print("setting up where VENV names a folder that is not a venv")
    root = project(tmp_path)
    venv = root / "cells"
    venv.mkdir()
    (venv / "ks_xor2_1.cdl").write_text("* a schematic\n")
    machine = FakeMachine([interpreter("python3.11", (3, 11, 7))])
    with pytest.raises(tool.SetupError, match="is not a virtual environment, so it is left alone"):
        tool.set_up(root, venv, None, ["python3.11"], machine.probe, machine.run)
    assert (venv / "ks_xor2_1.cdl").exists()


def test_lock_is_exclusive(tmp_path):
    print("holding the set-up lock and trying it from a second handle")
    root = project(tmp_path)
    with tool.locked(root / "pyproject.toml"):
        with open(root / "pyproject.toml", "rb") as other:
            with pytest.raises(BlockingIOError):
                fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
    assert sorted(path.name for path in root.iterdir()) == ["pyproject.toml"]


def test_main_fails_in_one_line(tmp_path, capsys):
    print("running the set-up with PYTHON=nokit")
    root = project(tmp_path)
    assert tool.main(["--root", str(root), "--python", "nokit"]) == 1
    captured = capsys.readouterr()
    assert captured.err == "setup: error: PYTHON=nokit does not run as a Python interpreter\n"
    assert not (root / ".venv").exists()


def test_real_probe(tmp_path):
    print("probing this interpreter and a venv made from it without pip")
    found = tool.probe(sys.executable)
    assert found.version == tuple(sys.version_info[:3])
    venv = tmp_path / "venv"
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(venv)], check=True)
    inside = tool.probe(str(venv / "bin" / "python"))
    assert inside.version == found.version
    assert inside.executable == found.executable != str(venv / "bin" / "python")
    assert tool.probe(str(tmp_path / "nokit")) is None


# End of make ci

def run_ci(tmp_path, stages, pending=True):
    folder = tmp_path / "ci"
    (folder / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    if pending:
        (folder / "signoff" / "pending").write_text(PENDING)
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "CI_STARTED")}
    environment["MAKEFILES"] = str(CASES / "stages.mk")
    result = subprocess.run(["make", "-s", "-C", str(folder), "ci", f"CI_STAGES={stages}"], env=environment,
                            capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


@pytest.mark.parametrize("stages, status, last", [
    ("pass-stage open-signoff", 0, "SIGNOFF OPEN 3 open items"),
    ("pass-stage fail-signoff", 1, "SIGNOFF FAIL 1 check failed"),
    ("error-signoff", 1, "SIGNOFF ERROR the configuration cannot be read"),
    ("partial-signoff", 1, "SIGNOFF PARTIAL drc only"),
    ("crashed-signoff", 1, "ci: knit_slice has no verdict, because signoff run ended without a SIGNOFF line"),
    ("pass-stage fail-stage open-signoff", 1, "ci: knit_slice has no verdict, because stage fail-stage failed"),
    ("pass-stage", 1, "ci: knit_slice has no verdict, because signoff run left no output"),
])
def test_ci_ends_on_verdict(tmp_path, stages, status, last):
    print(f"running make ci with the stand-in stages {stages}")
    code, lines = run_ci(tmp_path, stages)
    assert (code != 0) == bool(status)
    assert lines[-1] == last
    heading = lines.index("ci: open items in signoff/pending")
    assert lines[heading + 1] == PENDING.strip()
    assert lines[heading - 1] == ""
    assert lines[heading - 2].startswith("ci: whole run took ")


def test_ci_stops_at_failed_stage(tmp_path):
    print("running make ci where the first stage fails")
    code, lines = run_ci(tmp_path, "fail-stage pass-stage")
    assert code != 0
    assert any(line.startswith("ci: stage fail-stage failed after ") for line in lines)
    assert "ci: stage pass-stage" not in lines


def test_ci_without_pending(tmp_path):
    print("running make ci with no signoff/pending")
    code, lines = run_ci(tmp_path, "open-signoff", pending=False)
    assert code != 0
    assert lines[-1] == "SIGNOFF OPEN 3 open items"


def test_ci_drops_old_verdict(tmp_path):
    print("running make ci over a verdict left from an earlier run")
    folder = tmp_path / "ci"
    (folder / "build" / "ci").mkdir(parents=True)
    (folder / "build" / "ci" / "knit_slice.signoff").write_text("SIGNOFF PASS from an earlier run\n")
    code, lines = run_ci(tmp_path, "fail-stage")
    assert code != 0
    assert lines[-1] == "ci: knit_slice has no verdict, because stage fail-stage failed"
