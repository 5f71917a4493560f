"""Tests of the cell datasheets and layout pictures"""

import re
from datetime import datetime
from pathlib import Path

import gdstk
import pytest

from knit_slice.characterise import datasheet, liberty, library, picture
from knit_slice.characterise.datasheet import DatasheetError
from knit_slice.layout import kit

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
LIB = CASES / "lib"
CONFIG = CASES / "signoff" / "case.toml"
SETTINGS = CASES / "settings.toml"
LIBRARIES = {"typ": LIB / "knit_slice_typ.lib", "slow": LIB / "knit_slice_slow.lib"}
SWING = {"ks_case_1": "case_swing*", "ks_buf_1": "buf_levels"}


def render(name, libraries=None, swing=None, settings=SETTINGS, config=CONFIG):
    return datasheet.render(name, CASES, libraries or LIBRARIES, swing or SWING.get(name), config, settings)


def rows(text, heading):
    """The table rows of the section under a heading, as lists of cells."""
    section = text.split(heading + "\n", 1)[1].split("\n#", 1)[0]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in section.splitlines()
            if line.startswith("|") and not line.startswith("| ---")]


def arc(text, corner, name):
    return next(row[1:] for row in rows(text, f"### {corner}") if row[0] == name)


def variant(tmp_path, source, old, new, name="variant.lib"):
    """A copy of a case Liberty file with one piece of text replaced, in the ks_buf_1 cell where it occurs there."""
    content = source.read_text()
    start = content.find("cell (ks_buf_1)")
    start = start if old in content[start:] else 0
    assert old in content[start:], f"{old!r} is not in {source.name}"
    path = tmp_path / name
    path.write_text(content[:start] + content[start:].replace(old, new, 1))
    return path


def settings(tmp_path, slew, load):
    path = tmp_path / "settings.toml"
    path.write_text(f"[reference]\nslew = {slew}\nload = {load}\n")
    return path


