"""Comparison with the kit"""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BASELINE = ROOT / "build" / "flow" / "baseline"
CELLS = ROOT / "build" / "compare" / "cells.json"
OUT = ROOT / "build" / "doc" / "comparison.md"

# Kit corners of the baseline, by report name
CORNERS = {
    "typ": "typical, 1.20 V, 25 C",
    "slow": "slow, 1.08 V, 125 C",
}
AREA_KEYS = ["cells", "fill_cells", "cell_area_um2", "core_area_um2"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Reports


class ReportError(Exception):
    """A report that is missing, garbled or incomplete."""


def log(message):
    print(f"comparison: {message}", flush=True)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what} {path} is missing")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{what} {path} is empty")
    return text


@dataclass(frozen=True)
class TimingPath:
    startpoint: str
    endpoint: str
    arrival: float
    slack: float


def read_paths(text, source="timing report"):
    """Every path of an OpenSTA report_checks listing, in the order printed."""
    blocks = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)
    if len(blocks) < 2:
        raise ReportError(f"{source} holds no path")
    paths = []
    for index, block in enumerate(blocks[1:], 1):
        start = block.split(maxsplit=1)[0] if block.strip() else ""
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        # Read the first arrival line only, since the slack section repeats it negated
        arrival = re.search(r"^.*data arrival time.*$", block, re.MULTILINE)
        arrival = arrival and re.fullmatch(rf"\s*({NUMBER})\s+data arrival time\s*", arrival.group(0))
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if not start or not endpoint or not arrival or not slack:
            missing = [name for name, found in
                       (("startpoint", start), ("endpoint", endpoint), ("data arrival time", arrival), ("slack", slack))
                       if not found]
            raise ReportError(f"{source}: path {index} has no {', '.join(missing)}")
        value = float(arrival.group(1))
        if not math.isfinite(value) or value <= 0:
            raise ReportError(f"{source}: path {index} arrives at {arrival.group(1)} ns, which is no delay")
        paths.append(TimingPath(start, endpoint.group(1), value, float(slack.group(1))))
    return paths


def worst_path(paths):
    """The path that arrives last, whatever order the report gives."""
    if not paths:
        raise ReportError("no path to choose from")
    return max(paths, key=lambda path: path.arrival)


def read_liberty_line(text, source):
    found = re.findall(r"^timing: liberty (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{source} does not name its Liberty once")
    return found[0]


def read_timing(path):
    text = read_text(path, "timing report")
    liberty = read_liberty_line(text, path)
    return liberty, worst_path(read_paths(text, str(path)))


def read_area(path):
    """The four figures of flow/baseline/area.tcl."""
    text = read_text(path, "area report")
    figures = {}
    for line in text.splitlines():
        if not line.startswith("area: "):
            continue
        match = re.fullmatch(rf"area: (\w+) ({NUMBER})\s*", line)
        if not match or match.group(1) not in AREA_KEYS:
            raise ReportError(f"{path}: cannot read '{line.strip()}'")
        if match.group(1) in figures:
            raise ReportError(f"{path}: {match.group(1)} is given twice")
        figures[match.group(1)] = float(match.group(2))
    missing = [key for key in AREA_KEYS if key not in figures]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)}")
    if figures["cell_area_um2"] <= 0 or figures["core_area_um2"] < figures["cell_area_um2"]:
        raise ReportError(f"{path}: the cell area must be positive and within the core area")
    return figures


def read_json(path, what, keys):
    text = read_text(path, what)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} {path} is not JSON ({error})") from None
    missing = [key for key in keys if key not in data]
    if missing:
        raise ReportError(f"{what} {path} has no {', '.join(missing)}")
    return data


def read_version(path, what):
    text = read_text(path, what)
    return text.strip().splitlines()[-1].strip()


# Inputs of the page


@dataclass
class Baseline:
    area: dict
    timing: dict
    energy: dict
    openroad: str
    sta: str


def read_baseline(folder):
    folder = Path(folder)
    timing = {name: read_timing(folder / f"timing_{name}.rpt") for name in CORNERS}
    energy = read_json(folder / "energy.json", "energy report",
                       ["run", "vectors", "period_ns", "corner", "energy_per_multiply_pj", "opensta_power_w",
                        "ratio", "ratio_band", "products_checked"])
    for method in ["ngspice", "opensta"]:
        value = energy["energy_per_multiply_pj"].get(method)
        if not isinstance(value, (int, float)) or not value > 0:
            raise ReportError(f"energy report: the {method} energy per multiply is {value!r}, not a positive number")
    return Baseline(
        area=read_area(folder / "area.rpt"),
        timing=timing,
        energy=energy,
        openroad=read_version(folder / "openroad_version.txt", "OpenROAD version"),
        sta=read_version(folder / "sta_version.txt", "OpenSTA version"),
    )


