"""Tests of the cell views build"""

import shutil
from pathlib import Path

import gdstk
import pytest

from knit_slice.views import build
from knit_slice.views.build import BuildError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cells"
CELLS = ["ks_tapfill_1", "ks_xor2_1"]


def built_views(names, library=True):
    views = [f"build/{folder}/{name}.{suffix}" for name in names
             for folder, suffix in (("gds", "gds"), ("cdl", "cdl"), ("lef", "lef"), ("verilog", "v"))]
    return sorted(views + (["build/gds/knit_slice.gds"] if library else []))


def installed_views(names):
    return sorted([f"lef/{name}.lef" for name in names] + [f"verilog/{name}.v" for name in names])


def files_under(root):
    return sorted(path.relative_to(root).as_posix() for path in Path(root).rglob("*") if not path.is_dir())


def assert_empty(folder):
    assert sorted(path.name for path in folder.iterdir()) == []


# Failures

def test_unknown_cell_fails_and_writes_nothing(tmp_path):
    print("building the unknown cell nosuch")
    with pytest.raises(BuildError) as caught:
        build.build(["nosuch"], root=tmp_path, log=print)
    assert str(caught.value) == (f"unknown cell nosuch: {ROOT / 'cells' / 'nosuch'} holds no layout.py and CDL; "
                                 "known cells: ks_tapfill_1, ks_xor2_1")
    assert_empty(tmp_path)


def test_garbled_schematic_fails_and_writes_nothing(tmp_path):
    print("building a copy of ks_xor2_1 with a garbled width")
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / "ks_xor2_1", cells / "ks_xor2_1")
    source = cells / "ks_xor2_1" / "ks_xor2_1.cdl"
    text = source.read_text()
    assert text.count("w=600.00n") == 4
    source.write_text(text.replace("w=600.00n", "w=6oo.00n", 1))
    output = tmp_path / "out"
    output.mkdir()
    with pytest.raises(BuildError) as caught:
        build.build(["ks_xor2_1"], root=output, log=print, cells=cells)
    assert str(caught.value) == f"{source}:6: cannot read the value '6oo.00n'"
    assert_empty(output)


@pytest.mark.parametrize("name, problem", [
    ("ks_badpin_1", "the slice frame rejects ks_badpin_1:\n  "
                    "pin A holds no Via1 landing on a Metal2 and a usable Metal1 track"),
    ("ks_halfsite_1", "ks_halfsite_1: a slice is a whole number of sites, not 1.5"),
])
def test_frame_rejection_fails_and_writes_nothing(tmp_path, name, problem):
    print(f"building the case cell {name}")
    with pytest.raises(BuildError) as caught:
        build.build([name], root=tmp_path, log=print, cells=CASES)
    assert str(caught.value) == f"{CASES / name / 'layout.py'}: {problem}"
    assert_empty(tmp_path)


def test_primitive_refusal_fails_and_writes_nothing(tmp_path):
    print("building the case cell ks_narrow_1, whose device is below the contacted minimum")
    with pytest.raises(BuildError) as caught:
        build.build(["ks_narrow_1"], root=tmp_path, log=print, cells=CASES)
    assert str(caught.value) == (f"{CASES / 'ks_narrow_1' / 'layout.py'}: "
                                 "width 0.295 um is below the contacted minimum 0.300 um")
    assert_empty(tmp_path)


# Good builds

def test_build_installs_views(tmp_path):
    print("building both cells with install")
    written = build.build(CELLS, root=tmp_path, log=print, install=True)
    assert sorted(path.as_posix() for path in written) == sorted(built_views(CELLS) + installed_views(CELLS))
    assert files_under(tmp_path) == sorted(built_views(CELLS) + installed_views(CELLS))
    for name in CELLS:
        assert (tmp_path / "lef" / f"{name}.lef").read_text() == (tmp_path / "build/lef" / f"{name}.lef").read_text()
        assert (tmp_path / "verilog" / f"{name}.v").read_text() == \
            (tmp_path / "build/verilog" / f"{name}.v").read_text()
        assert (tmp_path / "build/cdl" / f"{name}.cdl").read_text() == \
            (ROOT / "cells" / name / f"{name}.cdl").read_text()
        library = gdstk.read_gds(str(tmp_path / "build/gds" / f"{name}.gds"))
        assert [cell.name for cell in library.top_level()] == [name]
    library = gdstk.read_gds(str(tmp_path / "build/gds/knit_slice.gds"))
    assert sorted(cell.name for cell in library.top_level()) == CELLS


def test_build_without_install_writes_only_under_build(tmp_path):
    print("building both cells without install")
    written = build.build(CELLS, root=tmp_path, log=print, install=False)
    assert sorted(path.as_posix() for path in written) == built_views(CELLS)
    assert files_under(tmp_path) == built_views(CELLS)


def test_build_of_one_cell_writes_no_library(tmp_path):
    print("building ks_xor2_1 alone without install")
    written = build.build(["ks_xor2_1"], root=tmp_path, log=print, install=False)
    assert sorted(path.as_posix() for path in written) == built_views(["ks_xor2_1"], library=False)
    assert files_under(tmp_path) == built_views(["ks_xor2_1"], library=False)



def test_missing_output_folder_fails(tmp_path):
    print("building into a folder that does not exist")
    with pytest.raises(build.BuildError, match="the output folder does not exist"):
        build.build(["ks_tapfill_1"], root=tmp_path / "none", log=print)
