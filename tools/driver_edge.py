"""Driver-shaped input edge"""

import argparse
import os
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from knit_slice import processes  # noqa: E402
from knit_slice.characterise.decks import read_netlist  # noqa: E402
from knit_slice.spice.corners import Corner  # noqa: E402
from knit_slice.spice.deck import deck, ramp, slew_measure  # noqa: E402
from knit_slice.spice.errors import SpiceError  # noqa: E402
from knit_slice.spice.extract import extract as signoff_extract  # noqa: E402
from knit_slice.spice.kit import kit_files  # noqa: E402
from knit_slice.spice.run import run_decks  # noqa: E402

RUN_DIR = Path("build") / "driver_edge"
DRIVER = "sg13g2_inv_1"
PORTS = ("A", "VDD", "VSS", "Y")
CORNER = Corner("typ_1p20V_25C", "typ_1p20V_25C", "mos_tt", 1.2, 25.0)

# Each case is a chain of inv_1 stages from a ramp. Every inverter in the chain, and every inverter loading it,
# drives fanout inv_1 inputs, so the driver's load switches as a loaded gate does; the inverters one level
# further on are left open. The edge is taken at the output of the stage after the shaping stages.
SHAPING_STAGES = 3
RAMPS = (0.02, 0.1, 0.5)
FANOUTS = (1, 2, 4)
CHOSEN = (0.1, 2, 1)

# One more level of loads on the chosen case, to show that the open ends are far enough away
DEEPER = (0.1, 2, 2)

# Give the settings the falling edge turned over. Against the kit's own tables it leaves smaller median and
# greatest errors in delay and slew than the rising edge or the mean of both, whose longer tail from 85% to
# 98% slows the output at the fastest slews.
SHAPE = "fall"

# Shares of the swing at which each edge is timed, in hundredths
FINE = tuple(range(1, 100))

# Shares that the settings give, the ends standing for 1% and 98%. A precursor bump coupled from the stages
# before can cross a smaller share well ahead of the edge. The last 2% is a slow tail whose length depends on
# how far out the loads are drawn, and it would make every edge about 40% longer.
POINTS = (0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.97, 1.0)
ENDS = (0.01, 0.98)
BODY = (0.05, 0.95)

# Stimulus in ns
FIRST = 0.2
SECOND = 2.2
STOP = 4.2
STEP = 0.0005

NS = 1e-9
PS = 1e-12


class EdgeError(Exception):
    pass


def log(message):
    print(f"driver_edge: {message}", flush=True)


@dataclass(frozen=True)
class Case:
    ramp: float
    fanout: int
    depth: int = 1

    @property
    def name(self):
        return f"ramp{self.ramp * 1000:g}ps_fanout{self.fanout}_depth{self.depth}"


def cases():
    return [Case(slew, fanout) for slew in RAMPS for fanout in FANOUTS] + [Case(*DEEPER)]


# Netlist

def extract(root, folder, report=log):
    """Extract the kit's inv_1 into this run's folder with signoff."""
    try:
        extracted = signoff_extract(root, [DRIVER], folder, report=report)
    except SpiceError as error:
        raise EdgeError(str(error)) from None
    return driver_netlist(extracted / f"{DRIVER}.spice")


def driver_netlist(path):
    try:
        netlist = read_netlist(Path(path).resolve(), DRIVER)
    except SpiceError as error:
        raise EdgeError(str(error)) from None
    if sorted(netlist.ports) != list(PORTS):
        raise EdgeError(f"{netlist.path}: {DRIVER} has ports {' '.join(netlist.ports)}, not {', '.join(PORTS)}")
    return netlist


# Deck

def measure_name(edge, share):
    return f"{edge}_{share:02d}"


def inverter(label, netlist, input_node, output_node):
    nets = {"A": input_node, "Y": output_node, "VDD": "vdd", "VSS": "0"}
    return f"x_{label} {' '.join(nets[port] for port in netlist.ports)} {netlist.name}"


def loads(label, node, fanout, depth, netlist):
    """fanout inv_1 inputs on a node, each inverter's output loaded in the same way down to depth levels."""
    lines = []
    if depth > 0:
        for index in range(1, fanout + 1):
            output = f"{label}_{index}"
            lines.append(inverter(output, netlist, node, output))
            lines += loads(output, output, fanout, depth - 1, netlist)
    return lines


