"""Tests of one characterised arc against a second measurement and a hand estimate"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from knit_slice.characterise import library, settings as settings_file
from knit_slice.spice.kit import kit_files

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "ks_xor2_1.spice"
TYPICAL_LIB = ROOT / "lib" / "knit_slice_typ_1p20V_27C.lib"
CELL = "ks_xor2_1"
TOLERANCE = 0.03
BAND = (0.7, 1.5)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# Edge times in ns; the second edge waits for the first to settle
FIRST_EDGE = 0.05
SECOND_EDGE = 2.5
STOP = 4.5


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    assert match, f"{text!r} is not a SPICE number"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(path):
    """The ports, devices and capacitors of the cell in an extracted netlist."""
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{CELL}\s", line, re.I)]
    assert len(starts) == 1, f"{path}: {len(starts)} subcircuits named {CELL}"
    ports, devices, capacitors = lines[starts[0]].split()[2:], [], []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        assert not words[0].startswith("+"), f"{path}: continuation lines are not read here: {line!r}"
        if words[0][0] in "Xx":
            devices.append((words[1:5], words[5], dict(word.split("=", 1) for word in words[6:] if "=" in word)))
        elif words[0][0] in "Cc":
            capacitors.append((words[1], words[2], value(words[3])))
    return ports, devices, capacitors


def typical_corner():
    found = [corner for corner in library.locked(ROOT) if corner.name == "typ_1p20V_27C"]
    assert len(found) == 1, "the locked limits hold no corner typ_1p20V_27C"
    return found[0]


def run_ngspice(folder, text, kit):
    folder.mkdir(parents=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.cir").write_text(text)
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.root), OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment, capture_output=True,
                             text=True, timeout=120)
    assert process.returncode == 0, f"ngspice exited with {process.returncode} in {folder}: {process.stderr[-500:]}"
    return process.stdout


def shaped(start, slew, initial, final, times):
    """A PWL source that moves from its initial to its final level at start and back at each later time, each
    edge the settings' waveform at this slew."""
    edge = settings_file.read().edge(slew)
    points, level, other = [(0.0, initial)], initial, final
    for time in [start, *times]:
        points += [(time + offset, level + (other - level) * share) for offset, share in edge]
        level, other = other, level
    return "pwl(" + " ".join(f"{t:.9g}n {v:.9g}" for t, v in points) + ")"


