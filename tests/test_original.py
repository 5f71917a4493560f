"""Filler originality stand-in"""

import shutil
from pathlib import Path

import gdstk
import pytest

from knit_slice.layout import kit
from knit_slice.views import build, original

CASES = Path(__file__).parent / "cases" / "original"
KIT_GDS = kit.pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


@pytest.fixture(scope="module")
def tapfill(tmp_path_factory):
    root = tmp_path_factory.mktemp("tapfill")
    build.build(["ks_tapfill_1"], root=root, log=lambda line: None, install=False)
    return root / "build" / "gds" / "ks_tapfill_1.gds"


def kit_copy(tmp_path, name, change=None):
    """Write one kit cell to its own GDS, optionally changed, as a planted near-copy."""
    library = gdstk.read_gds(str(KIT_GDS))
    cell = next(c for c in library.cells if c.name == name)
    out = gdstk.Library()
    copy = cell.copy(name)
    if change:
        change(copy)
    out.add(copy)
    path = tmp_path / f"{name}.gds"
    out.write_gds(str(path))
    return path


def test_tapfill_differs_from_every_kit_filler_in_each_layer(tapfill):
    result = original.compare(tapfill, "ks_tapfill_1")
    assert set(result) == set(original.kit_fillers())
    assert len(result) >= 6
    assert all(layers == [] for layers in result.values()), result


def test_kit_filler_equals_itself_in_all_layers(tmp_path):
    path = kit_copy(tmp_path, "sg13g2_fill_2")
    result = original.compare(path, "sg13g2_fill_2", fillers=["sg13g2_fill_2", "sg13g2_fill_1"])
    assert result["sg13g2_fill_2"] == ["Metal1", "diffusion", "poly"]
    assert result["sg13g2_fill_1"] == []


def test_mirrored_copy_is_still_caught(tmp_path):
    def mirror(cell):
        for polygon in cell.polygons:
            polygon.mirror((0.48, 0), (0.48, 1))
    path = kit_copy(tmp_path, "sg13g2_fill_2", mirror)
    assert original.compare(path, "sg13g2_fill_2", fillers=["sg13g2_fill_2"])["sg13g2_fill_2"] == \
        ["Metal1", "diffusion", "poly"]


def test_one_grid_step_moves_a_layer_apart(tmp_path):
    metal = kit.layer("Metal1.drawing")

    def nudge(cell):
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == metal:
                polygon.translate(0.005, 0)
                break
    path = kit_copy(tmp_path, "sg13g2_fill_2", nudge)
    assert original.compare(path, "sg13g2_fill_2", fillers=["sg13g2_fill_2"])["sg13g2_fill_2"] == \
        ["diffusion", "poly"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(original.OriginalError, match="missing"):
        original.compare(tmp_path / "none.gds", "ks_tapfill_1")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled.gds.txt", path)
    with pytest.raises(original.OriginalError, match="cannot read GDS"):
        original.compare(path, "ks_tapfill_1")


def test_missing_cell_fails(tapfill):
    with pytest.raises(original.OriginalError, match="no cell nokit_fill_1"):
        original.compare(tapfill, "nokit_fill_1")


def test_lef_without_spacers_fails():
    with pytest.raises(original.OriginalError, match="no CLASS CORE SPACER"):
        original.kit_fillers(CASES / "no_spacer.lef")
