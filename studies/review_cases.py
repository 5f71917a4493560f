"""Second review cases on ks_xor2_1"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from knit_slice import processes  # noqa: E402
from knit_slice.spice.corners import locked_corners  # noqa: E402
from knit_slice.spice.deck import (  # noqa: E402
    cell_subcircuit, charge_measure, deck, delay_measure, ramp, slew_measure, supplies,
)
from knit_slice.spice.errors import SpiceError  # noqa: E402
from knit_slice.spice.hand import LowPass, hand_check, hand_deck  # noqa: E402
from knit_slice.spice.kit import STDCELL, kit_files  # noqa: E402
from knit_slice.spice.run import run_decks  # noqa: E402

CELL = ROOT / "cells" / "ks_xor2_1" / "ks_xor2_1.cdl"
RUN_DIR = ROOT / "build" / "studies" / "review_cases"
DRIVER = "sg13g2_inv_1"
JOBS = 2
STUDIED = {"typ": "typ_1p20V_27C", "slow": "slow_1p08V_m40C"}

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
HAND = LowPass(
    resistance=10e3, capacitance=10e-15, vdd=1.2, ramp_time=RAMP,
    edge=FIRST_EDGE, stop=SECOND_EDGE, step=STEP, tolerance=0.01,
)

RAILS = {"y": "Y", "yn": "Y_N"}
EDGES = ("rise", "fall")


class ReviewError(Exception):
    pass


def log(message):
    print(f"review_cases: {message}", flush=True)


def studied_corners():
    """The studied corners, read from the locked limits."""
    return locked_corners(STUDIED)


# Deck pieces

def stimulus(vdd, rising):
    return ramp(vdd, rising, (FIRST_EDGE, SECOND_EDGE), RAMP)


def cell_copy(copy, a, a_n, b, b_n, y_load, yn_load):
    return [
        f"x_{copy} {a} {a_n} {b} {b_n} y_{copy} yn_{copy} vdd vss ks_xor2_1",
        f"c_y_{copy} y_{copy} 0 {y_load:g}",
        f"c_yn_{copy} yn_{copy} 0 {yn_load:g}",
    ]


# Case 4, other-rail load

def case4_deck(corner, cell=None):
    vdd = corner.vdd
    body = [cell or cell_subcircuit(CELL), "", *supplies(corner)]
    body += [
        f"va a 0 {vdd:g}",
        "va_n a_n 0 0",
        f"vb b 0 {stimulus(vdd, True)}",
        f"vb_n b_n 0 {stimulus(vdd, False)}",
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
    return deck(f"case4_{corner.key}", f"case 4 other-rail load, {corner.name}", corner, body, measures, STEP, STOP)


# Case 3, pass input driven by a kit inverter

def case3_deck(corner, cell=None):
    vdd = corner.vdd
    body = [cell or cell_subcircuit(CELL), "", *supplies(corner)]
    body += [
        "vb b 0 0",
        f"vb_n b_n 0 {vdd:g}",
        f"vin_a in_a 0 {stimulus(vdd, True)}",
        f"vin_a_n in_a_n 0 {stimulus(vdd, False)}",
    ]

    # Place a ramp-driven and an inverter-driven copy per load
    for load, capacitance in LOADS.items():
        copy = f"ideal_{load}"
        body += [f"va_{copy} a_{copy} 0 {stimulus(vdd, True)}", f"va_n_{copy} a_n_{copy} 0 {stimulus(vdd, False)}"]
        body += cell_copy(copy, f"a_{copy}", f"a_n_{copy}", "b", "b_n", capacitance, capacitance)
        copy = f"inv_{load}"
        body += [
            f"x_drive_a_{copy} a_{copy} in_a_n vdd vss {DRIVER}",
            f"x_drive_a_n_{copy} a_n_{copy} in_a vdd vss {DRIVER}",
        ]
        body += cell_copy(copy, f"a_{copy}", f"a_n_{copy}", "b", "b_n", capacitance, capacitance)

    # Measure from the driver's input, since Y follows A with B low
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
    return deck(f"case3_{corner.key}", title, corner, body, measures, STEP, STOP, includes=(STDCELL,))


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


def run_cases(args):
    """Build and run the decks of the chosen cases and print their tables."""
    keys = choose(args.corners, STUDIED, "corner")
    cases = choose(args.cases, ("3", "4"), "case")
    locked = studied_corners()
    corners = [locked[key] for key in keys]
    kit = kit_files()
    cell = cell_subcircuit(CELL)
    log(f"kit {kit.folder}, cell {CELL.relative_to(ROOT)} (schematic, not extracted)")

    # Build the decks
    hand = hand_deck(HAND)
    decks = [hand]
    for corner in corners:
        if "4" in cases:
            decks.append(case4_deck(corner, cell))
        if "3" in cases:
            decks.append(case3_deck(corner, cell))
    log(f"{len(decks)} decks, at most {JOBS} at a time, one thread each")

    # Run them and check the measurement against the hand calculation, removing their folders when stopped
    with processes.removed_when_stopped(*(Path(args.run_dir) / deck.name for deck in decks)):
        results = run_decks(decks, Path(args.run_dir), kit, JOBS, report=log)
    figures = hand_check(results[hand.name], HAND)
    log(
        f"hand check passed: RC delay {ps(figures['delay'][0]):.2f} ps against {ps(figures['delay'][1]):.2f} ps,"
        f" charge {figures['charge'][0] * 1e15:.3f} fC against {figures['charge'][1] * 1e15:.3f} fC"
    )
    report(corners, results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the second review's cases 3 and 4 on the ks_xor2_1 schematic")
    parser.add_argument("--corners", default="typ,slow", help="comma-separated, from: " + ", ".join(STUDIED))
    parser.add_argument("--cases", default="3,4", help="comma-separated, from: 3, 4")
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        with processes.stopping_signals():
            run_cases(args)
    except (ReviewError, SpiceError) as error:
        print(f"review_cases: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    except processes.Interrupted as stop:
        print(f"review_cases: stopped by {stop.name}; every ngspice run has ended and its deck folders are removed",
              file=sys.stderr, flush=True)
        return stop.status
    log(f"done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
