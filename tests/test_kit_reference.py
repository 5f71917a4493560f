"""The characteriser against the kit's own Liberty"""

import dataclasses
import math
import shutil
import statistics
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import LibertyParserError, parse_liberty

from knit_slice.characterise import settings as settings_file
from knit_slice.characterise.characteriser import characterise
from knit_slice.spice.corners import Corner
from knit_slice.spice.kit import kit_files

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(__file__).resolve().parent / "cases" / "kit_reference"
SIGNOFF_CONFIG = "signoff/knit_slice.toml"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")
KIT_LIBERTY = Path("libs.ref") / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER = Corner("typ_1p20V_25C", "typ_1p20V_25C", "mos_tt", 1.2, 25.0)
OUTPUT = "Y"
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}

# Five of the seven points of each of the kit's axes, in ns and pF. The slews stop at 1.263 ns because an edge
# lasts about four times its slew, so the kit's 2.5074 ns point would make the run half as long again.
SLEWS = (0.0186, 0.0966, 0.3294, 0.6408, 1.263)
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)


@dataclass(frozen=True)
class Band:
    median: float
    least: float
    greatest: float


# Relative errors of the characteriser's default arcs against the kit's tables, (ours - kit) / kit, at the points
# above. This test, run with the settings' waveform set to the points that tools/driver_edge.py prints, gave
# these median, least and greatest errors:
#
#   inv_1 delay -0.4%, -4.3%, +6.0%      nand2_1 delay -0.3%, -4.7%, +9.6%
#   inv_1 slew  +0.2%, -5.1%, +13.6%     nand2_1 slew  +0.2%, -4.4%, +18.9%
#
# and with the waveform set to a straight ramp, [[-0.8333, 0], [0.8333, 1]]:
#
#   inv_1 delay -4.1%, -12.8%, +8.1%     nand2_1 delay -3.5%, -9.7%, +10.8%
#   inv_1 slew  -2.1%, -18.7%, +10.1%    nand2_1 slew  -0.6%, -14.0%, +9.4%
#
# Each bound lies about 2 points beyond the waveform's figures. The ramp's delay medians and its least delays
# and slews of both cells fall outside. The greatest errors lie at the lightest load, at the fastest slew for the
# slews and at the slowest for the delays, where the kit's own figures are smallest.
BANDS = {"delay": Band(0.02, -0.07, 0.12), "slew": Band(0.02, -0.07, 0.21)}


class ComparisonError(Exception):
    pass


@dataclass(frozen=True)
class Error:
    value: float
    label: str


@dataclass(frozen=True)
class Summary:
    median: float
    least: Error
    greatest: Error


# Kit tables

def read_kit(path):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path}: the kit's Liberty is missing")
    try:
        return parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as problem:
        raise ComparisonError(f"{path}: cannot read the kit's Liberty ({' '.join(str(problem).split())})") from None


def only(groups, what, where):
    if len(groups) != 1:
        raise ComparisonError(f"{where} has {len(groups)} {what}, not one")
    return groups[0]


def attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise ComparisonError(f"{where} gives {key} {len(values)} times, not once")
    return values[0]


def name_of(value):
    return str(value).strip().strip('"')


def numbers(value, where):
    words = name_of(value).replace("\\\n", "").split(",")
    try:
        found = [float(word) for word in words]
    except ValueError:
        raise ComparisonError(f"{where}: {name_of(value)!r} is not a list of numbers") from None
    if not all(math.isfinite(item) for item in found):
        raise ComparisonError(f"{where}: {name_of(value)!r} holds a number that is not finite")
    return found


def position(index, point):
    return next((k for k, item in enumerate(index) if math.isclose(point, item, rel_tol=1e-9)), None)


