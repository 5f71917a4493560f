"""Tests of the characterise command as a user runs it"""

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from knit_slice import processes
from knit_slice.characterise import library
from knit_slice.characterise.characteriser import CharacteriseError
from knit_slice.spice.errors import SpiceError
from knit_slice.spice.kit import kit_files, temperature_range

ROOT = Path(__file__).resolve().parent.parent
FAKES = ROOT / "tests" / "cases" / "char_command"
EXTRACTED = ROOT / "build" / "extracted"
COMMAND = [sys.executable, "-m", "knit_slice.cli", "char"]
WAIT = 30.0


def log(message):
    print(f"char command: {message}", flush=True)


@pytest.fixture
def fakes(tmp_path):
    """An environment whose ngspice and signoff are the stand-ins, with a log of every call."""
    if not (EXTRACTED / "ks_xor2_1.spice").is_file():
        pytest.fail(f"{EXTRACTED}/ks_xor2_1.spice is missing; `signoff extract signoff/knit_slice.toml` writes it")
    calls = tmp_path / "calls.log"
    calls.touch()
    environment = dict(os.environ, PATH=f"{FAKES}:{os.environ['PATH']}", KNIT_FAKE_LOG=str(calls),
                       KNIT_FAKE_EXTRACTED=str(EXTRACTED))
    return environment, calls


def start(arguments, environment):
    """Start knit-slice char in a session of its own, so that a signal to its group reaches nothing else."""
    log(f"starting knit-slice char {' '.join(arguments)}")
    return subprocess.Popen([*COMMAND, *arguments], cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, start_new_session=True)


def calls_of(path, program):
    return [line.split() for line in Path(path).read_text().splitlines() if line.startswith(program + " ")]


def wait_for(condition, what):
    deadline = time.monotonic() + WAIT
    while time.monotonic() < deadline:
        if condition():
            return
        time.sleep(0.1)
    pytest.fail(f"{what} did not happen within {WAIT:g} s")


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    try:
        state = Path(f"/proc/{pid}/stat").read_text().split(")")[-1].split()[0]
    except OSError:
        return False
    return state != "Z"


