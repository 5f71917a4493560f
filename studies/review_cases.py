"""Second review cases on ks_xor2_1"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from knit_slice.layout import schematic  # noqa: E402
from knit_slice.layout.kit import KIT  # noqa: E402

CELL = ROOT / "cells" / "ks_xor2_1" / "ks_xor2_1.cdl"
RUN_DIR = ROOT / "build" / "studies" / "review_cases"
MODELS = "cornerMOSlv.lib"
STDCELL = "sg13g2_stdcell.spice"
DRIVER = "sg13g2_inv_1"
JOBS = 2

# Fail a run that hangs rather than wait for CI's limit
GUARD_SECONDS = 600


@dataclass(frozen=True)
class Corner:
    key: str
    name: str
    models: str
    vdd: float
    temperature: float


LIMITS = ROOT / "signoff" / "knit_slice.limits.toml"
STUDIED = {"typ": "typ_1p20V_27C", "slow": "slow_1p08V_m40C"}


def locked_corners(path=LIMITS):
    """The studied corners as the locked limits define them."""
    import tomllib
    if not Path(path).is_file():
        raise SystemExit(f"review_cases: {path}: the locked limits are missing")
    with open(path, "rb") as stream:
        table = {c["name"]: c for c in tomllib.load(stream).get("corner", [])}
    corners = {}
    for key, name in STUDIED.items():
        if name not in table:
            raise SystemExit(f"review_cases: {path}: no corner {name}")
        c = table[name]
        corners[key] = Corner(key, name, f"mos_{c['process']}", float(c["vdd"]), float(c["temp"]))
    return corners


CORNERS = locked_corners()

# Stimulus in seconds, loads in farads
RAMP = 50e-12
FIRST_EDGE = 0.2e-9
SECOND_EDGE = 2.2e-9
STOP = 4.2e-9
STEP = 1e-12
SETTLE = 1.5e-9
LIGHT = 3e-15
HEAVY = 40e-15
LOADS = {"reference": 5e-15, "real": 40e-15}

# RC low-pass for the hand check, driven by the same ramp
HAND_R = 10e3
HAND_C = 10e-15
HAND_VDD = 1.2
HAND_TOLERANCE = 0.01

RAILS = {"y": "Y", "yn": "Y_N"}
EDGES = ("rise", "fall")


class ReviewError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    measures: list


def log(message):
    print(f"review_cases: {message}", flush=True)


# Kit and cell

def kit_paths(pdk_root, kit=KIT):
    if not pdk_root:
        raise ReviewError("PDK_ROOT is not set")
    base = Path(pdk_root) / kit
    if not base.is_dir():
        raise ReviewError(f"{base}: kit {kit} is not installed")
    paths = {
        "root": Path(pdk_root),
        "spiceinit": base / "libs.tech" / "ngspice" / ".spiceinit",
        "models": base / "libs.tech" / "ngspice" / "models" / MODELS,
        "stdcell": base / "libs.ref" / "sg13g2_stdcell" / "spice" / STDCELL,
    }
    for label in ("spiceinit", "models", "stdcell"):
        if not paths[label].is_file():
            raise ReviewError(f"{paths[label]}: the kit's {label} file is missing")
    return paths


def ngspice_command():
    program = shutil.which("ngspice")
    if not program:
        raise ReviewError("ngspice is not on PATH")
    return [program, "-b", "deck.cir"]


def cell_subcircuit(path=CELL):
    try:
        cell = schematic.read(path)
    except schematic.SchematicError as error:
        raise ReviewError(str(error)) from None
    if not cell.devices:
        raise ReviewError(f"{path}: {cell.name} has no devices")

    # Call the kit's devices as subcircuit instances, as ngspice needs
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model}"
            f" w={device.w:.6g} l={device.l:.6g} ng={device.ng} m={device.m}"
        )
    lines.append(".ends")
    return "\n".join(lines)


# Deck pieces

def level(vdd, fraction=0.5):
    return f"{fraction * vdd:.6g}"


def delay_measure(name, trig, trig_edge, targ, targ_edge, vdd, fraction=0.5):
    return (
        f".meas tran {name} trig v({trig}) val={level(vdd)} {trig_edge}=1"
        f" targ v({targ}) val={level(vdd, fraction)} {targ_edge}=1"
    )


def slew_measure(name, node, edge, vdd):
    start, end = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    return (
        f".meas tran {name} trig v({node}) val={level(vdd, start)} {edge}=1"
        f" targ v({node}) val={level(vdd, end)} {edge}=1"
    )


def charge_measure(name, source, start, stop):
    return f".meas tran {name} integ i({source}) from={start:.6g} to={stop:.6g}"


def ramp(vdd, rising, edges=(FIRST_EDGE, SECOND_EDGE)):
    value, other = (0.0, vdd) if rising else (vdd, 0.0)
    points = [(0.0, value)]
    for start in edges:
        points += [(start, value), (start + RAMP, other)]
        value, other = other, value
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(name, title, corner, body, measures, includes=(), stop=STOP):
    lines = [f"* {title}"]
    if corner:
        lines += [f".lib {MODELS} {corner.models}", *(f".include {item}" for item in includes)]
        lines += [f".temp {corner.temperature:g}"]
    lines += ["", *body, "", f".tran {STEP:g} {stop:g}", "", *measures, ""]

    # Hold ngspice to one thread; its OpenMP default is two
    lines += [".control", "set num_threads=1", ".endc", ".end", ""]
    return Deck(name, "\n".join(lines), [statement.split()[2] for statement in measures])


def supplies(corner):
    return [f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0"]


def cell_copy(copy, a, a_n, b, b_n, y_load, yn_load):
    return [
        f"x_{copy} {a} {a_n} {b} {b_n} y_{copy} yn_{copy} vdd vss ks_xor2_1",
        f"c_y_{copy} y_{copy} 0 {y_load:g}",
        f"c_yn_{copy} yn_{copy} 0 {yn_load:g}",
    ]


# Case 4, other-rail load

def case4_deck(corner, cell=None):
    vdd = corner.vdd
    body = [cell or cell_subcircuit(), "", *supplies(corner)]
    body += [
        f"va a 0 {vdd:g}",
        "va_n a_n 0 0",
        f"vb b 0 {ramp(vdd, True)}",
        f"vb_n b_n 0 {ramp(vdd, False)}",
    ]

    # Place one copy per load pair, named by its heavy rail
    copies = {"light": (LIGHT, LIGHT), "yn_heavy": (LIGHT, HEAVY), "y_heavy": (HEAVY, LIGHT)}
    for copy, (y_load, yn_load) in copies.items():
        body += cell_copy(copy, "a", "a_n", "b", "b_n", y_load, yn_load)

    # Measure each rail on the light copy and on the copy whose other rail is heavy
    other = {"y": "yn", "yn": "y"}
    trigger = {("y", "rise"): "fall", ("y", "fall"): "rise", ("yn", "rise"): "rise", ("yn", "fall"): "fall"}
    measures = []
    for rail in RAILS:
        for load, copy in (("light", "light"), ("heavy", f"{other[rail]}_heavy")):
            node = f"{rail}_{copy}"
            for edge in EDGES:
                measures.append(delay_measure(f"{rail}_{edge}_{load}", "b", trigger[(rail, edge)], node, edge, vdd))
            measures.append(delay_measure(f"{rail}_full_{load}", "b", trigger[(rail, "rise")], node, "rise", vdd, 0.9))
    return deck(f"case4_{corner.key}", f"case 4 other-rail load, {corner.name}", corner, body, measures)


# Case 3, pass input driven by a kit inverter

def case3_deck(corner, cell=None):
    vdd = corner.vdd
    body = [cell or cell_subcircuit(), "", *supplies(corner)]
    body += [
        "vb b 0 0",
        f"vb_n b_n 0 {vdd:g}",
        f"vin_a in_a 0 {ramp(vdd, True)}",
        f"vin_a_n in_a_n 0 {ramp(vdd, False)}",
    ]

    # Place a ramp-driven and an inverter-driven copy per load
    for load, capacitance in LOADS.items():
        copy = f"ideal_{load}"
        body += [f"va_{copy} a_{copy} 0 {ramp(vdd, True)}", f"va_n_{copy} a_n_{copy} 0 {ramp(vdd, False)}"]
        body += cell_copy(copy, f"a_{copy}", f"a_n_{copy}", "b", "b_n", capacitance, capacitance)
        copy = f"inv_{load}"
        body += [
            f"x_drive_a_{copy} a_{copy} in_a_n vdd vss {DRIVER}",
            f"x_drive_a_n_{copy} a_n_{copy} in_a vdd vss {DRIVER}",
        ]
        body += cell_copy(copy, f"a_{copy}", f"a_n_{copy}", "b", "b_n", capacitance, capacitance)

    # Measure from the driver's input; with B low, Y follows A
    measures = []
    for load in LOADS:
        copy = f"ideal_{load}"
        for edge in EDGES:
            measures.append(delay_measure(f"{copy}_{edge}", f"a_{copy}", edge, f"y_{copy}", edge, vdd))
        measures.append(charge_measure(f"{copy}_charge", f"va_{copy}", FIRST_EDGE, FIRST_EDGE + SETTLE))
        copy = f"inv_{load}"
        for edge in EDGES:
            driver_edge = "fall" if edge == "rise" else "rise"
            measures.append(delay_measure(f"{copy}_{edge}", "in_a_n", driver_edge, f"y_{copy}", edge, vdd))
            measures.append(delay_measure(f"{copy}_drive_{edge}", "in_a_n", driver_edge, f"a_{copy}", edge, vdd))
            measures.append(slew_measure(f"{copy}_slew_{edge}", f"a_{copy}", edge, vdd))
    title = f"case 3 pass input driven by {DRIVER}, {corner.name}"
    return deck(f"case3_{corner.key}", title, corner, body, measures, includes=(STDCELL,))


# Hand check of the measure statements

def ramp_rc_delay(tau, ramp_time):
    """50% delay of an RC low-pass driven by a 0-100% linear ramp."""
    if ramp_time <= 0:
        return tau * math.log(2)
    crossing = tau * math.log(2 * tau * math.expm1(ramp_time / tau) / ramp_time)
    if crossing < ramp_time:
        raise ReviewError("the RC output crosses 50% before the ramp ends, where this formula does not hold")
    return crossing - ramp_time / 2


def hand_deck():
    body = [
        f"vin in 0 {ramp(HAND_VDD, True, edges=(FIRST_EDGE,))}",
        f"r1 in out {HAND_R:g}",
        f"c1 out 0 {HAND_C:g}",
    ]
    measures = [
        delay_measure("hand_delay", "in", "rise", "out", "rise", HAND_VDD),
        charge_measure("hand_charge", "vin", 0.0, SECOND_EDGE),
    ]
    return deck("hand_check", "hand check, RC low-pass", None, body, measures, stop=SECOND_EDGE)


def hand_check(values):
    figures = {
        "delay": (values["hand_delay"], ramp_rc_delay(HAND_R * HAND_C, RAMP)),
        "charge": (-values["hand_charge"], HAND_C * HAND_VDD),
    }
    for label, (measured, expected) in figures.items():
        error = abs(measured - expected) / expected
        if error > HAND_TOLERANCE:
            raise ReviewError(
                f"hand check: RC {label} measured {measured:.4g}, hand calculation {expected:.4g},"
                f" off by {error:.2%}, over the {HAND_TOLERANCE:.0%} allowed"
            )
    return figures


# Output parsing

SECTION = "Measurements for Transient Analysis"
RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
FAILED = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*failed!", re.IGNORECASE | re.MULTILINE)


def parse_measures(stdout, stderr, expected, source):
    failed = FAILED.findall(stdout + "\n" + stderr)
    if failed:
        raise ReviewError(f"{source}: measurement failed: {', '.join(failed)}")
    errors = [line.strip() for line in stderr.splitlines() if "error" in line.lower()]
    errors += [line.strip() for line in stdout.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise ReviewError(f"{source}: ngspice reported: {errors[0]}")
    if SECTION not in stdout:
        raise ReviewError(f"{source}: no measurement section in the ngspice output")

    # Read every line of the section up to the run totals
    values = {}
    for line in stdout.split(SECTION, 1)[1].splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("Total "):
            break
        match = RESULT.match(line)
        if not match:
            raise ReviewError(f"{source}: unparsed line in the measurement section: {line!r}")
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise ReviewError(f"{source}: measurement {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ReviewError(f"{source}: measurement {name} is not finite: {text!r}")
        if name not in expected:
            raise ReviewError(f"{source}: unexpected measurement {name}")
        if name in values:
            raise ReviewError(f"{source}: measurement {name} appears twice")
        values[name] = value

    missing = [name for name in expected if name not in values]
    if missing:
        raise ReviewError(f"{source}: measurement missing: {', '.join(missing)}")

    # Reject a time that is not positive; only charges may be negative
    for name, value in values.items():
        if not name.endswith("_charge") and value <= 0:
            raise ReviewError(f"{source}: measurement {name} is not a positive time: {value:g}")
    return values


# Runs

def run_deck(deck, run_dir, spiceinit, pdk_root, command=None):
    command = command or ngspice_command()
    folder = Path(run_dir) / deck.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck.text)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")

    log(f"running {deck.name} in {folder}")
    start = time.monotonic()
    try:
        process = subprocess.run(
            command, cwd=folder, env=environment, capture_output=True, text=True, timeout=GUARD_SECONDS
        )
    except subprocess.TimeoutExpired:
        raise ReviewError(f"{deck.name}: ngspice did not finish within {GUARD_SECONDS} s") from None
    except OSError as error:
        raise ReviewError(f"{deck.name}: ngspice could not start ({error})") from None
    (folder / "ngspice.log").write_text(process.stdout)
    (folder / "ngspice_stderr.log").write_text(process.stderr)
    if process.returncode != 0:
        last = (process.stderr.strip().splitlines() or ["no message"])[-1]
        raise ReviewError(f"{deck.name}: ngspice exited with {process.returncode} ({last}); see {folder}")

    values = parse_measures(process.stdout, process.stderr, deck.measures, deck.name)
    log(f"{deck.name} done in {time.monotonic() - start:.1f} s, {len(values)} measurements")
    return values


def run_all(decks, run_dir, spiceinit, pdk_root):
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {deck.name: pool.submit(run_deck, deck, run_dir, spiceinit, pdk_root) for deck in decks}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except ReviewError as error:
                failures.append(str(error))
    if failures:
        raise ReviewError("\n".join(failures))
    return results


# Figures

def ps(seconds):
    return seconds * 1e12


def other_rail_ratio(values, rail):
    return values[f"{rail}_rise_heavy"] / values[f"{rail}_rise_light"]


def worst_other_rail_ratio(values):
    ratios = {rail: other_rail_ratio(values, rail) for rail in RAILS}
    rail = max(ratios, key=lambda name: (ratios[name], name))
    return RAILS[rail], ratios[rail]


def liberty_estimate(values, edge, load):
    """Driver delay into the cell at the reference load plus the cell's ramp-driven delay at the load."""
    return values[f"inv_reference_drive_{edge}"] + values[f"ideal_{load}_{edge}"]