def layout(path, name="ks_buf_1", extra=(), copies=1, timestamp=None):
    """A small GDS of one cell drawn on kit layers, with pin labels."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    shapes = [("NWell.drawing", (-0.24, 1.75), (1.2, 4.17)), ("Activ.drawing", (0.2, 0.5), (0.8, 1.2)),
              ("GatPoly.drawing", (0.45, 0.3), (0.58, 1.4)), ("Cont.drawing", (0.25, 0.8), (0.41, 0.96)),
              ("Metal1.drawing", (0, -0.22), (0.96, 0.22)), ("Metal1.pin", (0, -0.22), (0.96, 0.22)),
              ("prBoundary.boundary", (0, 0), (0.96, 3.78))] + list(extra)
    for copy in range(copies):
        for layer, low, high in shapes:
            number, datatype = kit.layer(layer)
            top.add(gdstk.rectangle((low[0] + copy, low[1]), (high[0] + copy, high[1]),
                                    layer=number, datatype=datatype))
    number, texttype = kit.layer("Metal1.text")
    top.add(gdstk.Label("VSS", (0.48, 0), layer=number, texttype=texttype))
    top.add(gdstk.Label("A", (0.5, 1.0), layer=number, texttype=texttype))
    library.write_gds(str(path), timestamp=timestamp)
    return path


# Interpolation

def test_interpolate_matches_a_hand_value():
    print("interpolating a 2 by 2 table that is not a plane, at a quarter and a half of its indexes")
    # Weights 0.75 * 0.75, 0.75 * 0.25, 0.25 * 0.75 and 0.25 * 0.25 on 1, 3, 5 and 11 give 2.75
    assert datasheet.interpolate([[0, 1], [0, 2]], [1, 3, 5, 11], [0.25, 0.5]) == pytest.approx(2.75)


def test_interpolate_at_grid_points_and_edges():
    print("interpolating a 3 by 3 table at its corners, an inner point and the far edge")
    indexes, values = [[0.02, 0.1, 0.4], [0.002, 0.01, 0.04]], [1, 2, 3, 4, 5, 6, 7, 8, 9]
    assert datasheet.interpolate(indexes, values, [0.02, 0.002]) == 1
    assert datasheet.interpolate(indexes, values, [0.4, 0.04]) == 9
    assert datasheet.interpolate(indexes, values, [0.1, 0.01]) == 5
    assert datasheet.interpolate(indexes, values, [0.4, 0.025]) == pytest.approx(8.5)


def test_interpolate_refuses_a_point_outside():
    print("interpolating a table just past its last slew")
    with pytest.raises(ValueError):
        datasheet.interpolate([[0.02, 0.4], [0.002, 0.04]], [1, 2, 3, 4], [0.4001, 0.01])


def test_reference_figures_match_hand_values():
    print("rendering ks_case_1 and ks_buf_1 at the reference point between table points")
    # Rows step 0.016 and columns 0.008 at shares of 0.375 each, so cell_rise of A to Y is 0.019
    text = render("ks_case_1")
    assert arc(text, "typ", "A to Y") == ["0.019", "0.021", "0.023", "0.025", "0.0039"]
    assert arc(text, "typ", "B to Y_N") == ["0.049", "0.051", "0.053", "0.055", "0.0059"]
    assert arc(text, "slow", "A to Y") == ["0.038", "0.042", "0.046", "0.05", "0.0078"]

    # The buffer's cell_rise has its own index_2 of 0.004 and 0.008, a share of 0.25
    assert arc(render("ks_buf_1"), "typ", "A to Y") == ["0.048", "0.059", "0.069", "0.079", "0.004"]


def test_other_rail_index_is_read_at_the_reference_load():
    print("rendering ks_buf_1 from tables with the other rail's load as a third index")
    text = render("ks_buf_1", {"typ": LIB / "other_rail.lib"})
    assert arc(text, "typ", "A to Y") == ["0.024", "0.024", "0.024", "0.029", "0.0038"]
    assert "the other rail's load from 0.001 pF to 0.007 pF" in text


# Reference point against each table edge

@pytest.mark.parametrize("slew, load, index, edge", [
    (0.0199, 0.005, "index_1", "0.02 to 0.4"),
    (0.4001, 0.005, "index_1", "0.02 to 0.4"),
    (0.05, 0.0019, "index_2", "0.002 to 0.04"),
    (0.05, 0.0401, "index_2", "0.002 to 0.04"),
])
def test_reference_just_past_a_table_edge_fails(tmp_path, slew, load, index, edge):
    print(f"rendering ks_case_1 at slew {slew} ns and load {load} pF, just past {index}")
    with pytest.raises(DatasheetError) as caught:
        render("ks_case_1", settings=settings(tmp_path, slew, load))
    message = str(caught.value)
    assert message.startswith(f"{LIBRARIES['typ']}: cell ks_case_1 pin Y timing related to A cell_rise")
    assert f"lies outside {index}, {edge}" in message


@pytest.mark.parametrize("slew, load", [(0.02, 0.002), (0.4, 0.04)])
def test_reference_on_a_table_edge_passes(tmp_path, slew, load):
    print(f"rendering ks_case_1 at slew {slew} ns and load {load} pF, on the table edges")
    assert "| A to Y |" in render("ks_case_1", settings=settings(tmp_path, slew, load))


@pytest.mark.parametrize("load, fails", [(0.0039, True), (0.004, False), (0.008, False), (0.0081, True)])
def test_reference_against_a_table_own_index(tmp_path, load, fails):
    print(f"rendering ks_buf_1 at load {load} pF against its cell_rise index_2 of 0.004 to 0.008")
    reference = settings(tmp_path, 0.05, load)
    if not fails:
        assert "| A to Y |" in render("ks_buf_1", settings=reference)
        return
    with pytest.raises(DatasheetError) as caught:
        render("ks_buf_1", settings=reference)
    assert str(caught.value) == (f"{LIBRARIES['typ']}: cell ks_buf_1 pin Y timing related to A cell_rise: the "
                                 f"reference load {load} lies outside index_2, 0.004 to 0.008")


# Several groups for one arc

@pytest.mark.parametrize("source", ["two_groups_first_slow_rise.lib", "two_groups_second_slow_rise.lib"])
def test_slowest_of_two_groups_is_taken_figure_by_figure(source):
    print(f"rendering ks_buf_1 from {source}, whose two groups are each slower in some figures")
    # The first group has the slower rise and fall slew, the second the slower fall, rise slew and energy
    text = render("ks_buf_1", {"typ": LIB / source})
    assert arc(text, "typ", "A to Y") == ["0.049", "0.041", "0.033", "0.035", "0.0068"]


# Cell summary, pins and swing rows

def test_summary_and_pins():
    print("rendering the summary and pin table of ks_case_1")
    text = render("ks_case_1")
    assert text.startswith("<!-- Generated by knit_slice.characterise.datasheet from cells/ks_case_1/cell.toml,")
    summary = dict(rows(text, "# ks_case_1")[1:])
    assert summary["function"] == "dual-rail XOR2 and XNOR2 case"
    assert summary["area"] == "7.2576 um2, 4 sites of 0.48 um by 3.78 um"
    assert summary["transistors"] == "7 in the schematic, 10 in the RPL paper"
    assert rows(text, "## Pins")[1:] == [
        ["A", "input", "pass input", "A_N", "none given"], ["A_N", "input", "pass input", "A", "none given"],
        ["B", "input", "gate input", "B_N", "none given"], ["B_N", "input", "gate input", "B", "none given"],
        ["Y", "output", "pass output", "Y_N", "none given"], ["Y_N", "output", "pass output", "Y", "none given"],
        ["VDD, VSS", "supply", "rails on Metal1", "", ""]]
    assert rows(text, "## Corners")[1:] == [["typ", "lib/knit_slice_typ.lib", "1.2", "27", "80"],
                                            ["slow", "lib/knit_slice_slow.lib", "1.08", "-40", "20"]]
    assert rows(text, "## Input capacitance")[1:] == [["A", "0.0021", "0.0019"], ["A_N", "0.0022", "0.002"],
                                                      ["B", "0.0013", "0.0012"], ["B_N", "0.0014", "0.0013"]]


def test_cell_without_a_paper_count():
    print("rendering ks_buf_1, whose cell.toml gives no paper count")
    summary = dict(rows(render("ks_buf_1"), "# ks_buf_1")[1:])
    assert summary["transistors"] == "4 in the schematic, not given by the RPL paper"


def test_filler_has_no_timing():
    print("rendering the filler case ks_fill_1")
    text = render("ks_fill_1")
    assert "## Timing and energy" not in text and "## Input capacitance" not in text
    assert "ks_fill_1 has no signal pins" in text
    assert "ks_fill_1 has no outputs, so no full-swing row applies to it." in text


def test_swing_rows_by_name_pattern_include_the_limits_file():
    print("reading the swing rows of ks_case_1 by the name pattern case_swing*")
    assert rows(render("ks_case_1"), "## Full swing")[1:] == [
        ["case_swing_high", "case_levels.high", "at least 1.05 V", "Y and Y_N high level over every legal vector."],
        ["case_swing_low", "case_levels.low", "at most 0.05 V", ""],
        ["case_swing_high_150C", "case_levels.high", "at least 1 V", "At temp 150. Stretch row, which gates nothing."]]


def test_swing_rows_by_bench_pattern():
    print("reading the swing rows of ks_buf_1 by its bench buf_levels and by the name buf_swing*")
    expected = [["buf_swing_high", "buf_levels.high", "at least 1.1 V", ""]]
    assert rows(render("ks_buf_1"), "## Full swing")[1:] == expected
    assert rows(render("ks_buf_1", swing="buf_swing*"), "## Full swing")[1:] == expected


def test_swing_limit_with_min_and_max():
    print("reading the row rail_margin, which has both a min and a max")
    text = datasheet.render("ks_case_1", CASES, LIBRARIES, "rail_*", CONFIG, SETTINGS)
    assert rows(text, "## Full swing")[1:] == [["rail_margin", "case_rails.margin", "0.02 to 0.3", ""]]


# Missing and garbled inputs

def test_missing_liberty_fails():
    print("rendering ks_case_1 with a Liberty file that does not exist")
    missing = LIB / "knit_slice_nosuch.lib"
    with pytest.raises(DatasheetError) as caught:
        render("ks_case_1", {"typ": missing})
    assert str(caught.value) == f"{missing}: the Liberty file of corner typ is missing"


def test_no_liberty_fails():
    print("rendering ks_case_1 with no Liberty file at all")
    with pytest.raises(DatasheetError) as caught:
        datasheet.render("ks_case_1", CASES, {}, "case_swing*", CONFIG, SETTINGS)
    assert "no Liberty file was given for ks_case_1" in str(caught.value)


def test_cell_absent_from_a_liberty_fails():
    print("rendering ks_case_1 from a Liberty file that holds only ks_buf_1")
    source = LIB / "two_groups_first_slow_rise.lib"
    with pytest.raises(DatasheetError) as caught:
        render("ks_case_1", {"typ": source})
    assert str(caught.value) == f"{source}: no cell ks_case_1 in library knit_slice_typ"


def test_missing_cell_description_fails():
    print("rendering ks_nodesc_1, which has a schematic and no cell.toml")
    with pytest.raises(DatasheetError) as caught:
        render("ks_nodesc_1", swing="case_swing*")
    assert str(caught.value) == f"{CASES / 'cells' / 'ks_nodesc_1' / 'cell.toml'}: the cell description is missing"


def test_library_of_another_corner_fails():
    print("rendering ks_case_1 with the typical Liberty file given as corner slow")
    with pytest.raises(DatasheetError) as caught:
        render("ks_case_1", {"slow": LIBRARIES["typ"]})
    assert str(caught.value) == (f"{LIBRARIES['typ']}: holds library knit_slice_typ, not knit_slice_slow, "
                                 f"the library of corner slow")


GARBLED = [
    ("syntax", "  cell (ks_fill_1)", "  cell (ks_fill_1 {", "cannot read the Liberty"),
    ("row too short", '"0.0560, 0.0640"', '"0.0560"',
     "pin Y timing related to A cell_rise: values are 3 rows of 2, 1, 2 numbers, not the 3 by 2 of its indexes"),
    ("word in values", '"0.0560, 0.0640"', '"0.0560, x"', "values holds 'x', which is not a number"),
    ("falling index", 'index_2 ("0.004, 0.008")', 'index_2 ("0.008, 0.004")', "index_2 does not rise"),
    ("unknown template", "cell_rise (delay_case_3x3) {\n          index_2", "cell_rise (nosuch) {\n          index_2",
     "names the template nosuch"),
    ("time unit", 'time_unit : "1ns"', 'time_unit : "1ps"', "gives time_unit 1ps, not 1ns"),
    ("load unit", "capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)", "capacitive_load_unit"),
    ("no area", "area : 3.6288;\n    cell_leakage_power : 12;", "cell_leakage_power : 12;", "ks_buf_1 has no area"),
    ("area past tolerance", "area : 3.6288;\n    cell_leakage_power : 12;", "area : 3.629;\n    cell_leakage_power : 12;",
     "has area 3.629 um2, but its 2 sites make 3.6288 um2"),
    ("empty capacitance", "capacitance : 0.0011;", "capacitance : ;", "pin A gives capacitance"),
    ("missing pin", "    pin (A) { direction : input; capacitance : 0.0011; }\n    pin (Y)", "    pin (Y)",
     "has pins Y, but its cell.toml gives A, Y"),
    ("missing table", '        fall_transition (delay_case_3x3) { values ("0.0700',
     '        fall_x (delay_case_3x3) { values ("0.0700', "has 0 fall_transition tables, not one"),
    ("power of another pin", '      internal_power () {\n        related_pin : "A";\n        rise_power',
     '      internal_power () {\n        related_pin : "B";\n        rise_power', "related_pin B, which is not an input"),
    ("tristate arc", "timing_sense : positive_unate;\n        timing_type : combinational;",
     "timing_sense : positive_unate;\n        timing_type : three_state_enable;", "is three_state_enable"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    print(f"rendering ks_buf_1 from a Liberty file with {new!r} in place of {old!r}")
    source = variant(tmp_path, LIBRARIES["typ"], old, new)
    with pytest.raises(DatasheetError) as caught:
        render("ks_buf_1", {"typ": source})
    assert str(caught.value).startswith(f"{source}:")
    assert message in str(caught.value)
    assert "\n" not in str(caught.value)


def test_area_within_tolerance_passes(tmp_path):
    print("rendering ks_buf_1 whose Liberty area is 0.00005 um2 off its sites")
    source = variant(tmp_path, LIBRARIES["typ"], "area : 3.6288;\n    cell_leakage_power : 12;",
                     "area : 3.62885;\n    cell_leakage_power : 12;")
    assert "| A to Y |" in render("ks_buf_1", {"typ": source})


def test_arc_without_internal_power_fails(tmp_path):
    print("rendering ks_buf_1 from a Liberty file with no internal_power group")
    content = LIBRARIES["typ"].read_text()
    cut = re.sub(r'      internal_power \(\) \{\n        related_pin : "A";\n.*?\n      \}\n', "",
                 content.split("cell (ks_buf_1)")[1], count=1, flags=re.S)
    assert cut != content.split("cell (ks_buf_1)")[1]
    source = tmp_path / "no_power.lib"
    source.write_text(content.split("cell (ks_buf_1)")[0] + "cell (ks_buf_1)" + cut)
    with pytest.raises(DatasheetError) as caught:
        render("ks_buf_1", {"typ": source})
    assert str(caught.value) == f"{source}: cell ks_buf_1 pin Y has no internal_power related to A"


@pytest.mark.parametrize("text, message", [
    ("[reference]\nslew = 0.05\n", "[reference] load is a positive number in pF, not None"),
    ("[reference]\nslew = -0.05\nload = 0.005\n", "[reference] slew is a positive number in ns, not -0.05"),
    ("[reference\nslew = 0.05\n", "cannot read the characterisation settings"),
    ("slews = [0.01]\n", "no [reference] table"),
])
def test_garbled_settings_fail(tmp_path, text, message):
    print(f"rendering ks_case_1 with the settings {text!r}")
    path = tmp_path / "settings.toml"
    path.write_text(text)
    with pytest.raises(DatasheetError) as caught:
        render("ks_case_1", settings=path)
    assert str(caught.value).startswith(f"{path}: {message}")


def test_no_swing_row_fails():
    print("rendering ks_case_1 with a swing pattern that matches no row")
    with pytest.raises(DatasheetError) as caught:
        render("ks_case_1", swing="nosuch_swing*")
    assert str(caught.value) == f"{CONFIG}: no [[spec]] row matches the swing pattern 'nosuch_swing*' of ks_case_1"


def test_no_swing_pattern_fails():
    print("rendering ks_buf_1, which has an output, without a swing pattern")
    with pytest.raises(DatasheetError) as caught:
        datasheet.render("ks_buf_1", CASES, LIBRARIES, None, CONFIG, SETTINGS)
    assert str(caught.value) == f"{CONFIG}: no swing row pattern was given for ks_buf_1, which has outputs"


def test_swing_row_of_another_cell_fails():
    print("rendering ks_buf_1 with the pattern of ks_case_1's bench")
    with pytest.raises(DatasheetError) as caught:
        render("ks_buf_1", swing="case_levels")
    assert str(caught.value) == (f"{CONFIG}: spec row case_swing_high matches the swing pattern 'case_levels' of "
                                 f"ks_buf_1, but its bench case_levels holds ks_case_1")


def test_missing_configuration_fails(tmp_path):
    print("rendering ks_case_1 with a sign-off configuration that does not exist")
    missing = tmp_path / "nosuch.toml"
    with pytest.raises(DatasheetError) as caught:
        render("ks_case_1", config=missing)
    assert str(caught.value) == f"{missing}: the sign-off configuration is missing"


def test_spec_row_without_limit_fails(tmp_path):
    print("rendering ks_case_1 with a swing row that has neither min nor max")
    config = tmp_path / "case.toml"
    config.write_text('[[spec]]\nname = "case_swing_high"\nfigure = "case_levels.high"\n')
    with pytest.raises(DatasheetError) as caught:
        render("ks_case_1", config=config)
    assert str(caught.value) == f"{config}: spec row case_swing_high has no min or max"


# Writing the datasheets and pictures

def test_write_datasheets_writes_each_page_and_picture(tmp_path):
    print("writing the datasheets of ks_case_1, ks_buf_1 and ks_fill_1 with their pictures")
    layouts = tmp_path / "gds"
    layouts.mkdir()
    for name in ("ks_case_1", "ks_buf_1", "ks_fill_1"):
        layout(layouts / f"{name}.gds", name)
    folder = tmp_path / "datasheets"
    written = datasheet.write_datasheets(["ks_case_1", "ks_buf_1", "ks_fill_1"], CASES, LIBRARIES, folder,
                                         SWING, CONFIG, SETTINGS, layouts)
    assert [path.name for path in written] == ["ks_case_1.md", "ks_case_1.svg", "ks_buf_1.md", "ks_buf_1.svg",
                                               "ks_fill_1.md", "ks_fill_1.svg"]
    assert (folder / "ks_case_1.md").read_text() == render("ks_case_1")
    assert (folder / "ks_buf_1.svg").read_text() == picture.svg(layouts / "ks_buf_1.gds", "ks_buf_1",
                                                                f"{layouts / 'ks_buf_1.gds'}")


def test_write_datasheets_writes_nothing_on_a_failure(tmp_path):
    print("writing the datasheets of ks_buf_1 and ks_nodesc_1, the second without a cell.toml")
    layouts = tmp_path / "gds"
    layouts.mkdir()
    layout(layouts / "ks_buf_1.gds")
    folder = tmp_path / "datasheets"
    with pytest.raises(DatasheetError):
        datasheet.write_datasheets(["ks_buf_1", "ks_nodesc_1"], CASES, LIBRARIES, folder,
                                   {**SWING, "ks_nodesc_1": "case_swing*"}, CONFIG, SETTINGS, layouts)
    assert not folder.exists()


def test_write_datasheets_without_a_layout_fails(tmp_path):
    print("writing the datasheet of ks_buf_1 with no GDS built")
    with pytest.raises(DatasheetError) as caught:
        datasheet.write_datasheets(["ks_buf_1"], CASES, LIBRARIES, tmp_path / "out", SWING, CONFIG, SETTINGS,
                                   tmp_path)
    assert str(caught.value) == f"{tmp_path / 'ks_buf_1.gds'}: the layout of ks_buf_1 is missing; " \
                                f"knit-slice cells build draws it"


# Pictures

def test_picture_is_the_same_bytes_from_the_same_layout(tmp_path):
    print("drawing ks_buf_1 from two GDS files of the same shapes written at different times")
    first = layout(tmp_path / "first.gds", timestamp=None)
    second = layout(tmp_path / "second.gds", timestamp=datetime(2001, 2, 3))
    assert first.read_bytes() != second.read_bytes()
    picture.write(first, "ks_buf_1", tmp_path / "first.svg", "build/gds/ks_buf_1.gds")
    picture.write(second, "ks_buf_1", tmp_path / "second.svg", "build/gds/ks_buf_1.gds")
    again = picture.write(first, "ks_buf_1", tmp_path / "again.svg", "build/gds/ks_buf_1.gds")
    assert (tmp_path / "first.svg").read_bytes() == (tmp_path / "second.svg").read_bytes() == again.read_bytes()
    text = again.read_text()
    assert "Generated by knit_slice.characterise.picture from build/gds/ks_buf_1.gds" in text
    assert ">VSS</text>" in text and ">GatPoly</text>" in text and "Metal1.pin" not in text


def test_picture_of_a_large_cell_stays_small(tmp_path):
    print("drawing a cell of 300 copies of the test shapes, over 2,000 rectangles")
    path = picture.write(layout(tmp_path / "large.gds", copies=300), "ks_buf_1", tmp_path / "large.svg")
    assert path.read_text().count("<polygon") == 300 * 6
    assert path.stat().st_size < 200_000


@pytest.mark.parametrize("extra, message", [
    ([("Metal5.drawing", (0, 0), (1, 1))], "layer Metal5.drawing has no colour in the layout picture"),
])
def test_picture_refuses_a_layer_it_would_leave_out(tmp_path, extra, message):
    print(f"drawing ks_buf_1 with a shape on {extra[0][0]}")
    path = layout(tmp_path / "extra.gds", extra=extra)
    with pytest.raises(picture.PictureError) as caught:
        picture.svg(path, "ks_buf_1")
    assert str(caught.value) == f"{path}: {message}"


def test_picture_refuses_a_layer_outside_the_layer_map(tmp_path):
    print("drawing ks_buf_1 with a shape on layer 255/255")
    library = gdstk.Library()
    library.new_cell("ks_buf_1").add(gdstk.rectangle((0, 0), (1, 1), layer=255, datatype=255))
    path = tmp_path / "unknown.gds"
    library.write_gds(str(path))
    with pytest.raises(picture.PictureError) as caught:
        picture.svg(path, "ks_buf_1")
    assert str(caught.value) == f"{path}: layer 255/255 is not in the kit's layer map"


def test_picture_of_a_garbled_or_wrong_layout_fails(tmp_path):
    print("drawing from a garbled GDS and from a GDS without the cell")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout")
    with pytest.raises(picture.PictureError) as caught:
        picture.svg(garbled, "ks_buf_1")
    assert str(caught.value).startswith(f"{garbled}: cannot read the layout")
    with pytest.raises(picture.PictureError) as caught:
        picture.svg(layout(tmp_path / "other.gds", "ks_other_1"), "ks_buf_1")
    assert str(caught.value) == f"{tmp_path / 'other.gds'}: no cell ks_buf_1 in the layout"


# Committed datasheets

@pytest.mark.parametrize("name", ["ks_xor2_1", "ks_tapfill_1"])
def test_committed_datasheet_equals_a_fresh_one(name):
    print(f"rendering the datasheet of {name} from the committed Liberty and comparing it with doc/datasheets")
    shipped = library.locked(REPOSITORY)
    libraries = {corner.name: REPOSITORY / "lib" / liberty.file_name(corner) for corner in shipped}
    fresh = datasheet.render(name, REPOSITORY, libraries, library.swing_pattern(name))
    assert (REPOSITORY / "doc" / "datasheets" / f"{name}.md").read_text() == fresh


@pytest.mark.parametrize("name", ["ks_xor2_1", "ks_tapfill_1"])
def test_committed_picture_equals_one_of_the_built_layout(name):
    print(f"rendering build/gds/{name}.gds and comparing it with doc/datasheets/{name}.svg")
    layout = REPOSITORY / "build" / "gds" / f"{name}.gds"
    fresh = picture.svg(layout, name, datasheet.shown(layout, REPOSITORY))
    assert (REPOSITORY / "doc" / "datasheets" / f"{name}.svg").read_text() == fresh