def edge_measures(node, vdd):
    """The time at which a node passes every fine share of its rising edge and of its falling edge after it."""
    measures = []
    for edge, start in (("rise", FIRST), ("fall", SECOND)):
        for share in FINE:
            level = share / 100 if edge == "rise" else 1 - share / 100
            measures.append(f".meas tran {measure_name(edge, share)} when v({node})={level * vdd:.6g} "
                            f"{edge}=1 td={start * NS:.6g}")
    return measures


def edge_deck(case, netlist, corner=CORNER):
    """A ramp into a chain of inv_1 stages, each loaded by the case's fanout, timed at the driver's output."""
    vdd = corner.vdd
    body = [".option method=gear reltol=1e-4", "", f"vdd vdd 0 {vdd:g}"]

    # Start the ramp so that the driver's output rises at the first edge
    driver = SHAPING_STAGES + 1
    body.append(f"v_ramp n0 0 {ramp(vdd, driver % 2 == 0, (FIRST * NS, SECOND * NS), case.ramp / 0.6 * NS)}")

    # Load every chain node with the next stage and side loads, and the last stage with loads alone
    for stage in range(1, driver + 2):
        body.append(inverter(f"stage{stage}", netlist, f"n{stage - 1}", f"n{stage}"))
        if stage <= driver:
            for index in range(1, case.fanout):
                side = f"side{stage}_{index}"
                body.append(inverter(side, netlist, f"n{stage}", side))
                body += loads(side, side, case.fanout, case.depth, netlist)
        else:
            body += loads(f"end{stage}", f"n{stage}", case.fanout, case.depth, netlist)

    # Time the driver's input as well as its output
    measures = edge_measures(f"n{driver}", vdd)
    measures += [slew_measure("input_rise", f"n{driver - 1}", "fall", vdd),
                 slew_measure("input_fall", f"n{driver - 1}", "rise", vdd)]
    title = (f"{DRIVER} chain from a {case.ramp:g} ns ramp, {SHAPING_STAGES} shaping stages, {case.fanout} "
             f"{DRIVER} inputs on every inverter to a depth of {case.depth}, {corner.name}")
    return deck(case.name, title, corner, body, measures, STEP * NS, STOP * NS, includes=(str(netlist.path),))


# Shape

def shape(values, edge, source):
    """{share: time in units of the edge's own 20% to 80% time, 0 at 50%}, with a falling edge turned over."""
    try:
        times = {share / 100: values[measure_name(edge, share)] for share in FINE}
    except KeyError as error:
        raise EdgeError(f"{source}: measurement {error.args[0]} is missing") from None
    shares = sorted(times)
    if any(times[later] <= times[earlier] for earlier, later in zip(shares, shares[1:])):
        raise EdgeError(f"{source}: the {edge} edge does not pass its shares in order")
    width = times[0.8] - times[0.2]
    return {share: (times[share] - times[0.5]) / width for share in shares}


def mean_shape(first, second):
    if set(first) != set(second):
        raise EdgeError("the two edges are timed at different shares")
    return {share: (first[share] + second[share]) / 2 for share in first}


def at(curve, share):
    """The time of a share, read straight between the fine shares."""
    shares = sorted(curve)
    if not shares[0] <= share <= shares[-1]:
        raise EdgeError(f"share {share:g} lies outside the timed shares {shares[0]:g} to {shares[-1]:g}")
    for low, high in zip(shares, shares[1:]):
        if low <= share <= high:
            return curve[low] + (curve[high] - curve[low]) * (share - low) / (high - low)
    return curve[shares[0]]


def share_at(points, moment):
    """The share of a piecewise straight edge at a time."""
    if moment <= points[0][0]:
        return points[0][1]
    for (time0, share0), (time1, share1) in zip(points, points[1:]):
        if time0 <= moment <= time1:
            return share0 + (share1 - share0) * (moment - time0) / (time1 - time0)
    return points[-1][1]


def settings_points(curve, digits=3):
    """The settings' points, with share 0 and share 1 placed where the edge passes the ends."""
    found = []
    for share in POINTS:
        source = ENDS[0] if share == 0 else ENDS[1] if share == 1 else share
        found.append((round(at(curve, source), digits) + 0.0, share))
    times = [time for time, _ in found]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise EdgeError(f"the points' times do not rise: {times}")
    return found


def fit_error(curve, points):
    """The greatest share by which the settings' points miss the fine edge up to its last end."""
    return max(abs(share_at(points, time) - share) for share, time in curve.items() if share <= ENDS[1])