def input_capacitance(values, load, vdd):
    return -values[f"ideal_{load}_charge"] / vdd


def case4_rows(corner, values):
    labels = {"rise": "rise 50%", "full": "rise 90%", "fall": "fall 50%"}
    rows = []
    for rail, name in RAILS.items():
        for edge, label in labels.items():
            light, heavy = values[f"{rail}_{edge}_light"], values[f"{rail}_{edge}_heavy"]
            rows.append((corner.name, name, label, ps(light), ps(heavy), heavy / light))
    return rows


def case3_rows(corner, values):
    rows = []
    for edge in EDGES:
        for load in LOADS:
            driven = values[f"inv_{load}_{edge}"]
            estimate = liberty_estimate(values, edge, load)
            rows.append((
                corner.name, edge, load, ps(values[f"ideal_{load}_{edge}"]),
                ps(values[f"inv_{load}_drive_{edge}"]), ps(driven), ps(estimate), driven / estimate,
            ))
    return rows


def pin_rows(corner, values):
    return [
        (corner.name, load, input_capacitance(values, load, corner.vdd) * 1e15,
         ps(values[f"inv_{load}_slew_rise"]), ps(values[f"inv_{load}_slew_fall"]))
        for load in LOADS
    ]


def print_table(title, columns, formats, rows):
    cells = [[fmt.format(value) for fmt, value in zip(formats, row)] for row in rows]
    widths = [max(len(column), *(len(row[i]) for row in cells)) for i, column in enumerate(columns)]
    print(f"\n{title}")
    print("  ".join(column.rjust(width) for column, width in zip(columns, widths)))
    for row in cells:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))