def kit_table(library, cell, related, name, where):
    """One table of the kit's arc from related to Y, at the test's slews and loads, as [slew][load] in ns."""
    where = f"{where}: cell {cell}"
    group = only([item for item in library.get_groups("cell") if name_of(item.args[0]) == cell],
                 "cells named so", where)
    pin = only([item for item in group.get_groups("pin") if name_of(item.args[0]) == OUTPUT],
               f"pins {OUTPUT}", where)
    where = f"{where} pin {OUTPUT}"
    timing = only([item for item in pin.get_groups("timing")
                   if [name_of(value) for value in item.get_attributes("related_pin")] == [related]
                   and not item.get_attributes("when")],
                  f"timing groups related to {related} without a condition", where)
    where = f"{where} timing related to {related}"
    table = only(timing.get_groups(name), f"{name} tables", where)
    where = f"{where} {name}"

    # Read the table's own indexes and its rows
    indexes = []
    for key in ("index_1", "index_2"):
        value = attribute(table, key, where)
        items = value if isinstance(value, list) else [value]
        if len(items) != 1:
            raise ComparisonError(f"{where}: {key} is not one list of numbers")
        indexes.append(numbers(items[0], f"{where} {key}"))
    rows = attribute(table, "values", where)
    rows = [numbers(row, f"{where} values") for row in (rows if isinstance(rows, list) else [rows])]
    if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
        raise ComparisonError(f"{where}: the values are not {len(indexes[0])} rows of {len(indexes[1])}")

    # Take the test's points, which must be points of the table
    for axis, points, index in (("slew", SLEWS, indexes[0]), ("load", LOADS, indexes[1])):
        missing = [point for point in points if position(index, point) is None]
        if missing:
            raise ComparisonError(f"{where} has no {axis} point {', '.join(f'{item:g}' for item in missing)}")
    return [[rows[position(indexes[0], slew)][position(indexes[1], load)] for load in LOADS] for slew in SLEWS]


# Comparison

def errors(ours, kit, label):
    """The relative error at every point of two [slew][load] tables."""
    found = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            if not kit[i][j] > 0:
                raise ComparisonError(f"{label}: the kit's value at {slew:g} ns, {load:g} pF is {kit[i][j]!r}, "
                                     f"not positive")
            value = ours[i][j]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ComparisonError(f"{label}: the characterised value at {slew:g} ns, {load:g} pF is {value!r}")
            found.append(Error(value / kit[i][j] - 1, f"{label} at {slew:g} ns, {load:g} pF"))
    return found


def summary(found):
    """The median error, and the least and greatest with their points; the first of equals stays."""
    if not found:
        raise ComparisonError("no errors to summarise")
    least = greatest = found[0]
    for item in found[1:]:
        if item.value < least.value:
            least = item
        if item.value > greatest.value:
            greatest = item
    return Summary(statistics.median(item.value for item in found), least, greatest)


def judge(name, kind, figures, band):
    """Every way in which one cell's figures of one kind leave their band."""
    misses = []
    if abs(figures.median) > band.median:
        misses.append(f"{name} {kind}: median error {figures.median:+.1%} is past ±{band.median:.0%}")
    if figures.least.value < band.least:
        misses.append(f"{name} {kind}: {figures.least.value:+.1%} ({figures.least.label}) is below {band.least:+.0%}")
    if figures.greatest.value > band.greatest:
        misses.append(f"{name} {kind}: {figures.greatest.value:+.1%} ({figures.greatest.label}) is above "
                      f"{band.greatest:+.0%}")
    return misses


def compare(results, library, where):
    """{(cell, kind): Summary} of the characterised default arcs against the kit's tables."""
    found = {}
    for cell in KIT_CELLS:
        result = results.get(cell)
        if result is None:
            raise ComparisonError(f"the characteriser gave no result for {cell}")
        output = only([item for item in result.outputs if item.pin == OUTPUT], f"outputs {OUTPUT}", cell)
        if not output.timings:
            raise ComparisonError(f"{cell}: the characteriser gave no arcs to {OUTPUT}")
        by_kind = {kind: [] for kind in BANDS}
        for timing in output.timings:
            for name, kind in TABLES.items():
                ours = timing.tables.get(name)
                if ours is None:
                    raise ComparisonError(f"{cell}: the characteriser gave no {name} table from {timing.pin}")
                kit = kit_table(library, cell, timing.pin, name, where)
                by_kind[kind] += errors(ours, kit, f"{cell} {timing.pin} {name}")
        for kind, items in by_kind.items():
            found[(cell, kind)] = summary(items)
    return found