def finish(process):
    try:
        stdout, stderr = process.communicate(timeout=WAIT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        pytest.fail(f"knit-slice char did not end within {WAIT:g} s")
    return process.returncode, stdout, stderr


def stop_and_check(process, calls, send, status, name):
    """Wait for the first ngspice run, send the signal, and check that the command ends cleanly at once."""
    wait_for(lambda: calls_of(calls, "ngspice"), "the first ngspice run")
    started = calls_of(calls, "ngspice")
    pid = int(started[0][1])
    log(f"sending {name} while ngspice {pid} runs")
    began = time.monotonic()
    send(process)
    code, stdout, stderr = finish(process)
    took = time.monotonic() - began
    log(f"ended with {code} after {took:.2f} s")
    assert code == status, stderr
    assert took < 5.0, f"the command took {took:.1f} s to stop"
    lines = stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in stderr, stderr
    assert f"stopped by {name}" in lines[0]
    assert not alive(pid), f"ngspice {pid} outlived the command"

    # Give a queued run time to start, had one been let through
    time.sleep(1.0)
    assert len(calls_of(calls, "ngspice")) == 1, Path(calls).read_text()
    run_dir = ROOT / "build" / "char" / f"run{process.pid}"
    assert not run_dir.exists(), f"{run_dir} was left behind"


SIGNALS = {
    "sigint_to_the_command": (lambda item: item.send_signal(signal.SIGINT), 130, "SIGINT"),
    "ctrl_c_to_the_group": (lambda item: os.killpg(item.pid, signal.SIGINT), 130, "SIGINT"),
    "sigterm_to_the_command": (lambda item: item.send_signal(signal.SIGTERM), 143, "SIGTERM"),
}


@pytest.mark.parametrize("way", list(SIGNALS))
def test_a_stop_kills_the_running_run_and_starts_no_queued_one(fakes, way):
    environment, calls = fakes
    send, status, name = SIGNALS[way]
    process = start(["--corner", "typ", "--temp", "27,125", "--jobs", "1", "--no-install"], environment)
    stop_and_check(process, calls, send, status, name)


def test_two_runs_in_one_checkout_extract_and_simulate_apart(fakes):
    environment, calls = fakes
    first = start(["--corner", "typ", "--temp", "27", "--jobs", "1", "--no-install"], environment)
    second = start(["--corner", "typ", "--temp", "27", "--jobs", "1", "--no-install"], environment)
    try:
        wait_for(lambda: len(calls_of(calls, "ngspice")) == 2, "an ngspice run of each command")
        extractions = calls_of(calls, "signoff")
        runs = calls_of(calls, "ngspice")
        log(f"{len(extractions)} extractions and {len(runs)} ngspice runs")

        # Each command extracts into, and includes from, its own run folder
        for process in (first, second):
            folder = str(ROOT / "build" / "char" / f"run{process.pid}")
            targets = [call[call.index("--to") + 1] for call in extractions if folder + "/" in " ".join(call)]
            assert targets == [f"{folder}/extracted"], extractions
            includes = [call[3:] for call in runs if call[2].startswith(folder + "/")]
            assert len(includes) == 1 and len(includes[0]) == 1, runs
            assert includes[0][0].startswith(f"{folder}/extracted/") and includes[0][0].endswith(".spice"), runs
    finally:
        for process in (first, second):
            process.send_signal(signal.SIGINT)
        for process in (first, second):
            code, _, stderr = finish(process)
            assert code == 130, stderr


@pytest.mark.parametrize("arguments, message", [
    (["--temp", ""], "--temp gives no temperature"),
    (["--corner", ""], "--corner gives no corner kind"),
    (["--corner", "typ,"], "has an empty item"),
    (["--temp", "400"], "400 C lies outside the -40 C to 125 C"),
    (["--temp=-300"], "-300 C lies outside the -40 C to 125 C"),
    (["--temp", "126"], "126 C lies outside"),
    (["--temp", "-41"], "-41 C lies outside"),
    (["--corner", "typ", "--temp", "150"], "not a stretch point"),
    (["--temp", "hot"], "is not a number"),
    (["nokit_cell"], "unknown cell nokit_cell"),
    (["--jobs", "0"], "--jobs must be a whole number from 1"),
    (["--jobs", "-2"], "--jobs must be a whole number from 1"),
])
def test_bad_arguments_are_refused_before_any_work(fakes, arguments, message):
    environment, calls = fakes
    began = time.monotonic()
    code, stdout, stderr = finish(start([*arguments, "--no-install"], environment))
    log(f"{' '.join(arguments)!r}: {code}, {stderr.strip()}")
    assert code == 1
    assert message in stderr and len(stderr.strip().splitlines()) == 1, stderr
    assert not calls_of(calls, "signoff"), "the command extracted before refusing"
    assert time.monotonic() - began < 10.0


@pytest.mark.parametrize("arguments", [["--temp", "-40"], ["--temp", "125"], ["--corner", "slow", "--temp", "150"]])
def test_temperatures_at_the_ends_of_the_range_and_the_stretch_point_are_run(fakes, arguments):
    environment, calls = fakes
    environment = dict(environment, KNIT_FAKE_EXTRACT="fail")
    code, stdout, stderr = finish(start([*arguments, "--no-install"], environment))
    log(f"{' '.join(arguments)}: reached extraction, {stderr.strip()}")
    assert code == 1 and "stand-in extraction refused" in stderr, stderr
    assert len(calls_of(calls, "signoff")) == 1
    if "150" in arguments:
        assert "stretch point of the specification" in stdout, stdout


@pytest.mark.parametrize("arguments", [["--corner", "typ,slow"], ["--temp", "-40,27,125"]])
def test_a_run_with_either_option_does_not_install(fakes, arguments):
    environment, calls = fakes
    environment = dict(environment, KNIT_FAKE_EXTRACT="fail")
    code, stdout, stderr = finish(start(arguments, environment))
    log(f"{' '.join(arguments)}: {stdout.strip().splitlines()[0]}")
    assert code == 1
    assert "--corner or --temp was given, so everything is written under build/" in stdout


# Parsers and checks

def test_kinds_and_temperatures_parse():
    log("reading --corner and --temp")
    assert library.parse_kinds(" typ , slow") == ["typ", "slow"]
    assert library.parse_temperatures("-40, 27,125,150.5") == [-40.0, 27.0, 125.0, 150.5]
    for text in ("", " ", ","):
        with pytest.raises(CharacteriseError):
            library.parse_kinds(text)
        with pytest.raises(CharacteriseError):
            library.parse_temperatures(text)
    with pytest.raises(CharacteriseError, match="empty item"):
        library.parse_kinds("slow,,typ")
    with pytest.raises(CharacteriseError, match="not a number"):
        library.parse_temperatures("27,,125")


def test_job_counts_and_names_are_checked():
    log("checking job counts and cell names")
    library.check_request(["ks_xor2_1"], 1, ROOT / "cells")
    for jobs in (0, -2, 1.5, True, None):
        with pytest.raises(CharacteriseError, match="--jobs"):
            library.check_request(["ks_xor2_1"], jobs, ROOT / "cells")
    with pytest.raises(CharacteriseError, match="unknown cell nokit_cell"):
        library.check_request(["ks_xor2_1", "nokit_cell"], 2, ROOT / "cells")
    with pytest.raises(CharacteriseError, match="no cell"):
        library.check_request([], 2, ROOT / "cells")


def test_the_kit_models_state_one_temperature_range(tmp_path):
    log("reading the temperature range of the kit's model files")
    assert temperature_range(kit_files().models.parent) == (-40.0, 125.0)

    # Refuse a folder with no range, two ranges, an empty range, or no folder
    (tmp_path / "a.lib").write_text("* Temperature range: -40C ... +125C\n")
    (tmp_path / "b.lib").write_bytes("* Temperature range: -40\u00b0C ... +125\u00b0C\n".encode("latin-1"))
    assert temperature_range(tmp_path) == (-40.0, 125.0)
    (tmp_path / "c.lib").write_text("* Temperature range: -55C ... +125C\n")
    with pytest.raises(SpiceError, match="more than one temperature range"):
        temperature_range(tmp_path)
    (tmp_path / "c.lib").write_text("* Temperature range: 125C ... -40C\n")
    for path in (tmp_path / "a.lib", tmp_path / "b.lib"):
        path.unlink()
    with pytest.raises(SpiceError, match="empty"):
        temperature_range(tmp_path)
    (tmp_path / "c.lib").write_text("* no range here\n")
    with pytest.raises(SpiceError, match="states a temperature range"):
        temperature_range(tmp_path)
    with pytest.raises(SpiceError, match="missing"):
        temperature_range(tmp_path / "nokit")


def test_stretch_points_come_from_the_stretch_rows():
    log("reading the stretch points of the sign-off configuration")
    shipped = library.locked(ROOT)
    points = library.stretch_points(ROOT, shipped)
    assert points == {("mos_ss", 1.08, 150.0)}
    slow_150 = library.corners(ROOT, ["slow"], [150.0])
    notes = library.check_temperatures(slow_150, ROOT, shipped, kit_files().models.parent)
    assert list(notes) == ["slow_1p08V_150C"] and "stretch point" in notes["slow_1p08V_150C"]
    assert library.check_temperatures(shipped, ROOT, shipped, kit_files().models.parent) == {}


# Child processes

def test_a_stopped_group_kills_its_children_and_starts_no_more(tmp_path):
    log("stopping a group of sleeping children")
    group = processes.Group()
    results = []

    def sleeper():
        try:
            results.append(group.run(["sleep", "30"], cwd=tmp_path))
        except processes.Stopped as error:
            results.append(error)

    import threading
    workers = [threading.Thread(target=sleeper) for _ in range(2)]
    for worker in workers:
        worker.start()
    wait_for(lambda: len(group.live) == 2, "two live children")
    pids = [process.pid for process in group.live]
    began = time.monotonic()
    group.stop()
    for worker in workers:
        worker.join(WAIT)
    assert time.monotonic() - began < 5.0
    assert all(isinstance(item, processes.Stopped) for item in results), results
    assert not any(alive(pid) for pid in pids)
    with pytest.raises(processes.Stopped, match="not started"):
        group.run(["true"])


def test_a_child_past_its_time_out_is_killed(tmp_path):
    log("timing out a sleeping child")
    with pytest.raises(subprocess.TimeoutExpired):
        processes.run(["sleep", "30"], cwd=tmp_path, timeout=0.5)
    done = processes.run([sys.executable, "-c", "print('ran')"], cwd=tmp_path)
    assert done.returncode == 0 and done.stdout == "ran\n"


def test_a_function_that_differs_from_the_model_stops_char_before_any_work(tmp_path):
    log("characterising a copy of ks_xor2_1 whose Y_N function equals Y")
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / "ks_xor2_1", cells / "ks_xor2_1")
    description = cells / "ks_xor2_1" / "cell.toml"
    description.write_text(description.read_text().replace('Y_N = "!((A & !A_N) ^ (B & !B_N))"',
                                                          'Y_N = "(A & !A_N) ^ (B & !B_N)"'))
    with pytest.raises(CharacteriseError, match="the function of Y_N gives 0 at A=0 A_N=1 B=0 B_N=1"):
        library.check_request(["ks_xor2_1"], 1, cells)