def report(corners, results):
    text, number, ratio = "{}", "{:.1f}", "{:.2f}"
    case4 = [(corner, results[f"case4_{corner.key}"]) for corner in corners if f"case4_{corner.key}" in results]
    case3 = [(corner, results[f"case3_{corner.key}"]) for corner in corners if f"case3_{corner.key}" in results]

    if case4:
        print_table(
            f"Case 4: delay from B to the output rail, other rail at {LIGHT * 1e15:g} fF (light) or {HEAVY * 1e15:g} fF (heavy)",
            ["corner", "rail", "edge", "light ps", "heavy ps", "heavy/light"],
            [text, text, text, number, number, ratio],
            [row for corner, values in case4 for row in case4_rows(corner, values)],
        )
        for corner, values in case4:
            rail, worst = worst_other_rail_ratio(values)
            print(f"{corner.name}: worst other-rail ratio {worst:.2f}, {rail} rising")

    if case3:
        loads = ", ".join(f"{load} {value * 1e15:g} fF" for load, value in LOADS.items())
        print_table(
            f"Case 3: delay from the driver's input to Y, Y and Y_N loaded alike ({loads})",
            ["corner", "Y edge", "load", "ramp ps", "inverter to A ps", "inverter to Y ps", "estimate ps", "inverter/estimate"],
            [text, text, text, number, number, number, number, ratio],
            [row for corner, values in case3 for row in case3_rows(corner, values)],
        )
        print_table(
            "Case 3: pin A charge over swing with A rising from the ramp, and 20-80% slew at A from the inverter",
            ["corner", "load", "A fF", "slew rise ps", "slew fall ps"],
            [text, text, number, number, number],
            [row for corner, values in case3 for row in pin_rows(corner, values)],
        )


