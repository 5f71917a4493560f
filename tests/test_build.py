"""Tests of the cell views build"""

import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from knit_slice.views import build
from knit_slice.views.build import BuildError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cells"
PLACEMENT = ROOT / "tests" / "cases" / "placement"
CELLS = ["ks_ppg_1", "ks_regen_1", "ks_tapfill_1", "ks_xor2_1"]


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


def xor_copy(tmp_path, case=None, replace=None):
    """A copy of ks_xor2_1 with a placement case appended to layout.py, or a replaced line in one source."""
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / "ks_xor2_1", cells / "ks_xor2_1")
    if case:
        script = cells / "ks_xor2_1" / "layout.py"
        script.write_text(script.read_text() + (PLACEMENT / case).read_text())
    if replace:
        source, old, new = replace
        path = cells / "ks_xor2_1" / source
        text = path.read_text()
        assert text.count(old) == 1, (source, old)
        path.write_text(text.replace(old, new))
    output = tmp_path / "out"
    output.mkdir()
    return cells, output


def refused(tmp_path, case=None, replace=None):
    cells, output = xor_copy(tmp_path, case, replace)
    with pytest.raises(BuildError) as caught:
        build.build(["ks_xor2_1"], root=output, log=print, cells=cells)
    assert_empty(output)
    return str(caught.value), cells / "ks_xor2_1"


# Failures

def test_unknown_cell_fails_and_writes_nothing(tmp_path):
    print("building the unknown cell nosuch")
    with pytest.raises(BuildError) as caught:
        build.build(["nosuch"], root=tmp_path, log=print)
    assert str(caught.value) == (f"unknown cell nosuch: {ROOT / 'cells' / 'nosuch'} holds no layout.py, CDL and "
                                 "cell.toml; known cells: ks_ppg_1, ks_regen_1, ks_tapfill_1, ks_xor2_1")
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


def test_frame_rejection_fails_and_writes_nothing(tmp_path):
    print("building the case cell ks_badpin_1")
    with pytest.raises(BuildError) as caught:
        build.build(["ks_badpin_1"], root=tmp_path, log=print, cells=CASES)
    assert str(caught.value) == (f"{CASES / 'ks_badpin_1' / 'layout.py'}: the slice frame rejects ks_badpin_1:\n  "
                                 "pin A holds no Via1 landing on a Metal2 and a usable Metal1 track")
    assert_empty(tmp_path)


def test_fractional_sites_fail_and_write_nothing(tmp_path):
    print("building the case cell ks_halfsite_1 of 1.5 sites")
    with pytest.raises(BuildError) as caught:
        build.build(["ks_halfsite_1"], root=tmp_path, log=print, cells=CASES)
    assert str(caught.value) == f"{CASES / 'ks_halfsite_1' / 'cell.toml'}: sites is a whole number of sites, not 1.5"
    assert_empty(tmp_path)


# Shapes past the outline

@pytest.mark.parametrize("case, shape", [
    ("activ_outside.py", "Activ.drawing shape Rect(x0=3900, y0=1000, x1=4200, y1=1300)"),
    ("via1_outside.py", "Via1.drawing shape Rect(x0=-190, y0=1585, x1=0, y1=1775)"),
])
def test_shape_past_the_outline_fails(tmp_path, case, shape):
    print(f"building ks_xor2_1 with {case}")
    message, folder = refused(tmp_path, case)
    assert message == (f"{folder / 'layout.py'}: the slice frame rejects ks_xor2_1:\n  "
                       f"{shape} leaves the slice outline")


# Pins and ports

def test_pin_that_is_not_a_port_fails(tmp_path):
    print("building ks_xor2_1 with a pin Z that the schematic lacks")
    message, folder = refused(tmp_path, "pin_not_a_port.py")
    assert message == (f"{folder / 'layout.py'}: the slice frame rejects ks_xor2_1:\n  "
                       "pin Z is not a port of the schematic")


def test_port_without_a_pin_fails(tmp_path):
    print("building ks_xor2_1 whose Y_N metal is not marked as a pin")
    message, folder = refused(tmp_path, "port_without_pin.py")
    assert message == (f"{folder / 'layout.py'}: the slice frame rejects ks_xor2_1:\n  "
                       "pin Y_N is not drawn on Metal1")