def test_a_temperature_list_that_starts_with_a_minus_sign_is_read():
    from knit_slice.cli import joined_temperatures
    log("joining --temp to a list that starts with a minus sign")
    assert joined_temperatures(["--temp", "-40,27,125", "ks_xor2_1"]) == ["--temp=-40,27,125", "ks_xor2_1"]
    assert joined_temperatures(["--temp", "-40"]) == ["--temp=-40"]
    assert joined_temperatures(["--temp", "27", "--jobs", "-2"]) == ["--temp", "27", "--jobs", "-2"]
    assert joined_temperatures(["--temp", "--no-install"]) == ["--temp", "--no-install"]
    assert joined_temperatures(["--temp"]) == ["--temp"]


# Extraction

def test_extraction_writes_into_the_given_folder_and_fails_in_one_line(fakes, tmp_path, monkeypatch):
    from knit_slice.spice.extract import extract
    environment, calls = fakes
    for key in ("PATH", "KNIT_FAKE_LOG", "KNIT_FAKE_EXTRACTED"):
        monkeypatch.setenv(key, environment[key])
    log("extracting ks_xor2_1 with the stand-in signoff")
    folder = extract(ROOT, ["ks_xor2_1"], tmp_path / "run", jobs=2, report=log)
    assert folder == tmp_path / "run" / "extracted" and (folder / "ks_xor2_1.spice").is_file()
    call = calls_of(calls, "signoff")[0]
    assert call[call.index("--out") + 1] == str(tmp_path / "run" / "signoff") and call[-2:] == ["-j", "2"]

    # Refuse a failed extraction, a hung one and a missing signoff
    monkeypatch.setenv("KNIT_FAKE_EXTRACT", "fail")
    with pytest.raises(SpiceError, match="^signoff extract exited with 1: signoff: stand-in extraction refused$"):
        extract(ROOT, ["ks_xor2_1"], tmp_path / "again", report=log)
    hung = tmp_path / "hung"
    hung.mkdir()
    (hung / "signoff").write_text("#!/bin/sh\nsleep 30\n")
    (hung / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{hung}:{os.environ['PATH']}")
    with pytest.raises(SpiceError, match="did not finish within 0.5 s"):
        extract(ROOT, ["ks_xor2_1"], tmp_path / "hung_run", report=log, guard=0.5)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="signoff is not on PATH"):
        extract(ROOT, ["ks_xor2_1"], tmp_path / "none", report=log)


