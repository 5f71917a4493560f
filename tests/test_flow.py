"""Tests of the OpenROAD flow set-up and its driver"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
TEMPLATE = tomllib.loads((ROOT / "knit_slice" / "template.toml").read_text())
SIGNOFF = tomllib.loads((ROOT / "signoff" / "knit_slice.toml").read_text())
DESIGNS = ["block", "baseline"]
RESULTS = {
    "synth": "1_synth.odb",
    "floorplan": "2_floorplan.odb",
    "place": "3_place.odb",
    "cts": "4_cts.odb",
    "route": "5_route.odb",
    "finish": "6_final.gds",
}
FINAL = ["6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"]


def settings(design):
    """The exported variables of a design's config.mk and the shared common.mk, joined over continuation lines."""
    config = (FLOW / design / "config.mk").read_text()
    assert "include $(KNIT_ROOT)/flow/common.mk" in config
    text = ((FLOW / "common.mk").read_text() + config).replace("\\\n", " ")
    found = {}
    for line in text.splitlines():
        match = re.match(r"export (\w+) *:?= *(.*)", line)
        if match:
            found[match.group(1)] = match.group(2).split()
    return found


def tracks():
    """Each layer's pitch and offset from the shared make_tracks script."""
    found = {}
    for line in (FLOW / "make_tracks.tcl").read_text().splitlines():
        if line.startswith("make_tracks "):
            words = line.split()
            values = dict(zip(words[2::2], map(float, words[3::2])))
            found[words[1]] = values
    return found


# Tracks and grid


def test_tracks_follow_the_template():
    print("comparing the flow's tracks with the slice template")
    grid = TEMPLATE["tracks"]
    layers = tracks()
    assert layers["Metal2"]["-x_pitch"] == grid["metal2_pitch"] == TEMPLATE["site"]["width"]
    assert layers["Metal2"]["-x_offset"] == grid["metal2_offset"]
    assert layers["Metal1"]["-y_pitch"] == grid["metal1_pitch"]
    assert layers["Metal1"]["-y_offset"] == grid["metal1_offset"]
    assert layers["Metal3"]["-y_pitch"] == grid["metal3_pitch"]
    assert layers["Metal3"]["-y_offset"] == grid["metal3_offset"]


def on_grid(value, pitch):
    return abs(value / pitch - round(value / pitch)) < 1e-6


@pytest.mark.parametrize("design", DESIGNS)
def test_core_origin_lies_on_the_track_grid(design):
    print(f"checking that {design}'s rows start on the Metal2 and Metal1 tracks")
    core = [float(value) for value in settings(design)["CORE_AREA"]]
    grid = TEMPLATE["tracks"]
    assert on_grid(core[0], grid["metal2_pitch"])
    assert on_grid(core[1], grid["metal1_pitch"]) and on_grid(core[1], TEMPLATE["site"]["height"])
    assert on_grid(core[3] - core[1], TEMPLATE["site"]["height"])


@pytest.mark.parametrize("design", DESIGNS)
def test_design_uses_the_shared_tracks_and_plain_fill(design):
    print(f"checking {design}'s track script and fill cells")
    found = settings(design)
    assert found["MAKE_TRACKS"] == ["$(KNIT_ROOT)/flow/make_tracks.tcl"]
    assert found["FILL_CELLS"] and all(re.fullmatch(r"sg13g2_fill_\d+", cell) for cell in found["FILL_CELLS"])


# Row cells in the block


def test_block_takes_the_views_of_every_row_cell():
    print("checking that the block's flow reads the LEF, Liberty and GDS of every row cell")
    found = settings("block")
    cells = SIGNOFF["library"]["cells"]
    for cell in cells:
        assert f"$(KNIT_ROOT)/lef/{cell}.lef" in found["ADDITIONAL_LEFS"]
        assert f"$(KNIT_ROOT)/build/gds/{cell}.gds" in found["ADDITIONAL_GDS"]
    libraries = [corner["lib"] for corner in SIGNOFF["corner"] if corner["name"].startswith("typ")][0]
    assert found["ADDITIONAL_LIBS"] == [f"$(KNIT_ROOT)/{library}" for library in libraries]


def test_block_instantiates_every_row_cell():
    print("checking that ks_block instantiates every row cell of the library")
    text = (FLOW / "block" / "ks_block.v").read_text()
    instantiated = set(re.findall(r"^\s*(?:\(\*[^)]*\*\)\s*)?(\w+)\s+\w+\s*\(", text, re.MULTILINE))
    missing = [cell for cell in SIGNOFF["library"]["cells"] if cell not in instantiated]
    assert not missing