@pytest.mark.parametrize("replace, problem", [
    (("ks_xor2_1.cdl", "*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O", "*.PININFO A:O A_N:I B:I B_N:I Y:I Y_N:O"),
     "port A has direction I, but {cdl} gives it O"),
    (("ks_xor2_1.cdl", ".SUBCKT ks_xor2_1 A A_N B", ".SUBCKT ks_xor2_1 A_N A B"),
     "the ports (A, A_N, B, B_N, Y, Y_N) differ from the signal ports of {cdl} (A_N, A, B, B_N, Y, Y_N)"),
    (("ks_xor2_1.v", "module ks_xor2_1 (", "module ks_xor2_2 ("),
     "the module is named ks_xor2_2, not ks_xor2_1"),
    (("ks_xor2_1.v", "(A, A_N, B, B_N, Y, Y_N);", "(A, A_N, B, B_N, Y);"),
     "output Y_N is not in the port list of module ks_xor2_1"),
])
def test_verilog_that_disagrees_with_the_schematic_fails(tmp_path, replace, problem):
    print(f"building ks_xor2_1 with {replace[1]!r} changed in {replace[0]}")
    message, folder = refused(tmp_path, replace=replace)
    cdl = folder / "ks_xor2_1.cdl"
    assert message == f"{folder / 'ks_xor2_1.v'}: " + problem.format(cdl=cdl)


def test_pin_kind_that_disagrees_with_the_schematic_fails(tmp_path):
    print("building ks_xor2_1 whose cell.toml calls the pass outputs Y and Y_N gate inputs")
    source = (ROOT / "cells" / "ks_xor2_1" / "cell.toml").read_text()
    outputs = source[source.index('Y = "pass output"'):]
    message, folder = refused(tmp_path, replace=("cell.toml", outputs, 'Y = "gate input"\nY_N = "gate input"\n'))
    assert message == (f"{folder / 'cell.toml'}: pin Y is a gate input, but {folder / 'ks_xor2_1.cdl'} "
                       "gives it direction O")


# Placement scripts that fail

@pytest.mark.parametrize("case, problem", [
    ("draw_raises_runtime.py", "draw() failed with RuntimeError: no room for the REGEN pair"),
    ("draw_raises_key.py", "draw() failed with KeyError: 'nosuch'"),
    ("draw_returns_none.py", "draw() returned NoneType, not a layout"),
    ("load_raises.py", "loading failed with RuntimeError: placement table unreadable"),
])
def test_failing_placement_script_gives_one_line(tmp_path, case, problem):
    print(f"building ks_xor2_1 with {case}")
    message, folder = refused(tmp_path, case)
    assert message == f"{folder / 'layout.py'}: {problem}"
    assert "\n" not in message


def test_placement_syntax_error_names_its_line(tmp_path):
    print("building ks_xor2_1 with a line that is not Python")
    message, folder = refused(tmp_path, "syntax_error.py")
    script = folder / "layout.py"
    line = script.read_text().splitlines().index("def broken(:") + 1
    assert message.startswith(f"{script}:{line}: syntax error (")
    assert "\n" not in message


def test_cli_prints_one_line_for_a_failing_script(tmp_path):
    print("running knit-slice cells build on a copy whose draw() raises")
    cells, output = xor_copy(tmp_path, "draw_raises_runtime.py")
    script = (f"import sys; from knit_slice import cli; from knit_slice.views import build; "
              f"build.CELLS = __import__('pathlib').Path({str(cells)!r}); "
              f"build.ROOT = __import__('pathlib').Path({str(output)!r}); "
              f"sys.exit(cli.main(['cells', 'build', 'ks_xor2_1']))")
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr == (f"knit-slice: error: {cells / 'ks_xor2_1' / 'layout.py'}: "
                          "draw() failed with RuntimeError: no room for the REGEN pair\n")


def test_primitive_refusal_fails_and_writes_nothing(tmp_path):
    print("building the case cell ks_narrow_1, whose device is below the contacted minimum")
    with pytest.raises(BuildError) as caught:
        build.build(["ks_narrow_1"], root=tmp_path, log=print, cells=CASES)
    assert str(caught.value) == (f"{CASES / 'ks_narrow_1' / 'layout.py'}: "
                                 "width 0.295 um is below the contacted minimum 0.300 um")
    assert_empty(tmp_path)


# Good builds

def test_build_installs_views(tmp_path):
    print("building every cell with install")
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
    print("building every cell without install")
    written = build.build(CELLS, root=tmp_path, log=print, install=False)
    assert sorted(path.as_posix() for path in written) == built_views(CELLS)
    assert files_under(tmp_path) == built_views(CELLS)


def test_build_of_one_cell_writes_no_library(tmp_path):
    print("building ks_xor2_1 alone without install")
    written = build.build(["ks_xor2_1"], root=tmp_path, log=print, install=False)
    assert sorted(path.as_posix() for path in written) == built_views(["ks_xor2_1"], library=False)
    assert files_under(tmp_path) == built_views(["ks_xor2_1"], library=False)