def departure(curve, reference):
    """The greatest time, in 20% to 80% units, by which a curve leaves the reference from 5% to 95%."""
    low, high = BODY
    shares = [share for share in curve if low <= share <= high]
    if not shares:
        raise EdgeError("no shares between 5% and 95% to compare")
    return max(abs(curve[share] - reference[share]) for share in shares)


def toml_points(points):
    return "points = [" + ", ".join(f"[{time:g}, {share:g}]" for time, share in points) + "]"


# Run

def core_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def measure(jobs, report=log):
    """The rising, turned-over falling and mean edge of every case, with the driver's input slews and its
    own 20% to 80% times in ps."""
    folder = ROOT / RUN_DIR
    shutil.rmtree(folder / "decks", ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = extract(ROOT, folder, report)
    try:
        kit = kit_files()
        decks = [edge_deck(case, netlist) for case in cases()]
        report(f"{len(decks)} decks, at most {jobs} at a time, one thread each, in {folder / 'decks'}")
        results = run_decks(decks, folder / "decks", kit, jobs, report=report)
    except SpiceError as error:
        raise EdgeError(str(error)) from None

    curves = {}
    for case in cases():
        values = results[case.name]
        rise, fall = shape(values, "rise", case.name), shape(values, "fall", case.name)
        curves[case] = {"rise": rise, "fall": fall, "mean": mean_shape(rise, fall),
                        "input": (values["input_rise"] / PS, values["input_fall"] / PS),
                        "width": tuple((values[measure_name(edge, 80)] - values[measure_name(edge, 20)]) / PS
                                       for edge in ("rise", "fall"))}
    return curves


def report_cases(curves, chosen, report=log):
    """Print each case's edge at the settings' shares and how far it lies from the chosen case."""
    shares = ", ".join(f"{share:g}" for share in POINTS)
    report(f"case: the driver's input slew under its rising and its falling edge (ps); the 20% to 80% time of "
           f"each edge (ps); the times of its {SHAPE} edge at {shares}; departure from the chosen case")
    for case, curve in curves.items():
        times = ", ".join(f"{time:+.3f}" for time, _ in settings_points(curve[SHAPE]))
        report(f"{case.name}: {curve['input'][0]:.1f}, {curve['input'][1]:.1f}; "
               f"{curve['width'][0]:.1f}, {curve['width'][1]:.1f}; {times}; "
               f"{departure(curve[SHAPE], chosen[SHAPE]):.3f}")


def run(jobs, report=log):
    curves = measure(jobs, report)
    chosen_case = Case(*CHOSEN)
    chosen = curves[chosen_case]
    report_cases(curves, chosen, report)

    # Show how far the ramp, the fanout and the open ends move the shape
    groups = (("the ramp", [case for case in curves if (case.fanout, case.depth) == CHOSEN[1:]]),
              ("the fanout", [case for case in curves if (case.ramp, case.depth) == (CHOSEN[0], CHOSEN[2])]),
              ("one more level of loads", [Case(*DEEPER)]))
    for label, others in groups:
        worst = max(others, key=lambda case: (departure(curves[case][SHAPE], chosen[SHAPE]), case.name))
        report(f"{label} moves the edge by up to {departure(curves[worst][SHAPE], chosen[SHAPE]):.3f} of its "
               f"20% to 80% time from 5% to 95%, at {worst.name}")
    report(f"the rising and turned-over falling edge of {chosen_case.name} differ by up to "
           f"{departure(chosen['rise'], chosen['fall']):.3f} from 5% to 95%")
    for form in ("rise", "fall", "mean"):
        report(f"{form} of {chosen_case.name}: {toml_points(settings_points(chosen[form]))}")

    points = settings_points(chosen[SHAPE])
    report(f"chosen: the {SHAPE} of {chosen_case.name}")
    report(f"the points miss that edge by at most {fit_error(chosen[SHAPE], points):.4f} of the swing")
    print("[waveform]", flush=True)
    print(toml_points(points), flush=True)
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take the characterisation's input edge from a chain of kit "
                                                 "inv_1 stages")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at a time (default: the usable cores)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs takes a whole number from 1")
    started = time.monotonic()
    try:
        with processes.stopping_signals(), processes.removed_when_stopped(ROOT / RUN_DIR):
            run(args.jobs or core_count())
    except EdgeError as error:
        print(f"driver_edge: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    except processes.Interrupted as stop:
        print(f"driver_edge: stopped by {stop.name}; every tool has ended and {RUN_DIR} is removed",
              file=sys.stderr, flush=True)
        return stop.status
    log(f"done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