def test_block_flow_turns_pin_swaps_off():
    print("checking that the block's flow keeps repair_timing from swapping pins")
    assert settings("block")["SKIP_PIN_SWAP"] == ["1"]


def test_routed_check_reads_the_block_flow():
    print("checking that signoff's routed check reads the block's final database and GDS")
    results = "build/flow/block/results/ihp-sg13g2/block/base"
    assert SIGNOFF["routed"] == {"odb": f"{results}/6_final.odb", "gds": f"{results}/6_final.gds"}


# Driver


FAKE_FLOW = """\
RESULTS := $(WORK_HOME)/results/ihp-sg13g2/block/base
STAGES := synth floorplan place cts route finish
synth_file := 1_synth.odb
floorplan_file := 2_floorplan.odb
place_file := 3_place.odb
cts_file := 4_cts.odb
route_file := 5_route.odb
finish_file := 6_final.gds 6_final.odb 6_final.v 6_final.spef

$(STAGES):
\t@echo running $@
\t@echo cores $(NUM_CORES) threads $$OMP_NUM_THREADS
\t@if [ "$(FAIL_AT)" = "$@" ]; then echo "stage $@ broke"; exit 2; fi
\t@mkdir -p $(RESULTS)
\t@if [ "$(SKIP_AT)" != "$@" ]; then cd $(RESULTS) && touch $($@_file); fi
\t@if [ "$@" = finish ] && [ -n "$(DROP)" ]; then rm $(RESULTS)/$(DROP); fi
"""


@pytest.fixture()
def project(tmp_path):
    """A copy of the block's flow files with stand-in views, a stand-in flow and stand-in tools."""
    tree = tmp_path / "project"
    (tree / "flow" / "block").mkdir(parents=True)
    shutil.copy(FLOW / "run.sh", tree / "flow" / "run.sh")
    for name in ["config.mk", "ks_block.v", "constraint.sdc"]:
        shutil.copy(FLOW / "block" / name, tree / "flow" / "block" / name)
    shutil.copy(FLOW / "common.mk", tree / "flow" / "common.mk")
    found = settings("block")
    for name in found["ADDITIONAL_LEFS"] + found["ADDITIONAL_LIBS"] + found["ADDITIONAL_GDS"]:
        path = tree / name.replace("$(KNIT_ROOT)/", "")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stand-in\n")

    # Stand-in flow and tools
    flow_home = tmp_path / "orfs"
    (flow_home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (flow_home / "Makefile").write_text(FAKE_FLOW)
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ["yosys", "openroad", "klayout"]:
        (tools / tool).write_text("#!/bin/sh\necho stand-in 1.0\n")
        (tools / tool).chmod(0o755)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), PATH=f"{tools}:{os.environ['PATH']}")
    return tree, environment


def run_flow(tree, environment, *arguments, **extra):
    return subprocess.run(
        [str(tree / "flow" / "run.sh"), *arguments], capture_output=True, text=True,
        env=dict(environment, **extra), timeout=60,
    )


def test_driver_runs_every_stage_in_order(project):
    print("running the driver on a stand-in flow that passes")
    tree, environment = project
    result = run_flow(tree, environment, "block")
    assert result.returncode == 0, result.stderr
    started = re.findall(r"^flow: block (\w+)$", result.stdout, re.MULTILINE)
    assert started == list(RESULTS)
    assert "flow: block finished in" in result.stdout
    assert (tree / "build" / "flow" / "block" / "openroad_version.txt").read_text().strip() == "stand-in 1.0"


def test_driver_gives_the_flow_every_core_it_may_use(project):
    cores = len(os.sched_getaffinity(0))
    print(f"running the driver with OMP_NUM_THREADS=1 on {cores} usable cores")
    tree, environment = project
    result = run_flow(tree, environment, "block", OMP_NUM_THREADS="1")
    assert result.returncode == 0, result.stderr
    assert f"flow: block on {cores} cores" in result.stdout
    for stage in RESULTS:
        output = (tree / "build" / "flow" / "block" / f"{stage}.out").read_text()
        assert f"cores {cores} threads {cores}" in output, output


@pytest.mark.parametrize("stage", ["synth", "route", "finish"])
def test_driver_fails_on_a_failed_stage(project, stage):
    print(f"running the driver on a stand-in flow that fails at {stage}")
    tree, environment = project
    result = run_flow(tree, environment, "block", FAIL_AT=stage)
    assert result.returncode == 1
    assert f"flow: block stage {stage} failed after" in result.stderr
    assert f"stage {stage} broke" in result.stderr


