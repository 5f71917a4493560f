"""Filler originality stand-in"""

import shutil
from pathlib import Path

import gdstk
import pytest

from knit_slice.layout import kit
from knit_slice.views import build, original

CASES = Path(__file__).parent / "cases" / "original"

# The kit's CLASS CORE SPACER cells, listed here so that the comparison is held to a list it did not make
KIT_FILLERS = ["sg13g2_decap_4", "sg13g2_decap_8", "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4",
               "sg13g2_fill_8"]


def kit_gds():
    return kit.pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


@pytest.fixture(scope="module")
def tapfill(tmp_path_factory):
    root = tmp_path_factory.mktemp("tapfill")
    build.build(["ks_tapfill_1"], root=root, log=lambda line: None, install=False)
    return root / "build" / "gds" / "ks_tapfill_1.gds"


def kit_copy(tmp_path, name, change=None):
    """Write one kit cell to its own GDS, optionally changed, as a planted near-copy."""
    library = gdstk.read_gds(str(kit_gds()))
    cell = next(c for c in library.cells if c.name == name)
    out = gdstk.Library()
    copy = cell.copy(name)
    if change:
        change(copy)
    out.add(copy)
    path = tmp_path / f"{name}.gds"
    out.write_gds(str(path))
    return path


def test_kit_fillers_are_read_from_the_kit_lef():
    print("reading the kit's CLASS CORE SPACER cells")
    assert original.kit_fillers() == KIT_FILLERS


def test_tapfill_differs_from_every_kit_filler_in_each_layer(tapfill):
    print("comparing ks_tapfill_1 with every kit filler")
    result = original.compare(tapfill, "ks_tapfill_1", fillers=KIT_FILLERS)
    assert result == {filler: [] for filler in KIT_FILLERS}


def test_kit_filler_equals_itself_in_all_layers(tmp_path):
    print("comparing a copy of sg13g2_fill_2 with fill_2 and fill_1")
    path = kit_copy(tmp_path, "sg13g2_fill_2")
    result = original.compare(path, "sg13g2_fill_2", fillers=["sg13g2_fill_2", "sg13g2_fill_1"])
    assert result["sg13g2_fill_2"] == ["Metal1", "diffusion", "poly"]
    assert result["sg13g2_fill_1"] == []


def test_mirrored_copy_is_still_caught(tmp_path):
    print("comparing a mirrored copy of sg13g2_fill_2")
    def mirror(cell):
        for polygon in cell.polygons:
            polygon.mirror((0.48, 0), (0.48, 1))
    path = kit_copy(tmp_path, "sg13g2_fill_2", mirror)
    assert original.compare(path, "sg13g2_fill_2", fillers=["sg13g2_fill_2"])["sg13g2_fill_2"] == \
        ["Metal1", "diffusion", "poly"]


def test_one_grid_step_moves_a_layer_apart(tmp_path):
    print("comparing a copy of sg13g2_fill_2 with its Metal1 moved one grid step")
    metal = kit.layer("Metal1.drawing")

    def nudge(cell):
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == metal:
                polygon.translate(0.005, 0)
                break
    path = kit_copy(tmp_path, "sg13g2_fill_2", nudge)
    assert original.compare(path, "sg13g2_fill_2", fillers=["sg13g2_fill_2"])["sg13g2_fill_2"] == \
        ["diffusion", "poly"]


def failure(call):
    with pytest.raises(original.OriginalError) as caught:
        call()
    return str(caught.value)


def test_missing_gds_fails(tmp_path):
    print("comparing a GDS that does not exist")
    path = tmp_path / "none.gds"
    assert failure(lambda: original.compare(path, "ks_tapfill_1", fillers=KIT_FILLERS)) == f"{path}: GDS is missing"


def test_garbled_gds_fails(tmp_path):
    print("comparing a GDS that holds text")
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled.gds.txt", path)
    message = failure(lambda: original.compare(path, "ks_tapfill_1", fillers=KIT_FILLERS))
    assert message.startswith(f"{path}: cannot read GDS (")


def test_missing_cell_fails(tapfill):
    print("comparing a cell that the GDS does not hold")
    assert failure(lambda: original.compare(tapfill, "nokit_fill_1", fillers=KIT_FILLERS)) == \
        f"{tapfill}: no cell nokit_fill_1"


def test_lef_without_spacers_fails():
    print("reading fillers from a LEF without spacers")
    path = CASES / "no_spacer.lef"
    assert failure(lambda: original.kit_fillers(path)) == f"{path}: no CLASS CORE SPACER cell found"


def test_missing_lef_fails(tmp_path):
    print("reading fillers from a LEF that does not exist")
    path = tmp_path / "none.lef"
    assert failure(lambda: original.kit_fillers(path)) == f"{path}: the kit's cell LEF is missing"