# Run

def extract(folder):
    program = shutil.which("signoff")
    if not program:
        pytest.fail("signoff is not on PATH, so the kit's cells cannot be extracted")
    command = [program, "extract", SIGNOFF_CONFIG, *KIT_CELLS, "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff")]
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if process.returncode != 0:
        last = (process.stderr.strip() or process.stdout.strip() or "no message").splitlines()[-1]
        pytest.fail(f"signoff extract exited with {process.returncode}: {last}")
    return folder / "extracted"


def kit_settings():
    """The library's settings, its waveform included, on five points of each of the kit's axes."""
    found = settings_file.read()
    return dataclasses.replace(found, slews=SLEWS, loads={kind: LOADS for kind in found.loads})


@pytest.mark.ngspice
def test_kit_cells_match_the_kits_liberty(tmp_path):
    kit = kit_files()
    path = kit.folder / KIT_LIBERTY
    library = read_kit(path)
    print(f"extracting {' and '.join(KIT_CELLS)} with signoff extract into {tmp_path}")
    started = time.monotonic()
    extracted = extract(tmp_path)

    # Characterise the kit's cells on the library's waveform at the kit's own points
    settings = kit_settings()
    print(f"characterising them at {CORNER.name} on the settings' waveform of {len(settings.waveform)} points, "
          f"slews {', '.join(f'{slew:g}' for slew in SLEWS)} ns, loads {', '.join(f'{load:g}' for load in LOADS)} pF")
    results = characterise(list(KIT_CELLS), [CORNER], ROOT, settings, 2, tmp_path / "run", kit,
                           cells_folder=CELLS, extracted=extracted, report=print, extract_first=False)
    print(f"characterised in {time.monotonic() - started:.1f} s")

    # Compare every default arc with the kit's tables
    found = compare(results[CORNER.name], library, path)
    misses = []
    for (cell, kind), figures in found.items():
        band = BANDS[kind]
        print(f"{cell} {kind}: median {figures.median:+.1%}, least {figures.least.value:+.1%} "
              f"({figures.least.label}), greatest {figures.greatest.value:+.1%} ({figures.greatest.label}); "
              f"band ±{band.median:.0%} median, {band.least:+.0%} to {band.greatest:+.0%}")
        misses += judge(cell, kind, figures, band)
    assert not misses, "; ".join(misses)


# Comparison pieces

def flat(value):
    return [[value] * len(LOADS) for _ in SLEWS]


def test_a_missing_kit_liberty_fails_naming_it(tmp_path):
    print("reading a kit Liberty that is not there")
    with pytest.raises(ComparisonError, match="nokit.lib: the kit's Liberty is missing"):
        read_kit(tmp_path / "nokit.lib")


def test_a_garbled_kit_liberty_fails(tmp_path):
    print("reading a kit Liberty cut off inside a group")
    path = tmp_path / "garbled.lib"
    path.write_text("library (nokit) {\n  cell (sg13g2_inv_1) {\n")
    with pytest.raises(ComparisonError, match="cannot read the kit's Liberty"):
        read_kit(path)


LIBRARY = """library (nokit) {
  cell (sg13g2_inv_1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (table) {
          index_1 ("%s");
          index_2 ("%s");
          values (%s);
        }
      }
    }
  }
}
"""


def case_library(slews, loads, rows=None):
    rows = rows or [", ".join(str((i + 1) * 10 + j + 1) for j in range(len(loads))) for i in range(len(slews))]
    text = LIBRARY % (", ".join(map(str, slews)), ", ".join(map(str, loads)), ", ".join(f'"{row}"' for row in rows))
    return parse_liberty(text)


