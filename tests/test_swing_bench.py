"""Tests of the swing bench figures"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from knit_slice.layout.kit import read_toml
from knit_slice.spice.corners import locked_corners, number
from knit_slice.spice.errors import SpiceError
from knit_slice.spice.kit import kit_files
from knit_slice.spice.measures import FAILED, RESULT, SECTION
from knit_slice.spice.run import GUARD_SECONDS, ngspice_command

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "knit_slice.toml"
BENCH = "xor_swing"
FIGURE = "swing_miss_mv"

# Levels in printed order and by rail
LEVELS = ["y_ab00", "yn_ab00", "y_ab01", "yn_ab01", "y_ab11", "yn_ab11", "y_ab10", "yn_ab10"]
LOW = ["y_ab00", "yn_ab01", "y_ab11", "yn_ab10"]
HIGH = ["yn_ab00", "y_ab01", "yn_ab11", "y_ab10"]
FIGURES = LEVELS + ["vdd_end", "low_max_mv", "high_min_mv", "high_drop_mv", FIGURE]

# Margins about the limit in mV
STEP = 0.1
TOLERANCE = 1e-3

# Pair a low and a high level in each run past the limit, the low one further past in two runs and the high one in two
PAST_PAIRS = [
    (("y_ab00", 2 * STEP), ("y_ab01", STEP)),
    (("yn_ab01", STEP), ("yn_ab00", 2 * STEP)),
    (("y_ab11", 2 * STEP), ("yn_ab11", STEP)),
    (("yn_ab10", STEP), ("y_ab10", 2 * STEP)),
]

# Stop inside the last windows, where each window still reads a level and only the supply reading is out of the run
CUT_STOP = "12.9n"

# Set each level off its rail by its own parameter. Y_N decodes A_N and B_N, so a wrong complement drive reads as a miss.
# Ripple each offset between none and all of it every 200 ps, so that a window reads it only at its worst point.
STAND_IN = """\
.subckt ks_xor2_1 A A_N B B_N {outputs} VDD VSS
.func ripple(offset) {{offset*max(0, min(1, 3*sin(time*31.4159265e9)))}}
BY Y VSS V = (v(A,VSS) > v(VDD,VSS)/2) ? ((v(B,VSS) > v(VDD,VSS)/2) ? ripple(o_y_ab11) : v(VDD,VSS) - ripple(o_y_ab10))
+ : ((v(B,VSS) > v(VDD,VSS)/2) ? v(VDD,VSS) - ripple(o_y_ab01) : ripple(o_y_ab00))
BYN Y_N VSS V = (v(A_N,VSS) > v(VDD,VSS)/2) ? ((v(B_N,VSS) > v(VDD,VSS)/2) ? v(VDD,VSS) - ripple(o_yn_ab00) : ripple(o_yn_ab01))
+ : ((v(B_N,VSS) > v(VDD,VSS)/2) ? ripple(o_yn_ab10) : v(VDD,VSS) - ripple(o_yn_ab11))
.ends
"""


@dataclass
class Run:
    folder: Path
    figures: dict
    failed: list


def spec_rows():
    """The bench row, the one limit of the spec rows on its swing figure and the first corner they name."""
    data = read_toml(SIGNOFF, "signoff configuration", SpiceError)
    benches = [row for row in data.get("bench", []) if row.get("name") == BENCH]
    assert len(benches) == 1, f"{SIGNOFF}: {len(benches)} [[bench]] rows named {BENCH}"
    figure = f"{BENCH}.{FIGURE}"
    specs = [row for row in data.get("spec", []) if row.get("figure") == figure]
    assert specs, f"{SIGNOFF}: no [[spec]] row on {figure}"
    limits = {row.get("max") for row in specs}
    assert all(number(limit) and limit > 0 for limit in limits), f"{SIGNOFF}: {figure} limits {limits}"

    # Hold every row on the figure to one limit, since each pair of cases straddles one
    assert len(limits) == 1, f"{SIGNOFF}: the rows on {figure} differ in max ({sorted(limits)})"
    corners = specs[0].get("corners")
    assert isinstance(corners, list) and corners, f"{SIGNOFF}: spec {specs[0].get('name')} names no corners"
    return benches[0], float(limits.pop()), corners[0]


def read_figures(folder, stdout, stderr):
    """Every line of the measurement section, with None for a figure that does not read as a number."""
    figures = {}
    lines = stdout.split(SECTION, 1)[1].splitlines() if SECTION in stdout else []
    for line in lines:
        line = line.strip()
        if not line:
            continue
        if line.startswith("Total "):
            break
        match = RESULT.match(line)
        assert match, f"{folder}: unparsed line in the measurement section: {line!r}"
        name = match.group(1).lower()
        assert name not in figures, f"{folder}: {name} appears twice"
        try:
            value = float(match.group(2))
        except ValueError:
            value = None
        figures[name] = value if value is not None and math.isfinite(value) else None
    return figures, [name.lower() for name in FAILED.findall(stdout + "\n" + stderr)]


class Bench:
    """The committed bench run on the stand-in, each case run once in its own folder."""

    def __init__(self, run_dir):
        row, self.limit, corner_name = spec_rows()
        self.path = ROOT / row["deck"]
        self.text = self.path.read_text()
        self.corner = locked_corners({"spec": corner_name})["spec"]
        self.kit = kit_files()
        self.run_dir = run_dir
        self.runs = {}

    def deck(self, offsets, inverted, stop):
        # Substitute the supply, failing on any other placeholder
        assert "{vdd}" in self.text, f"{self.path}: no {{vdd}} placeholder"
        body = self.text.replace("{vdd}", f"{self.corner.vdd:g}")
        assert "{" not in body, f"{self.path}: a placeholder other than {{vdd}}"

        # Cut the transient short when asked
        if stop:
            body, count = re.subn(r"(?im)^(\.tran\s+\S+\s+)\S+", rf"\g<1>{stop}", body)
            assert count == 1, f"{self.path}: {count} .tran lines"

        outputs = "Y_N Y" if inverted else "Y Y_N"
        parameters = " ".join(f"o_{level}={offsets.get(level, 0.0) / 1000:.9g}" for level in LEVELS)
        return "\n".join([
            f"* {BENCH} on a stand-in of ks_xor2_1",
            f".lib {self.kit.models} {self.corner.models}",
            f".temp {self.corner.temperature:g}",
            f".include {self.kit.stdcell}",
            f".param {parameters}",
            STAND_IN.format(outputs=outputs),
            ".control",
            "set num_threads=1",
            ".endc",
            body,
        ])

    def run(self, name, offsets=None, inverted=False, stop=None):
        if name in self.runs:
            return self.runs[name]
        offsets = offsets or {}
        assert set(offsets) <= set(LEVELS), f"unknown levels {sorted(set(offsets) - set(LEVELS))}"

        # Run beside the kit's .spiceinit with one thread
        folder = self.run_dir / name
        folder.mkdir(parents=True)
        shutil.copyfile(self.kit.spiceinit, folder / ".spiceinit")
        (folder / "deck.cir").write_text(self.deck(offsets, inverted, stop))
        environment = dict(os.environ, PDK=self.kit.name, PDK_ROOT=str(self.kit.root), OMP_NUM_THREADS="1")
        process = subprocess.run(ngspice_command(), cwd=folder, env=environment, capture_output=True, text=True,
                                 timeout=GUARD_SECONDS)
        (folder / "ngspice.log").write_text(process.stdout)
        (folder / "ngspice_stderr.log").write_text(process.stderr)
        assert process.returncode == 0, f"ngspice exited with {process.returncode} in {folder}"
        figures, failed = read_figures(folder, process.stdout, process.stderr)
        self.runs[name] = Run(folder, figures, failed)
        return self.runs[name]

    def measured(self, name, offsets=None, inverted=False):
        """A full run, which must print every figure as a number and fail no measurement."""
        run = self.run(name, offsets, inverted)
        assert not run.failed, f"{run.folder}: failed measurements {run.failed}"
        assert sorted(run.figures) == sorted(FIGURES), f"{run.folder}: figures {sorted(run.figures)}"
        unread = [name for name, value in run.figures.items() if value is None]
        assert not unread, f"{run.folder}: figures that are not numbers {unread}"
        return run.figures

    def miss(self, figures, level):
        """How far a level sits from its rail, in mV."""
        rail = 0.0 if level in LOW else self.corner.vdd
        return abs(figures[level] - rail) * 1000


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench(tmp_path_factory.mktemp("swing_bench"))


def near(value):
    return pytest.approx(value, abs=TOLERANCE, rel=0)


def past_run(bench, pair):
    (low, low_step), (high, high_step) = pair
    assert low in LOW and high in HIGH, pair
    offsets = {low: bench.limit + low_step, high: bench.limit + high_step}
    return offsets, bench.measured(f"past_{low}_{high}", offsets)


@pytest.mark.ngspice
def test_levels_at_their_rails_give_no_miss(bench):
    print("running the swing bench on a stand-in with all eight levels at their rails")
    figures = bench.measured("rails")
    for level in LEVELS:
        assert bench.miss(figures, level) == near(0.0), level
    assert figures["vdd_end"] == pytest.approx(bench.corner.vdd, abs=1e-6, rel=0)
    for name in ("low_max_mv", "high_drop_mv", FIGURE):
        assert figures[name] == near(0.0), name


@pytest.mark.ngspice
def test_every_level_just_inside_the_limit_stays_inside(bench):
    print(f"running the swing bench with all eight levels {STEP} mV inside the spec limit of {bench.limit:g} mV")
    inside = bench.limit - STEP
    figures = bench.measured("inside", {level: inside for level in LEVELS})
    for level in LEVELS:
        assert bench.miss(figures, level) == near(inside), level
    for name in ("low_max_mv", "high_drop_mv", FIGURE):
        assert figures[name] == near(inside), name
    assert figures[FIGURE] <= bench.limit


@pytest.mark.ngspice
@pytest.mark.parametrize("pair", PAST_PAIRS, ids=[f"{low[0]}-{high[0]}" for low, high in PAST_PAIRS])
def test_each_level_just_past_the_limit_moves_its_own_figures(bench, pair):
    (low, _), (high, _) = pair
    print(f"running the swing bench with {low} and {high} just past the spec limit and the other levels at their rails")
    offsets, figures = past_run(bench, pair)
    for level in LEVELS:
        assert bench.miss(figures, level) == near(offsets.get(level, 0.0)), level
    assert figures["low_max_mv"] == near(offsets[low])
    assert figures["high_drop_mv"] == near(offsets[high])
    assert figures["low_max_mv"] > bench.limit and figures["high_drop_mv"] > bench.limit
    assert figures[FIGURE] > bench.limit


@pytest.mark.ngspice
def test_unequal_misses_give_the_larger_in_both_orders(bench):
    print("reading swing_miss_mv where the low level misses more, then where the high level misses more")
    orders = set()
    for pair in PAST_PAIRS:
        offsets, figures = past_run(bench, pair)
        (low, _), (high, _) = pair
        assert offsets[low] != offsets[high]
        orders.add("low" if offsets[low] > offsets[high] else "high")
        assert figures[FIGURE] == near(max(offsets.values())), f"{low} {offsets[low]:g}, {high} {offsets[high]:g}"
    assert orders == {"low", "high"}


@pytest.mark.ngspice
def test_an_inverted_cell_misses_by_about_the_supply(bench):
    print("running the swing bench on a stand-in with Y and Y_N swapped")
    figures = bench.measured("inverted", inverted=True)
    supply = 1000 * bench.corner.vdd
    for level in LEVELS:
        assert bench.miss(figures, level) == pytest.approx(supply, abs=1.0, rel=0), level
    for name in ("low_max_mv", "high_drop_mv", FIGURE):
        assert figures[name] == pytest.approx(supply, abs=1.0, rel=0), name


@pytest.mark.ngspice
def test_a_run_cut_short_fails_its_figure(bench):
    print(f"running the swing bench with the transient stopped at {CUT_STOP}, inside the last windows")
    run = bench.run("cut", stop=CUT_STOP)
    unread = [level for level in LEVELS if run.figures.get(level) is None]
    assert not unread, f"{run.folder}: levels that do not read {unread}"
    assert run.figures.get(FIGURE) is None, f"{run.folder}: {FIGURE} reads {run.figures.get(FIGURE)}"
    assert run.figures.get("high_drop_mv") is None
    assert "vdd_end" in run.failed, f"{run.folder}: failed measurements {run.failed}"
