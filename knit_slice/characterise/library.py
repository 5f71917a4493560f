"""Library characterisation run"""

import os
import re
import shutil
import time
from pathlib import Path

from ..layout import schematic
from ..layout import cell as cell_description, kit as layout_kit
from ..layout.kit import ROOT
from ..spice.corners import Corner, read_limits
from ..spice.errors import SpiceError
from ..spice.kit import kit_files
from ..views.build import CELLS, BuildError, function_model, known_cells, verilog_view
from ..views.install import InstallError, write_all
from . import characteriser, datasheet, liberty, limits, picture, settings as settings_file, specify
from .characteriser import CharacteriseError

LIMITS = Path("signoff") / "knit_slice.limits.toml"
KINDS = {"typ": "tt", "slow": "ss"}
GENERATOR = "knit-slice char"
TYPICAL = "typ"


def pass_depth():
    """The template's pass depth, the most pass stages that one signal crosses between driven outputs."""
    depth = layout_kit.template().get("provisional", {}).get("pass_depth")
    if isinstance(depth, bool) or not isinstance(depth, int) or depth < 1:
        raise CharacteriseError(f"the slice template gives the pass depth as {depth!r}, not a whole number of stages")
    return depth


def pin_kinds(names, cells):
    """Each cell's pin kinds, from its description."""
    found = {}
    for name in names:
        try:
            found[name] = dict(cell_description.read(Path(cells) / name / "cell.toml", name).pins)
        except cell_description.CellError as error:
            raise CharacteriseError(str(error)) from None
    return found


def corner_name(kind, vdd, temperature):
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"{temperature:g}".replace("-", "m")
    return f"{kind}_{volts}V_{degrees}C"


def locked(root):
    """The locked corners, in the order of the limits file."""
    path = Path(root) / LIMITS
    try:
        table = read_limits(path)
    except SpiceError as error:
        raise CharacteriseError(str(error)) from None
    found = []
    for name, entry in table.items():
        kind = next((kind for kind, process in KINDS.items() if process == entry.get("process")), None)
        if kind is None:
            raise CharacteriseError(f"{path}: corner {name} has process {entry.get('process')!r}, "
                                    f"not one of {', '.join(KINDS.values())}")
        found.append(Corner(name, name, f"mos_{entry['process']}", float(entry["vdd"]), float(entry["temp"])))
    return found