def choose(text, known, what):
    chosen = [item.strip() for item in text.split(",") if item.strip()]
    unknown = [item for item in chosen if item not in known]
    if unknown or not chosen:
        raise ReviewError(f"unknown {what} {', '.join(unknown) or '(none)'}; choose from {', '.join(known)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the second review's cases 3 and 4 on the ks_xor2_1 schematic")
    parser.add_argument("--corners", default="typ,slow", help="comma-separated, from: " + ", ".join(CORNERS))
    parser.add_argument("--cases", default="3,4", help="comma-separated, from: 3, 4")
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        corners = [CORNERS[key] for key in choose(args.corners, CORNERS, "corner")]
        cases = choose(args.cases, ("3", "4"), "case")
        paths = kit_paths(os.environ.get("PDK_ROOT"))
        cell = cell_subcircuit()
        log(f"kit {paths['root'] / KIT}, cell {CELL.relative_to(ROOT)} (schematic, not extracted)")

        # Build the decks
        decks = [hand_deck()]
        for corner in corners:
            if "4" in cases:
                decks.append(case4_deck(corner, cell))
            if "3" in cases:
                decks.append(case3_deck(corner, cell))
        log(f"{len(decks)} decks, at most {JOBS} at a time, one thread each")

        # Run them and check the measurement against the hand calculation
        results = run_all(decks, Path(args.run_dir), paths["spiceinit"], paths["root"])
        figures = hand_check(results["hand_check"])
        log(
            f"hand check passed: RC delay {ps(figures['delay'][0]):.2f} ps against {ps(figures['delay'][1]):.2f} ps,"
            f" charge {figures['charge'][0] * 1e15:.3f} fC against {figures['charge'][1] * 1e15:.3f} fC"
        )
        report(corners, results)
    except ReviewError as error:
        print(f"review_cases: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    log(f"done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