def transient_deck(ports, corner, kit, a, slew, load):
    """One copy of the extracted cell with A held at a and both B rails switched twice by the settings' edge."""
    vdd = corner.vdd
    b = 1 - a
    nets = {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n", "Y": "y", "Y_N": "y_n", "VDD": "vdd", "VSS": "0"}
    assert sorted(ports) == sorted(nets), f"{EXTRACTED}: ports {ports}"
    return "\n".join([
        f"* {CELL} with A at {a}, one copy",
        f".lib {kit.models} {corner.models}",
        f".include {EXTRACTED}",
        f".temp {corner.temperature:g}",
        f"vdd vdd 0 {vdd:g}",
        f"va a 0 dc {a * vdd:g}",
        f"van a_n 0 dc {(1 - a) * vdd:g}",
        f"vb b 0 {shaped(FIRST_EDGE, slew, b * vdd, (1 - b) * vdd, [SECOND_EDGE])}",
        f"vbn b_n 0 {shaped(FIRST_EDGE, slew, (1 - b) * vdd, b * vdd, [SECOND_EDGE])}",
        f"x1 {' '.join(nets[port] for port in ports)} {CELL}",
        f"cy y 0 {load:g}p",
        f"cyn y_n 0 {load:g}p",
        f".tran 1p {STOP:g}n 0 1p",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata wave.txt v(b) v(y) v(y_n)",
        ".endc",
        ".end",
        "",
    ])


def crossing(t, v, level, rising, after):
    """The first time after a given time that v crosses a level in one direction, by linear interpolation."""
    above = v > level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    found = found[t[found] >= after]
    assert len(found), f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s"
    i = found[0]
    if rising:
        return float(np.interp(level, [v[i], v[i + 1]], [t[i], t[i + 1]]))
    return float(np.interp(level, [v[i + 1], v[i]], [t[i + 1], t[i]]))


def edges(folder, vdd):
    """Y's fall after the first B edge and its rise after the second, as 50% delay and 20-80% slew in ns."""
    data = np.loadtxt(folder / "wave.txt")
    t, b, y, y_n = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    # Hold each edge to a settled start
    before = t < SECOND_EDGE * 1e-9
    assert y[before][-1] < 0.01 * vdd and y_n[before][-1] > 0.99 * vdd, f"{folder}: Y did not settle low"
    assert y[-1] > 0.99 * vdd and y_n[-1] < 0.01 * vdd, f"{folder}: Y did not settle high"

    found = {}
    for edge, after in (("fall", 0.0), ("rise", SECOND_EDGE * 1e-9)):
        b_rising = b[t >= after][0] < vdd / 2
        y_rising = edge == "rise"
        start = crossing(t, b, vdd / 2, b_rising, after)
        delay = crossing(t, y, vdd / 2, y_rising, after) - start
        low, high = crossing(t, y, 0.2 * vdd, y_rising, after), crossing(t, y, 0.8 * vdd, y_rising, after)
        found[edge] = (delay * 1e9, abs(high - low) * 1e9)
    return found


def liberty_point(key, slew, load, when=None):
    """One point of a committed typical B to Y table, the default arc or the one under when, read without the
    characteriser's own reader."""
    parsed = parse_liberty(TYPICAL_LIB.read_text())
    cell = [item for item in parsed.get_groups("cell") if str(item.args[0]) == CELL][0]
    pin = [item for item in cell.get_groups("pin") if str(item.args[0]) == "Y"][0]
    timings = [item for item in pin.get_groups("timing") if str(item.get("related_pin")).strip('"') == "B"
               and (str(item.get("when")).strip('"') if item.get("when") is not None else None) == when]
    assert len(timings) == 1, f"{TYPICAL_LIB}: {len(timings)} B to Y timing groups under when {when}"
    table = timings[0].get_groups(key)[0]
    template = [item for item in parsed.get_groups("lu_table_template") if str(item.args[0]) == str(table.args[0])][0]
    rows = [[float(word) for word in str(row).strip('"').split(",")] for row in table.get("values")]
    slews = [float(word) for word in str(template.get("index_1")[0]).strip('"').split(",")]
    loads = [float(word) for word in str(template.get("index_2")[0]).strip('"').split(",")]
    return rows[slews.index(slew)][loads.index(load)]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; `signoff extract signoff/knit_slice.toml` writes it from the built cells")
    corner, kit, found = typical_corner(), kit_files(), settings_file.read()
    ports, devices, capacitors = subcircuit(EXTRACTED)
    screen = found.screen_points("pass output")[-1][2:]
    table = (found.slews[0], found.loads["pass output"][-1])
    run_dir = tmp_path_factory.mktemp("char_measure")

    # Measure both side states of each Y edge at the screening point and at the table point
    results = {}
    for label, (slew, load) in (("screen", screen), ("table", table)):
        for a in (0, 1):
            folder = run_dir / f"{label}_a{a}"
            run_ngspice(folder, transient_deck(ports, corner, kit, a, slew, load), kit)
            results[(label, a)] = edges(folder, corner.vdd)

    # Take the slower side state of each edge at the table point, which the default arc holds
    chosen = {edge: max((0, 1), key=lambda a: results[("table", a)][edge][0]) for edge in ("fall", "rise")}
    return {"corner": corner, "kit": kit, "table": table, "results": results, "chosen": chosen,
            "devices": devices, "capacitors": capacitors, "run_dir": run_dir}


@pytest.mark.ngspice
def test_fall_delay_and_slew_match_a_one_copy_deck(measured):
    print("comparing the Liberty B to Y fall at 10 ps, 40 fF with a one-copy ngspice deck measured in numpy")
    slew, load = measured["table"]
    a = measured["chosen"]["fall"]
    delay, transition = measured["results"][("table", a)]["fall"]
    other = measured["results"][("table", 1 - a)]["fall"]
    liberty_delay = liberty_point("cell_fall", slew, load)
    liberty_slew = liberty_point("fall_transition", slew, load)
    print(f"A at {a}: delay {delay * 1e3:.2f} ps against Liberty {liberty_delay * 1e3:.2f} ps, "
          f"slew {transition * 1e3:.2f} ps against {liberty_slew * 1e3:.2f} ps; A at {1 - a} gives "
          f"{other[0] * 1e3:.2f} ps and {other[1] * 1e3:.2f} ps")
    assert liberty_delay == pytest.approx(delay, rel=TOLERANCE, abs=0)
    assert liberty_slew == pytest.approx(transition, rel=TOLERANCE, abs=0)


@pytest.mark.ngspice
def test_each_side_state_table_matches_its_own_state(measured):
    print("comparing the B to Y fall under each side state's when with that state's one-copy deck")
    slew, load = measured["table"]
    for a, when in ((0, "!A&A_N"), (1, "A&!A_N")):
        delay, transition = measured["results"][("table", a)]["fall"]
        stated = liberty_point("cell_fall", slew, load, when)
        print(f"when {when}: Liberty {stated * 1e3:.2f} ps, deck {delay * 1e3:.2f} ps")
        assert stated == pytest.approx(delay, rel=TOLERANCE, abs=0)
        assert liberty_point("fall_transition", slew, load, when) == pytest.approx(transition, rel=TOLERANCE, abs=0)


@pytest.mark.ngspice
def test_fall_delay_lies_in_a_band_around_a_hand_estimate(tmp_path, measured):
    print("holding the Liberty B to Y fall at 10 ps, 40 fF to a one-nMOS discharge estimate")
    corner, kit = measured["corner"], measured["kit"]
    slew, load = measured["table"]
    vdd = corner.vdd

    # Find the pass nMOS on Y, which discharges it into the held low pass input
    passes = [(terminals, parameters) for terminals, model, parameters in measured["devices"]
              if model == "sg13_lv_nmos" and "Y" in (terminals[0], terminals[2])]
    sizes = {(value(parameters["w"]), value(parameters["l"])) for _, parameters in passes}
    assert len(passes) == 2 and len(sizes) == 1, f"{EXTRACTED}: pass devices on Y {passes}"
    width, length = sizes.pop()

    # Take its drain current at Vgs = VDD from two operating points
    text = "\n".join([
        "* pass nMOS drain current",
        f".lib {kit.models} {corner.models}",
        f".temp {corner.temperature:g}",
        f"vd d 0 dc {vdd:g}",
        f"vg g 0 dc {vdd:g}",
        f"xm d g 0 0 sg13_lv_nmos w={width:.6g} l={length:.6g}",
        ".control",
        "set num_threads=1",
        "op",
        "let id_full = -i(vd)",
        "print id_full",
        f"alter vd dc={vdd / 2:g}",
        "op",
        "let id_half = -i(vd)",
        "print id_half",
        ".endc",
        ".end",
        "",
    ])
    stdout = run_ngspice(tmp_path / "pass_nmos", text, kit)
    currents = dict(re.findall(r"^(id_full|id_half)\s*=\s*(\S+)", stdout, re.MULTILINE))
    assert sorted(currents) == ["id_full", "id_half"], stdout[-500:]
    current = (float(currents["id_full"]) + float(currents["id_half"])) / 2
    assert current > 0

    # Treat every net but Y as AC ground, so each extracted capacitor on Y counts whole
    own = sum(farads for first, second, farads in measured["capacitors"] if "Y" in (first, second))
    total = load * 1e-12 + own
    estimate = total * (vdd / 2) / current * 1e9 + settings_file.read().ramp(slew) / 2
    liberty_delay = liberty_point("cell_fall", slew, load)
    ratio = liberty_delay / estimate
    print(f"estimate {estimate * 1e3:.1f} ps = ({load * 1e3:g} fF load + {own * 1e15:.3f} fF on Y) x {vdd / 2:g} V"
          f" / {current * 1e6:.1f} uA (mean of {float(currents['id_full']) * 1e6:.1f} and "
          f"{float(currents['id_half']) * 1e6:.1f} uA, W {width * 1e6:g} um, L {length * 1e6:g} um) + half of the "
          f"{settings_file.read().ramp(slew) * 1e3:.1f} ps edge; Liberty {liberty_delay * 1e3:.1f} ps, ratio {ratio:.3f}, "
          f"band {BAND[0]} to {BAND[1]}")
    assert BAND[0] <= ratio <= BAND[1]

    # Hold the band narrow enough that twice or half the Liberty figure falls outside it
    assert not BAND[0] <= 2 * ratio <= BAND[1] and not BAND[0] <= ratio / 2 <= BAND[1]


@pytest.mark.ngspice
def test_liberty_rise_and_fall_are_not_swapped(measured):
    print("checking that the Liberty B to Y rise and fall at 10 ps, 40 fF differ in the measured sense")
    slew, load = measured["table"]
    fall = measured["results"][("table", measured["chosen"]["fall"])]["fall"][0]
    rise = measured["results"][("table", measured["chosen"]["rise"])]["rise"][0]
    liberty_fall, liberty_rise = liberty_point("cell_fall", slew, load), liberty_point("cell_rise", slew, load)
    print(f"measured rise {rise * 1e3:.2f} ps and fall {fall * 1e3:.2f} ps; "
          f"Liberty cell_rise {liberty_rise * 1e3:.2f} ps and cell_fall {liberty_fall * 1e3:.2f} ps")
    assert abs(rise - fall) > 2 * TOLERANCE * max(rise, fall), "the measured edges are too close to tell apart"
    assert (liberty_rise > liberty_fall) == (rise > fall)
    assert liberty_rise == pytest.approx(rise, rel=TOLERANCE, abs=0)