def corners(root, kinds=None, temperatures=None):
    """The locked corners, or every combination of the kinds and temperatures asked for."""
    shipped = locked(root)
    if kinds is None and temperatures is None:
        return shipped
    kinds = kinds or sorted({kind_of(corner) for corner in shipped}, key=list(KINDS).index)
    for kind in kinds:
        if kind not in KINDS:
            raise CharacteriseError(f"unknown corner kind {kind}; use {' or '.join(KINDS)}")
    found = []
    for kind in kinds:
        supplies = sorted({corner.vdd for corner in shipped if kind_of(corner) == kind})
        if len(supplies) != 1:
            raise CharacteriseError(f"{LIMITS}: the {kind} corners give {len(supplies)} supply voltages, not one")
        temps = temperatures or [corner.temperature for corner in shipped if kind_of(corner) == kind]
        for temperature in temps:
            name = corner_name(kind, supplies[0], temperature)
            found.append(Corner(name, name, f"mos_{KINDS[kind]}", supplies[0], float(temperature)))
    names = [corner.name for corner in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CharacteriseError(f"corner {', '.join(repeated)} is asked for twice")
    return found


def kind_of(corner):
    return next(kind for kind, process in KINDS.items() if corner.models == f"mos_{process}")


def core_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def locked_set(found, shipped):
    """Whether a run's corners are the locked ones, each once."""
    return sorted(corner.name for corner in found) == sorted(corner.name for corner in shipped)


def typical(found):
    """The typical corner among the locked ones, whose library gives the specify delays."""
    return next((corner for corner in found if corner.name.startswith(TYPICAL + "_")), None)


def with_specify(name, text, library, reference):
    """A Verilog view with the specify delays of the typical library, which datasheet read."""
    try:
        arcs = specify.delays(library, name, reference.reference_slew, reference.reference_load)
        if not arcs:
            return text
        return specify.insert(text, specify.block(arcs, reference.reference_slew, reference.reference_load),
                              f"the Verilog view of {name}")
    except datasheet.DatasheetError as error:
        raise CharacteriseError(str(error)) from None


def swing_pattern(name):
    """The spec rows that hold a cell's full swing are named after it."""
    return f"{name}_swing*"


def datasheets(names, root, cells, libraries, folder):
    """Each cell's datasheet and layout picture, rendered before anything is written."""
    outputs = {}
    for name in names:
        try:
            page = datasheet.render(name, root, libraries, swing_pattern(name))
            layout = root / datasheet.LAYOUTS / f"{name}.gds"
            drawing = picture.svg(layout, name, datasheet.shown(layout, root))
        except (datasheet.DatasheetError, picture.PictureError) as error:
            raise CharacteriseError(str(error)) from None
        outputs[folder / f"{name}.md"] = page
        outputs[folder / f"{name}.svg"] = drawing
    return outputs


def run(names, found, root=None, jobs=None, install=True, report=print, cells=None, extract=True):
    """Characterise the cells at the corners and write Liberty, Verilog with specify, and datasheets."""
    root = Path(root or ROOT)
    cells = Path(cells or CELLS)
    settings = settings_file.read()
    jobs = jobs or core_count()
    start = time.monotonic()
    shipped = locked(root)

    # Install only a run of exactly the locked corners, so the committed files always come from one
    if install and not locked_set(found, shipped):
        report("char: the corners asked for are not the locked ones, so everything is written under build/")
        install = False

    # Simulate in one run folder for this worker
    run_dir = root / "build" / "char" / f"run{os.getpid()}"
    shutil.rmtree(run_dir, ignore_errors=True)
    try:
        kit = kit_files()
    except SpiceError as error:
        raise CharacteriseError(str(error)) from None
    report(f"char: {len(names)} cells at {', '.join(corner.name for corner in found)}, {jobs} jobs")
    results = characteriser.characterise(names, found, root, settings, jobs, run_dir, kit, cells_folder=cells,
                                         report=report, extract_first=extract)

    # Write Liberty for every corner, keeping the tables of the cells not named
    outputs, libraries = {}, {}
    everyone = known_cells(cells)
    others = [name for name in everyone if name not in names]
    order = everyone + [name for name in names if name not in everyone]
    for corner in found:
        folder = Path("lib") if install else Path("build") / "lib"
        kept = {}
        if others:
            earlier = root / folder / liberty.file_name(corner)
            if not earlier.is_file():
                earlier = root / "lib" / liberty.file_name(corner)
            report(f"char: keeping the tables of {', '.join(others)} from {earlier.relative_to(root)}")
        try:
            if others:
                kept = liberty.kept_cells(earlier, corner, settings, others)
            text = liberty.text(corner, results[corner.name], settings, GENERATOR, kept, order)
        except liberty.LibertyError as error:
            raise CharacteriseError(str(error)) from None
        outputs[folder / liberty.file_name(corner)] = text
        libraries[corner.name] = (root / folder / liberty.file_name(corner), text)

    # Hold the limits to a chain of pass stages through every cell of each library
    depth = pass_depth()
    kinds = pin_kinds(order, cells)
    for corner in found:
        path, text = libraries[corner.name]
        try:
            tables = limits.from_library(datasheet.read_library(path, corner.name, text), kinds)
            slews = limits.chain(tables, settings, depth, corner.name)
        except (datasheet.DatasheetError, limits.LimitError) as error:
            raise CharacteriseError(f"the limits do not close over a chain of {depth} pass stages: {error}") from None
        report(f"char: {corner.name}: a chain of {depth} pass stages at max_capacitance gives slews of "
               f"{', '.join(f'{slew:.3f}' for slew in slews)} ns")

    # Add the typical library's delays to each Verilog view
    base = typical(shipped)
    if base is None or base.name not in libraries:
        report("char: the locked typical corner is not among those asked for, so the Verilog views are left as "
               "they are")
    else:
        try:
            path, text = libraries[base.name]
            typical_library = datasheet.read_library(path, base.name, text)
        except datasheet.DatasheetError as error:
            raise CharacteriseError(str(error)) from None
        for name in names:
            try:
                circuit = schematic.read(cells / name / f"{name}.cdl")
                text = verilog_view(name, function_model(name, circuit, cells))
            except (BuildError, schematic.SchematicError) as error:
                raise CharacteriseError(str(error)) from None
            text = with_specify(name, text, typical_library, settings)
            outputs[Path("build") / "verilog" / f"{name}.v"] = text
            if install:
                outputs[Path("verilog") / f"{name}.v"] = text

    # Write the datasheets from the same libraries
    folder = Path("doc") / "datasheets" if install else Path("build") / "datasheets"
    outputs.update(datasheets(names, root, cells, libraries, folder))

    try:
        write_all(outputs, root)
    except InstallError as error:
        raise CharacteriseError(str(error)) from None
    for relative in sorted(outputs):
        report(f"char: wrote {relative}")
    shutil.rmtree(run_dir, ignore_errors=True)
    elapsed = time.monotonic() - start
    report(f"char: {len(names)} cells at {len(found)} corners in {elapsed:.1f} s on {jobs} jobs")
    return sorted(outputs), elapsed


def parse_temperatures(text):
    values = []
    for item in text.split(","):
        item = item.strip()
        if not re.fullmatch(r"-?\d+(\.\d+)?", item):
            raise CharacteriseError(f"temperature {item!r} is not a number in C")
        values.append(float(item))
    return values
