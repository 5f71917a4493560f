"""Tests of the cell views build"""

import shutil
import time
from pathlib import Path

import gdstk
import pytest

from knit_slice import build
from knit_slice.build import BuildError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cells"
CELLS = ["ks_tapfill_1", "ks_xor2_1"]
TIME_LIMIT = 30.0


def built_views(names):
    return sorted(f"build/{folder}/{name}.{suffix}" for name in names
                  for folder, suffix in (("gds", "gds"), ("cdl", "cdl"), ("lef", "lef"), ("verilog", "v")))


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
    assert str(caught.value) == "unknown cell nosuch; known cells: ks_tapfill_1, ks_xor2_1"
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


def test_build_without_install_writes_only_under_build(tmp_path):
    print("building both cells without install")
    written = build.build(CELLS, root=tmp_path, log=print, install=False)
    assert sorted(path.as_posix() for path in written) == built_views(CELLS)
    assert files_under(tmp_path) == built_views(CELLS)


def test_build_time(tmp_path):
    print(f"timing the build of both cells against {TIME_LIMIT:.0f} s")
    start = time.monotonic()
    build.build(CELLS, root=tmp_path, log=print, install=False)
    elapsed = time.monotonic() - start
    print(f"both cells built in {elapsed:.2f} s")
    assert elapsed < TIME_LIMIT