def read_cells(path):
    data = read_json(path, "cell comparison", ["run", "area_um2", "corners", "check"])
    if len(data["area_um2"]) != 2:
        raise ReportError(f"cell comparison {path} compares {len(data['area_um2'])} contenders, not 2")
    for corner, contenders in data["corners"].items():
        for name in data["area_um2"]:
            figures = contenders.get(name)
            if not figures:
                raise ReportError(f"cell comparison {path} has no {name} at {corner}")
            for key in ["worst_delay_ns", "worst_stage_delay_ns"]:
                if not isinstance(figures.get(key), (int, float)) or not figures[key] > 0:
                    raise ReportError(f"cell comparison {path}: {name} at {corner} has no positive {key}")
            energy = figures.get("energy_per_event_fj", {}).get("drivers_and_cell")
            if not isinstance(energy, (int, float)) or not energy > 0:
                raise ReportError(f"cell comparison {path}: {name} at {corner} has no positive energy")
    return data


# Page


def shown_path(path):
    """A path from the project's root or from PDK_ROOT, so the page reads the same in every clone."""
    text = str(path)
    kit = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    if text.startswith(str(ROOT) + "/"):
        return text[len(str(ROOT)) + 1:]
    if text.startswith(kit + "/"):
        return "$PDK_ROOT" + text[len(kit):]
    return text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def render(baseline, cells):
    area = baseline.area
    typ, slow = baseline.timing["typ"], baseline.timing["slow"]
    energy = baseline.energy
    ours, kit = list(cells["area_um2"])
    corners = list(cells["corners"])

    # Baseline tables
    utilisation = 100 * area["cell_area_um2"] / area["core_area_um2"]
    area_rows = [
        ["cells, fill cells apart", f"{area['cells']:.0f}", "B1"],
        ["cell area (um2)", f"{area['cell_area_um2']:.1f}", "B1"],
        ["core area (um2)", f"{area['core_area_um2']:.1f}", "B1"],
        ["core used by cells", f"{utilisation:.0f}%", "B1"],
    ]
    corner_rows = [
        ["critical path delay (ns)", f"{typ[1].arrival:.3f}", f"{slow[1].arrival:.3f}", "B2"],
        ["critical path", f"{typ[1].startpoint} to {typ[1].endpoint}", f"{slow[1].startpoint} to {slow[1].endpoint}", "B2"],
        ["energy per multiply, ngspice (pJ)", f"{energy['energy_per_multiply_pj']['ngspice']:.3f}", "not simulated", "B3"],
        ["energy per multiply, OpenSTA (pJ)", f"{energy['energy_per_multiply_pj']['opensta']:.3f}", "not simulated", "B3"],
    ]

    # Cell table
    cell_rows = [["area (um2)", f"{cells['area_um2'][ours]:.2f}", f"{cells['area_um2'][kit]:.2f}",
                  f"{cells['area_um2'][ours] / cells['area_um2'][kit]:.2f}", "C1"]]
    for corner in corners:
        first, second = cells["corners"][corner][ours], cells["corners"][corner][kit]
        for label, key, scale, unit in [
            ("worst delay", "worst_delay_ns", 1000, "ps"),
            ("worst stage delay", "worst_stage_delay_ns", 1000, "ps"),
        ]:
            cell_rows.append([f"{label} at {corner} ({unit})", f"{first[key] * scale:.1f}",
                              f"{second[key] * scale:.1f}", f"{first[key] / second[key]:.2f}", "C1"])
        mine = first["energy_per_event_fj"]["drivers_and_cell"]
        theirs = second["energy_per_event_fj"]["drivers_and_cell"]
        cell_rows.append([f"energy per input event at {corner} (fJ)", f"{mine:.2f}", f"{theirs:.2f}",
                          f"{mine / theirs:.2f}", "C1"])

    # Second methods
    band = energy["ratio_band"]
    check_rows = [[
        "baseline energy per multiply", f"OpenSTA {energy['energy_per_multiply_pj']['opensta']:.3f} pJ",
        f"ngspice {energy['energy_per_multiply_pj']['ngspice']:.3f} pJ", f"{energy['ratio']:.3f}",
        f"{band[0]} to {band[1]}", "B3",
    ]]
    cell_band = cells["check"]["band"]
    ours_ratio = [point["ratio"] for point in cells["check"]["points"] if point["contender"] == ours]
    if len(ours_ratio) != 1:
        raise ReportError(f"cell comparison: {len(ours_ratio)} check points of {ours}, not 1")
    ours_ratio = ours_ratio[0]
    for point in cells["check"]["points"]:
        check_rows.append([
            f"delay of {point['arc']}", f"bench {point['bench_delay_ns'] * 1000:.1f} ps",
            f"Liberty {point['liberty_delay_ns'] * 1000:.1f} ps", f"{point['ratio']:.3f}",
            f"{cell_band[0]} to {cell_band[1]}", "C1",
        ])

    # Runs
    run_rows = [
        ["B1", "`flow/run.sh baseline`, then `flow/baseline/area.tcl` in OpenROAD", f"OpenROAD {baseline.openroad}"],
        ["B2", "`flow/baseline/timing.tcl` in OpenSTA on the routed netlist and SPEF",
         f"OpenSTA {baseline.sta}, " + ", ".join(shown_path(baseline.timing[name][0]) for name in CORNERS)],
        ["B3", f"`{energy['run']}`", f"Icarus Verilog, OpenSTA {baseline.sta} and ngspice, "
         f"{energy['vectors']['count']} vectors of `{energy['vectors']['file']}` every {energy['period_ns']:g} ns"],
        ["C1", f"`{cells['run']}`", "ngspice on netlists from `signoff extract`, "
         + ", ".join(shown_path(path) for path in cells["kit"]["liberty"])],
    ]

    parts = [
        "<!-- Generated by studies/comparison.py from the runs of make baseline. Do not edit. -->",
        "",
        "# Comparison with the kit",
        "",
        "This page sets knit-slice against the kit's own cells, sg13g2_stdcell of IHP SG13G2. "
        "Every figure names its run in the last column, and the runs are listed at the end.",
        "",
        "## The kit-cell multiplier",
        "",
        "The baseline is the signed 8x8 product written as `$signed(a) * $signed(b)`, synthesised, placed and "
        "routed by OpenROAD-flow-scripts with sg13g2_stdcell alone, and timed from input ports to output ports "
        "against a virtual clock. Each input is driven by a kit sg13g2_inv_1 and each output is loaded by four "
        "sg13g2_inv_1 inputs.",
        "",
        table(["figure", "value", "run"], area_rows),
        "",
        table(["figure", CORNERS["typ"], CORNERS["slow"], "run"], corner_rows),
        "",
        "## ks_xor2_1 against the kit's XOR2 and XNOR2",
        "",
        f"ks_xor2_1 gives both rails of A xor B. The kit needs {kit.replace('+', ' and ')} for the same pair. "
        "Both contenders are extracted by `signoff extract`, each input rail is driven by a kit sg13g2_inv_1 and "
        "each output is loaded by four sg13g2_inv_1 inputs. A delay runs from the cell's input pin, and a stage "
        "delay from the driver's input, so that the stage delay charges a pass input for the load it puts on its "
        "driver. The energy per input event is drawn by the cells and their drivers.",
        "",
        table(["figure", ours, kit.replace("+", " and "), f"{ours} over the kit", "run"], cell_rows),
        "",
        "## Second methods",
        "",
        "Each kind of figure that signoff does not simulate again is checked at one point against a second "
        "method. The run fails when a ratio leaves its band.",
        "",
        table(["figure", "first method", "second method", "ratio", "band", "run"], check_rows),
        "",
        f"ks_xor2_1 takes {ours_ratio:.2f} times its Liberty delay here, because Y charges through the kit "
        "inverter on A, where the Liberty's tables have an ideal source. This is finding B1 of the design review.",
        "",
        "## Runs",
        "",
        table(["run", "command", "tools and inputs"], run_rows),
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--baseline", default=str(BASELINE), help="the baseline's work folder")
    parser.add_argument("--cells", default=str(CELLS), help="the cell comparison's JSON")
    parser.add_argument("--out", default=str(OUT), help="the page to write")
    arguments = parser.parse_args(argv)

    try:
        log(f"reading the baseline in {arguments.baseline}")
        baseline = read_baseline(arguments.baseline)
        log(f"reading the cell comparison {arguments.cells}")
        cells = read_cells(arguments.cells)
        page = render(baseline, cells)
    except ReportError as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 1

    # Write through a staged file, so that a failed write leaves no half page
    out = Path(arguments.out)
    staged = out.with_name(out.name + ".part")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        staged.write_text(page)
        staged.replace(out)
    except OSError as error:
        print(f"comparison: {error.filename or out}: cannot write the page ({error.strerror or error})",
              file=sys.stderr)
        return 1
    log(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
