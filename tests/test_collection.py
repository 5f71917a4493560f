"""Tests of the test suite without the kit"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def pytest_run(tmp_path, *arguments):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_every_module_collects_without_the_kit(tmp_path):
    print("collecting every test with PDK_ROOT at an empty folder")
    run = pytest_run(tmp_path, "--collect-only", "tests")
    assert run.returncode == 0, run.stdout + run.stderr
    summary = run.stdout.strip().splitlines()[-1]
    assert re.fullmatch(r"\d+ tests collected in [\d.]+s", summary), summary


def test_a_kit_test_fails_alone_with_a_clear_message(tmp_path):
    print("running a kit test and the schematic tests with PDK_ROOT at an empty folder")
    run = pytest_run(tmp_path, "tests/test_original.py::test_kit_fillers_are_read_from_the_kit_lef",
                     "tests/test_schematic.py")
    assert run.returncode == 1
    summary = run.stdout.strip().splitlines()[-1]
    assert summary.startswith("1 failed, ") and " passed" in summary, run.stdout
    assert f"{tmp_path / 'ihp-sg13g2'}: the kit is not installed; set PDK_ROOT to the folder that holds ihp-sg13g2" \
        in run.stdout