def test_cell_named_twice_is_drawn_once(tmp_path, capsys):
    print("building ks_xor2_1 named twice")
    written = build.build(["ks_xor2_1", "ks_xor2_1"], root=tmp_path, log=print, install=False)
    assert sorted(path.as_posix() for path in written) == built_views(["ks_xor2_1"], library=False)
    assert capsys.readouterr().out.count("cells build: drew ks_xor2_1") == 1


def test_cli_counts_a_cell_named_twice_once(tmp_path):
    print("running knit-slice cells build ks_xor2_1 ks_xor2_1 --no-install into a temporary root")
    script = (f"import sys; from knit_slice import cli; from knit_slice.views import build; "
              f"build.ROOT = __import__('pathlib').Path({str(tmp_path)!r}); "
              f"sys.exit(cli.main(['cells', 'build', 'ks_xor2_1', 'ks_xor2_1', '--no-install']))")
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines.count("cells build: drew ks_xor2_1") == 0
    assert sum(line.startswith("cells build: drew ks_xor2_1 ") for line in lines) == 1
    assert lines[-1].startswith("cells build: 1 cell in ")


def test_missing_output_folder_fails(tmp_path):
    print("building into a folder that does not exist")
    with pytest.raises(build.BuildError) as caught:
        build.build(["ks_tapfill_1"], root=tmp_path / "none", log=print)
    assert str(caught.value) == f"{tmp_path / 'none'}: the output folder does not exist"


# Functions against the Verilog model

SAME_AS_Y = 'Y_N = "(A & !A_N) ^ (B & !B_N)"'


def checked_build(cells, output):
    from knit_slice.characterise import function_check
    return build.build(["ks_xor2_1"], root=output, log=print, cells=cells, install=False,
                       check=function_check.checker(ROOT))


def refused_by_check(tmp_path, replace=None):
    cells, output = xor_copy(tmp_path, replace=replace)
    with pytest.raises(BuildError) as caught:
        checked_build(cells, output)
    assert_empty(output)
    return str(caught.value)


@pytest.mark.parametrize("replace, message", [
    (("cell.toml", 'Y_N = "!((A & !A_N) ^ (B & !B_N))"', SAME_AS_Y), "the function of Y_N gives 0 at A=0 A_N=1 B=0"),
    (("ks_xor2_1.v", "assign Y = legal ? (A ^ B) : 1'bx;", "assign Y = legal ? ~(A ^ B) : 1'bx;"),
     "the function of Y gives 0 at A=0 A_N=1 B=0 B_N=1, but"),
    (("ks_xor2_1.v", "assign Y_N = legal ? ~(A ^ B) : 1'bx;", "assign Y_N = legal ? (A & B) : 1'bx;"),
     "the function of Y_N gives 1 at A=0 A_N=1 B=0 B_N=1, but"),
    (("ks_xor2_1.v", "assign Y = legal ? (A ^ B) : 1'bx;", "assign Y = legal ? (A ^ B) : (A ^ B);"), None),
    (("ks_xor2_1.v", "wire legal = (A ^ A_N) & (B ^ B_N);", "wire legal = (A ^ A_N) & (B ^ B_N) & A;"),
     "gives x"),
    (("ks_xor2_1.v", "assign Y = legal ? (A ^ B) : 1'bx;", "assign Y = legal ? (A ^ B) : 1'bx"),
     "iverilog exited with"),
])
def test_a_function_that_differs_from_the_model_is_refused(tmp_path, replace, message):
    print(f"function check: {replace[0]} with {replace[2]!r}")
    if message is None:
        cells, output = xor_copy(tmp_path, replace=replace)
        checked_build(cells, output)
        return
    error = refused_by_check(tmp_path, replace=replace)
    assert message in error, error


def test_the_function_check_fails_without_icarus(tmp_path, monkeypatch):
    print("function check: iverilog missing from PATH")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    error = refused_by_check(tmp_path)
    assert "iverilog and vvp not on PATH" in error and "cannot be checked" in error, error


def test_garbled_testbench_output_is_refused():
    from knit_slice.characterise.function_check import FunctionError, read_outputs
    print("function check: reading garbled, missing and repeated testbench lines")
    assert read_outputs("state 0 1 0\nstate 1 0 1\n", ["Y", "Y_N"], 2, "bench") == [
        {"Y": "1", "Y_N": "0"}, {"Y": "0", "Y_N": "1"}]
    for text in ("state 0 1\nstate 1 0 1\n", "state 0 1 0\n", "state 0 1 0\nstate 0 1 0\nstate 1 0 1\n",
                 "state 0 1 0\nstate 2 0 1\n", "state one 1 0\nstate 1 0 1\n"):
        with pytest.raises(FunctionError):
            read_outputs(text, ["Y", "Y_N"], 2, "bench")
