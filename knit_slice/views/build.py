"""Cell views build"""

import importlib.util
import time
from pathlib import Path

from ..layout import frame, primitive_cells, schematic
from ..layout.kit import ROOT
from ..layout.primitives import PrimitiveError
from . import lef as lef_view
from .gds import Library
from .install import InstallError, write_all

CELLS = ROOT / "cells"
SUPPLIES = ("VDD", "VSS")
SPACERS = {"ks_tapfill_1"}
PRIMITIVES = Path("build/primitives")


class BuildError(Exception):
    pass


def known_cells(cells=CELLS):
    return sorted(p.name for p in Path(cells).iterdir()
                  if (p / "layout.py").is_file() and (p / f"{p.name}.cdl").is_file())


def load_placement(name, cells=CELLS):
    path = Path(cells) / name / "layout.py"
    spec = importlib.util.spec_from_file_location(f"knit_slice_cells.{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "draw"):
        raise BuildError(f"{path}: no draw(schematic) function")
    return module


def function_model(name, cells=CELLS):
    path = Path(cells) / name / f"{name}.v"
    if not path.is_file():
        raise BuildError(f"{path}: the Verilog function model is missing")
    return path.read_text()


def draw_cell(name, cells=CELLS):
    """Draw one cell in memory and return its views; write nothing."""
    cells = Path(cells)
    source = cells / name / f"{name}.cdl"
    try:
        circuit = schematic.read(source)
    except schematic.SchematicError as error:
        raise BuildError(str(error)) from None
    if circuit.name != name:
        raise BuildError(f"{source}: the subcircuit is named {circuit.name}, not {name}")
    try:
        layout = load_placement(name, cells).draw(circuit)
    except (frame.FrameError, schematic.SchematicError, PrimitiveError, ValueError) as error:
        raise BuildError(f"{cells / name / 'layout.py'}: {error}") from None
    problems = frame.check(layout, [p for p in circuit.ports if p not in SUPPLIES])
    if problems:
        raise BuildError(f"{cells / name / 'layout.py'}: the slice frame rejects {name}:\n  " + "\n  ".join(problems))
    try:
        lef = lef_view.lef(layout, circuit, spacer=name in SPACERS)
    except ValueError as error:
        raise BuildError(f"{cells / name / 'layout.py'}: {error}") from None
    verilog = f"// {lef_view.HEADER} from cells/{name}/{name}.v\n" + function_model(name, cells)
    return {
        Path("build/gds") / f"{name}.gds": Library([layout]),
        Path("build/cdl") / f"{name}.cdl": source.read_text(),
        Path("build/lef") / f"{name}.lef": lef,
        Path("build/verilog") / f"{name}.v": verilog,
    }


def committed(relative):
    """The committed folder of a view written under build/, or None for build-only views."""
    folder = relative.parts[1] if len(relative.parts) > 2 and relative.parts[0] == "build" else None
    return Path(folder) / relative.name if folder in ("lef", "verilog") else None


def build(names, root=ROOT, log=print, install=True, cells=CELLS):
    known = known_cells(cells)
    unknown = [n for n in names if n not in known]
    if unknown:
        folders = ", ".join(str(Path(cells) / n) for n in unknown)
        raise BuildError(f"unknown cell {', '.join(unknown)}: {folders} holds no layout.py and CDL; "
                         f"known cells: {', '.join(known)}")
    if not names:
        raise BuildError("no cell named; give cell names or --all")
    outputs = {}
    for name in names:
        start = time.monotonic()
        outputs.update(draw_cell(name, cells))
        log(f"cells build: drew {name} in {time.monotonic() - start:.2f} s")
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


def build_primitives(root=ROOT, log=print):
    """Draw every primitive sign-off layout with its netlist under build/primitives/."""
    outputs = {}
    for name, (kind, finger, fingers, large_tap, stacked) in primitive_cells.catalogue().items():
        layout, netlist = primitive_cells.mos(name, kind, finger, fingers, large_tap, stacked)
        outputs[PRIMITIVES / f"{name}.gds"] = Library([layout])
        outputs[PRIMITIVES / f"{name}.cdl"] = netlist
        log(f"primitives build: drew {name}")
    try:
        write_all(outputs, Path(root))
    except InstallError as error:
        raise BuildError(str(error)) from None
    return sorted(outputs)