def test_the_kit_table_is_read_at_the_test_points():
    print("reading a seven by seven table at five slews and five loads")
    slews = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    loads = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    table = kit_table(case_library(slews, loads), "sg13g2_inv_1", "A", "cell_rise", "case")
    assert table[0] == [11, 12, 14, 16, 17]
    assert [row[0] for row in table] == [11, 21, 41, 51, 61]


def test_a_missing_table_fails_naming_it():
    print("reading a fall table that the case Liberty lacks")
    library = case_library(SLEWS, LOADS)
    with pytest.raises(ComparisonError, match="timing related to A has 0 cell_fall tables, not one"):
        kit_table(library, "sg13g2_inv_1", "A", "cell_fall", "case")
    with pytest.raises(ComparisonError, match="cell sg13g2_nand2_1 has 0 cells named so, not one"):
        kit_table(library, "sg13g2_nand2_1", "A", "cell_rise", "case")
    with pytest.raises(ComparisonError, match="has 0 timing groups related to B"):
        kit_table(library, "sg13g2_inv_1", "B", "cell_rise", "case")


def test_a_table_without_a_test_point_fails():
    print("reading a table whose slew axis lacks 1.263 ns")
    library = case_library((0.0186, 0.0966, 0.3294, 0.6408, 1.26), LOADS)
    with pytest.raises(ComparisonError, match="has no slew point 1.263"):
        kit_table(library, "sg13g2_inv_1", "A", "cell_rise", "case")


def test_a_garbled_table_row_fails():
    print("reading a table with a word among its values")
    library = case_library(SLEWS, LOADS, ["1, 2, 3, 4, 5"] * 4 + ["1, 2, x, 4, 5"])
    with pytest.raises(ComparisonError, match="is not a list of numbers"):
        kit_table(library, "sg13g2_inv_1", "A", "cell_rise", "case")


def test_errors_are_relative_to_the_kit():
    print("errors of 0.11 ns against 0.1 ns and of 0.09 ns against 0.1 ns")
    found = errors(flat(0.11), flat(0.1), "case")
    assert len(found) == len(SLEWS) * len(LOADS)
    assert all(item.value == pytest.approx(0.1) for item in found)
    assert errors(flat(0.09), flat(0.1), "case")[0].value == pytest.approx(-0.1)


def test_a_missing_or_unusable_value_fails():
    print("errors with a table point left empty and a kit point at zero")
    ours = flat(0.1)
    ours[2][3] = None
    with pytest.raises(ComparisonError, match="characterised value at 0.3294 ns, 0.18 pF is None"):
        errors(ours, flat(0.1), "case")
    with pytest.raises(ComparisonError, match="not positive"):
        errors(flat(0.1), flat(0.0), "case")


def test_summary_picks_the_least_and_greatest_in_either_order():
    print("summarising unequal errors given in both orders")
    items = [Error(-0.05, "low"), Error(0.02, "middle"), Error(0.08, "high")]
    for order in (items, items[::-1]):
        found = summary(order)
        assert found.median == pytest.approx(0.02)
        assert (found.least.label, found.greatest.label) == ("low", "high")


def test_summary_of_nothing_fails():
    print("summarising no errors")
    with pytest.raises(ComparisonError, match="no errors to summarise"):
        summary([])


@pytest.mark.parametrize("kind", sorted(BANDS))
def test_the_band_holds_just_inside_and_fails_just_past_each_end(kind):
    band = BANDS[kind]
    step = 0.001
    print(f"judging {kind} figures {step:.1%} inside and past each end of the band")
    inside = Summary(band.median - step, Error(band.least + step, "low"), Error(band.greatest - step, "high"))
    assert judge("case", kind, inside, band) == []
    assert judge("case", kind, dataclasses.replace(inside, median=-band.median + step), band) == []
    past = [
        dataclasses.replace(inside, median=band.median + step),
        dataclasses.replace(inside, median=-band.median - step),
        dataclasses.replace(inside, least=Error(band.least - step, "low")),
        dataclasses.replace(inside, greatest=Error(band.greatest + step, "high")),
    ]
    for figures in past:
        assert len(judge("case", kind, figures, band)) == 1
