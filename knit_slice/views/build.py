"""Cell views build"""

import importlib.util
import time
from pathlib import Path

from ..layout import cell, frame, kit, primitive_cells, schematic
from ..layout.geometry import Layout
from ..layout.kit import ROOT
from ..layout.primitives import PrimitiveError
from . import lef as lef_view
from . import verilog
from .gds import Library
from .install import InstallError, write_all

CELLS = ROOT / "cells"
SUPPLIES = ("VDD", "VSS")
PRIMITIVES = Path("build/primitives")
SOURCES = ("layout.py", "{name}.cdl", "cell.toml")


class BuildError(Exception):
    pass


def known_cells(cells=None):
    cells = cells or CELLS
    return sorted(p.name for p in Path(cells).iterdir()
                  if all((p / source.format(name=p.name)).is_file() for source in SOURCES))


def description(name, cells=CELLS):
    try:
        return cell.read(Path(cells) / name / "cell.toml", name)
    except cell.CellError as error:
        raise BuildError(str(error)) from None


def placement(name, cells=CELLS):
    """Load a cell's placement script; any failure in it becomes one line naming the script."""
    path = Path(cells) / name / "layout.py"
    spec = importlib.util.spec_from_file_location(f"knit_slice_cells.{name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except SyntaxError as error:
        raise BuildError(f"{path}:{error.lineno}: syntax error ({error.msg})") from None
    except kit.KitError:
        raise
    except Exception as error:
        raise BuildError(f"{path}: loading failed with {type(error).__name__}: {error}") from None
    if not callable(getattr(module, "draw", None)):
        raise BuildError(f"{path}: no draw(schematic, cell) function")
    return module


def function_model(name, circuit, cells=CELLS):
    path = Path(cells) / name / f"{name}.v"
    if not path.is_file():
        raise BuildError(f"{path}: the Verilog function model is missing")
    text = path.read_text()
    try:
        verilog.check_against(text, path, circuit, SUPPLIES)
    except verilog.VerilogError as error:
        raise BuildError(str(error)) from None
    return text


def draw_cell(name, cells=CELLS):
    """Draw one cell in memory and return its views; write nothing."""
    cells = Path(cells)
    source = cells / name / f"{name}.cdl"
    script = cells / name / "layout.py"
    try:
        circuit = schematic.read(source)
    except schematic.SchematicError as error:
        raise BuildError(str(error)) from None
    if circuit.name != name:
        raise BuildError(f"{source}: the subcircuit is named {circuit.name}, not {name}")
    model = function_model(name, circuit, cells)
    spec = description(name, cells)
    try:
        cell.check_ports(spec, circuit, SUPPLIES)
    except cell.CellError as error:
        raise BuildError(str(error)) from None

    # Draw the layout and hold it to the slice frame
    try:
        layout = placement(name, cells).draw(circuit, spec)
    except (BuildError, kit.KitError):
        raise
    except (frame.FrameError, schematic.SchematicError, PrimitiveError, ValueError) as error:
        raise BuildError(f"{script}: {error}") from None
    except Exception as error:
        raise BuildError(f"{script}: draw() failed with {type(error).__name__}: {error}") from None
    if not isinstance(layout, Layout):
        raise BuildError(f"{script}: draw() returned {type(layout).__name__}, not a layout")
    if layout.sites != spec.sites:
        raise BuildError(f"{script}: the layout is {layout.sites} sites wide, but {spec.path} gives {spec.sites}")
    problems = frame.check(layout, [p for p in circuit.ports if p not in SUPPLIES], SUPPLIES)
    if problems:
        raise BuildError(f"{script}: the slice frame rejects {name}:\n  " + "\n  ".join(problems))
    try:
        lef = lef_view.lef(layout, circuit, spacer=spec.spacer)
    except ValueError as error:
        raise BuildError(f"{script}: {error}") from None
    return {
        Path("build/gds") / f"{name}.gds": Library([layout]),
        Path("build/cdl") / f"{name}.cdl": source.read_text(),
        Path("build/lef") / f"{name}.lef": lef,
        Path("build/verilog") / f"{name}.v": verilog_view(name, model),
    }


def verilog_view(name, model):
    """The Verilog view of a function model, with the header that names its generator."""
    return f"// {lef_view.HEADER} from cells/{name}/{name}.v\n" + model


def committed(relative):
    """The committed folder of a view written under build/, or None for build-only views."""
    folder = relative.parts[1] if len(relative.parts) > 2 and relative.parts[0] == "build" else None
    return Path(folder) / relative.name if folder in ("lef", "verilog") else None


def build(names, root=None, log=print, install=True, cells=None, verilog=None, check=None):
    """Draw the named cells and write their views; verilog, when given, rewrites each Verilog view's text, and
    check(name, cells), when given, checks each cell and returns the count of legal states that it held."""
    root, cells = Path(root or ROOT), Path(cells or CELLS)
    known = known_cells(cells)
    names = list(dict.fromkeys(names))
    unknown = [n for n in names if n not in known]
    if unknown:
        folders = ", ".join(str(Path(cells) / n) for n in unknown)
        raise BuildError(f"unknown cell {', '.join(unknown)}: {folders} holds no layout.py, CDL and cell.toml; "
                         f"known cells: {', '.join(known)}")
    if not names:
        raise BuildError("no cell named; give cell names or --all")
    outputs = {}
    for name in names:
        start = time.monotonic()
        outputs.update(draw_cell(name, cells))
        states = check(name, cells) if check else 0
        if states:
            log(f"cells build: the functions of {name} match its Verilog model in {states} legal states")
        log(f"cells build: drew {name} in {time.monotonic() - start:.2f} s")

    # Let the caller add to each Verilog view, such as a specify block
    if verilog:
        for relative in [p for p in outputs if p.suffix == ".v"]:
            outputs[relative] = verilog(relative.stem, outputs[relative])

    # Gather every cell into one library GDS when the whole set is built
    if sorted(names) == known:
        layouts = [layout for p, v in outputs.items() if p.suffix == ".gds" for layout in v.layouts]
        outputs[Path("build/gds") / "knit_slice.gds"] = Library(layouts)

    # Install LEF and Verilog into their committed folders too, unless only a rebuild to compare is wanted
    if install:
        outputs.update({committed(p): v for p, v in list(outputs.items()) if committed(p)})
    try:
        write_all(outputs, Path(root))
    except InstallError as error:
        raise BuildError(str(error)) from None
    for relative in outputs:
        log(f"cells build: wrote {relative}")
    return sorted(outputs)


def build_primitives(root=None, log=print):
    """Draw every primitive sign-off layout with its netlist under build/primitives/."""
    outputs = {}
    for name, (kind, finger, fingers, large_tap, stacked) in primitive_cells.catalogue().items():
        layout, netlist = primitive_cells.mos(name, kind, finger, fingers, large_tap, stacked)
        outputs[PRIMITIVES / f"{name}.gds"] = Library([layout])
        outputs[PRIMITIVES / f"{name}.cdl"] = netlist
        log(f"primitives build: drew {name}")
    try:
        write_all(outputs, Path(root or ROOT))
    except InstallError as error:
        raise BuildError(str(error)) from None
    return sorted(outputs)