def test_a_stretch_row_with_an_unknown_corner_or_no_configuration_fails(tmp_path):
    log("reading stretch points from a configuration that names nokit_corner, and from none")
    shipped = library.locked(ROOT)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "knit_slice.toml").write_text(
        '[[spec]]\nname = "hot"\nstretch = true\ncorners = ["nokit_corner"]\nat = {temp = [150]}\n')
    with pytest.raises(CharacteriseError, match="stretch row hot names corner nokit_corner, which is not locked"):
        library.stretch_points(tmp_path, shipped)
    with pytest.raises(CharacteriseError, match="sign-off configuration is missing"):
        library.stretch_points(tmp_path / "none", shipped)

    # Read a row without corners as reaching every locked corner
    (tmp_path / "signoff" / "knit_slice.toml").write_text(
        '[[spec]]\nname = "hot"\nstretch = true\nat = {temp = [150]}\n')
    assert library.stretch_points(tmp_path, shipped) == {("mos_tt", 1.2, 150.0), ("mos_ss", 1.08, 150.0)}


def test_folders_go_on_a_stop_and_stay_on_a_failure(tmp_path):
    log("leaving a block by Interrupted, KeyboardInterrupt and an ordinary error")
    for stop in (processes.Interrupted(signal.SIGTERM), KeyboardInterrupt()):
        folder = tmp_path / type(stop).__name__
        (folder / "deck").mkdir(parents=True)
        with pytest.raises(type(stop)):
            with processes.removed_when_stopped(folder, tmp_path / "never_made"):
                raise stop
        assert not folder.exists()
    kept = tmp_path / "failed"
    kept.mkdir()
    with pytest.raises(RuntimeError):
        with processes.removed_when_stopped(kept):
            raise RuntimeError("a failed run keeps its folder for reading")
    assert kept.is_dir()