@pytest.mark.parametrize("stage", ["floorplan", "cts"])
def test_driver_fails_on_a_stage_without_its_result(project, stage):
    print(f"running the driver on a stand-in flow whose {stage} leaves nothing")
    tree, environment = project
    result = run_flow(tree, environment, "block", SKIP_AT=stage)
    assert result.returncode == 1
    assert f"flow: block stage {stage} left no build/flow/block/results/ihp-sg13g2/block/base/{RESULTS[stage]}" in result.stderr


@pytest.mark.parametrize("name", FINAL[::3] + ["6_final.v"])
def test_driver_fails_without_a_final_file(project, name):
    print(f"running the driver on a stand-in flow that finishes without {name}")
    tree, environment = project
    result = run_flow(tree, environment, "block", DROP=name)
    assert result.returncode == 1
    assert f"flow: block finished without {name}" in result.stderr


def test_driver_fails_without_the_flow(project, tmp_path):
    print("running the driver with FLOW_HOME naming no flow")
    tree, environment = project
    result = run_flow(tree, environment, "block", FLOW_HOME=str(tmp_path / "nowhere"))
    assert result.returncode == 1
    assert f"OpenROAD-flow-scripts is not at {tmp_path / 'nowhere'}" in result.stderr


def test_driver_fails_without_a_tool(project):
    print("running the driver with no openroad on PATH")
    tree, environment = project
    (Path(environment["PATH"].split(":")[0]) / "openroad").unlink()
    hidden = ":".join(part for part in environment["PATH"].split(":") if not (Path(part) / "openroad").exists())
    result = run_flow(tree, environment, "block", PATH=hidden)
    assert result.returncode == 1
    assert "flow: openroad is not on PATH" in result.stderr


def test_driver_fails_without_a_view(project):
    print("running the driver with the GDS of ks_xor2_1 missing")
    tree, environment = project
    (tree / "build" / "gds" / "ks_xor2_1.gds").unlink()
    result = run_flow(tree, environment, "block")
    assert result.returncode == 1
    assert "block needs build/gds/ks_xor2_1.gds, which is missing; run make cells first" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["nosuch"], ["block", "baseline"]])
def test_driver_refuses_a_wrong_design(project, arguments):
    print(f"running the driver with the arguments {arguments}")
    tree, environment = project
    result = run_flow(tree, environment, *arguments)
    assert result.returncode == 1
    assert result.stderr.startswith("flow: ")


# Baseline measurements


def test_measurement_fails_without_the_routed_baseline(tmp_path):
    print("measuring the baseline before its flow has run")
    (tmp_path / "flow" / "baseline").mkdir(parents=True)
    for name in ["measure.sh", "area.tcl", "timing.tcl", "constraint.sdc"]:
        shutil.copy(FLOW / "baseline" / name, tmp_path / "flow" / "baseline" / name)
    result = subprocess.run([str(tmp_path / "flow" / "baseline" / "measure.sh")], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 1
    assert result.stderr == ("measure: no build/flow/baseline/results/ihp-sg13g2/baseline/base/6_final.odb; "
                             "run flow/run.sh baseline first\n")


def test_measurement_fails_without_the_kit_liberty(tmp_path):
    print("measuring the baseline with PDK_ROOT naming no kit")
    (tmp_path / "flow" / "baseline").mkdir(parents=True)
    for name in ["measure.sh", "area.tcl", "timing.tcl", "constraint.sdc"]:
        shutil.copy(FLOW / "baseline" / name, tmp_path / "flow" / "baseline" / name)
    results = tmp_path / "build" / "flow" / "baseline" / "results" / "ihp-sg13g2" / "baseline" / "base"
    results.mkdir(parents=True)
    for name in ["6_final.odb", "6_final.v", "6_final.spef"]:
        (results / name).write_text("stand-in\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ["openroad", "sta"]:
        (tools / tool).write_text("#!/bin/sh\nexit 0\n")
        (tools / tool).chmod(0o755)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), PATH=f"{tools}:{os.environ['PATH']}")
    result = subprocess.run([str(tmp_path / "flow" / "baseline" / "measure.sh")], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode == 1
    liberty = tmp_path / "nokit" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert result.stderr == f"measure: the kit has no Liberty {liberty}\n"
