"""Tests of the swing deck writer"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from knit_slice.characterise.arcs import cell_logic
from knit_slice.characterise.characteriser import legal_expressions
from knit_slice.layout import cell as cell_description
from knit_slice.spice.corners import locked_corners
from knit_slice.spice.kit import kit_files
from knit_slice.spice.measures import FAILED, RESULT, SECTION
from knit_slice.spice.run import GUARD_SECONDS, ngspice_command

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "swing_deck.py"
sys.path.insert(0, str(ROOT / "tools"))
import swing_deck  # noqa: E402

CELLS = ["ks_ppg_1", "ks_regen_1"]

# Hold Y off its low rail by o_low and Y_N off its high rail by o_high
STAND_IN = """\
.subckt ks_regen_1 A Y Y_N VDD VSS
BY Y VSS V = (v(A,VSS) > v(VDD,VSS)/2) ? v(VDD,VSS) : o_low
BYN Y_N VSS V = (v(A,VSS) > v(VDD,VSS)/2) ? 0 : v(VDD,VSS) - o_high
.ends
"""


def logic(name):
    spec = cell_description.read(ROOT / "cells" / name / "cell.toml", name)
    return cell_logic(spec, legal_expressions(ROOT).get(name))


@pytest.mark.parametrize("name", CELLS)
def test_walk_holds_every_legal_state_and_returns_to_the_first(name):
    found = logic(name)
    states = swing_deck.walk(found)
    print(f"{name}: walking {len(found.states)} legal states and the first again")
    assert [state for state, _ in states] == found.states + found.states[:1]
    for state, levels in states:
        assert levels == {output: int(found.functions[output](state)) for output in found.outputs}


def test_ppg_walk_has_24_states_and_never_raises_x_with_x2():
    states = swing_deck.walk(logic("ks_ppg_1"))
    print("checking that no state of the PPG's walk has X and X2 both high")
    assert len(states) == 25
    assert not any(state["X"] and state["X2"] for state, _ in states)


@pytest.mark.parametrize("name", CELLS)
def test_committed_deck_is_current(name):
    print(f"comparing benches/{name}_swing.sp with what tools/swing_deck.py writes")
    result = subprocess.run([sys.executable, str(TOOL), "--check", name], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0


def test_deck_measures_each_output_in_each_state():
    text = swing_deck.deck("ks_ppg_1")
    print("counting the PPG deck's level measures")
    assert len(re.findall(r"(?m)^\.meas tran pp_s\d+ (?:min|max) v\(pp\) ", text)) == 25
    assert len(re.findall(r"(?m)^XDUT ", text)) == 1 and len(re.findall(r"(?m)^XLPP\d ", text)) == 4


def test_balanced_covers_every_name_once():
    names = [f"n{index}" for index in range(7)]
    found = swing_deck.balanced("max", names)
    print(f"nesting seven names: {found}")
    assert sorted(re.findall(r"n\d", found)) == names and found.count("max(") == 6


@pytest.mark.parametrize("name, message", [("ks_nokit_1", "the cell description is missing"),
                                           ("ks_tapfill_1", "ks_tapfill_1 has no outputs")])
def test_cell_without_outputs_or_description_fails(name, message):
    print(f"writing the swing deck of {name}")
    result = subprocess.run([sys.executable, str(TOOL), name], capture_output=True, text=True, cwd=ROOT)
    print(result.stderr)
    assert result.returncode == 1 and message in result.stderr
    assert not (ROOT / "benches" / f"{name}_swing.sp").exists()


def run_stand_in(folder, low, high):
    """The committed regen deck on a stand-in whose levels miss their rails by the given mV."""
    kit = kit_files()
    corner = locked_corners({"spec": "slow_1p08V_m40C"})["spec"]
    body = (ROOT / "benches" / "ks_regen_1_swing.sp").read_text()
    folder.mkdir(parents=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.cir").write_text("\n".join([
        "* regen swing deck on a stand-in", f".lib {kit.models} {corner.models}", f".temp {corner.temperature:g}",
        f".include {kit.stdcell}", f".param vdd={corner.vdd:g} o_low={low / 1000:.9g} o_high={high / 1000:.9g}",
        STAND_IN,
        ".control", "set num_threads=1", ".endc", body]))
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.root), OMP_NUM_THREADS="1")
    process = subprocess.run(ngspice_command(), cwd=folder, env=environment, capture_output=True, text=True,
                             timeout=GUARD_SECONDS)
    assert process.returncode == 0, f"ngspice exited with {process.returncode} in {folder}"
    assert not FAILED.findall(process.stdout + process.stderr), f"{folder}: a measure failed"
    figures = {}
    for line in process.stdout.split(SECTION, 1)[1].splitlines():
        match = RESULT.match(line.strip())
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


@pytest.mark.ngspice
@pytest.mark.parametrize("low, high", [(30.0, 20.0), (20.0, 30.0)])
def test_swing_miss_takes_the_worse_rail_in_either_order(tmp_path, low, high):
    print(f"running the regen swing deck on a stand-in {low} mV off its low rail and {high} mV off its high rail")
    figures = run_stand_in(tmp_path / "run", low, high)
    assert figures["low_max_mv"] == pytest.approx(low, abs=1e-3)
    assert figures["high_drop_mv"] == pytest.approx(high, abs=1e-3)
    assert figures["swing_miss_mv"] == pytest.approx(max(low, high), abs=1e-3)
