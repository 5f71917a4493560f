"""Library characterisation run"""

import os
import re
import shutil
import time
from pathlib import Path

from .. import processes
from ..layout import schematic
from ..layout import cell as cell_description, kit as layout_kit
from ..layout.kit import ROOT, read_toml
from ..spice.corners import Corner, read_limits
from ..spice.errors import SpiceError
from ..spice.kit import kit_files, temperature_range
from ..views.build import CELLS, BuildError, function_model, known_cells, verilog_view
from ..views.install import InstallError, write_all
from . import characteriser, datasheet, function_check, liberty, limits, picture, settings as settings_file, specify
from .characteriser import CharacteriseError

LIMITS = Path("signoff") / "knit_slice.limits.toml"
SIGNOFF_CONFIG = Path("signoff") / "knit_slice.toml"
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


def parse_kinds(text):
    """Corner kinds from --corner, refusing an empty list or an empty item."""
    kinds = [item.strip() for item in text.split(",")]
    if not any(kinds):
        raise CharacteriseError("--corner gives no corner kind; use typ, slow or both, or leave the option out")
    if not all(kinds):
        raise CharacteriseError(f"--corner {text!r} has an empty item")
    return kinds


def stretch_points(root, shipped):
    """Each (models, vdd, temperature) that a stretch spec row of the sign-off configuration reaches."""
    path = Path(root) / SIGNOFF_CONFIG
    data = read_toml(path, "sign-off configuration", CharacteriseError)
    by_name = {corner.name: corner for corner in shipped}
    points = set()
    for row in data.get("spec", []):
        if not isinstance(row, dict) or row.get("stretch") is not True:
            continue
        temperatures = (row.get("at") or {}).get("temp", [])
        for name in row.get("corners") or list(by_name):
            if name not in by_name:
                raise CharacteriseError(f"{path}: stretch row {row.get('name')} names corner {name}, "
                                        f"which is not locked")
            base = by_name[name]
            for temperature in temperatures:
                points.add((base.models, base.vdd, float(temperature)))
    return points


def check_temperatures(found, root, shipped, models):
    """Refuse a temperature outside the kit models' stated range, except a stretch point, which gets a note."""
    try:
        low, high = temperature_range(models)
    except SpiceError as error:
        raise CharacteriseError(str(error)) from None
    stretch = stretch_points(root, shipped)
    notes = {}
    for corner in found:
        if low <= corner.temperature <= high:
            continue
        outside = f"{corner.temperature:g} C lies outside the {low:g} C to {high:g} C that the kit's model files state"
        if (corner.models, corner.vdd, corner.temperature) not in stretch:
            raise CharacteriseError(f"{outside}, and {corner.name} is not a stretch point of {SIGNOFF_CONFIG}")
        notes[corner.name] = f"{outside}. It is a stretch point of the specification, not a library corner."
    return notes


def check_request(names, jobs, cells, root=ROOT):
    """Refuse unknown cells and a job count below one before any work."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise CharacteriseError(f"--jobs must be a whole number from 1, not {jobs!r}")
    known = known_cells(cells)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CharacteriseError(f"unknown cell {', '.join(unknown)}; known cells: {', '.join(known)}")
    if not names:
        raise CharacteriseError("no cell to characterise")

    # Hold each function to the Verilog model, as the build does, before anything is simulated
    try:
        check = function_check.checker(root)
        for name in names:
            check(name, cells)
    except BuildError as error:
        raise CharacteriseError(str(error)) from None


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
    """Characterise the cells at the corners and write Liberty, Verilog with specify, and datasheets.

    An interrupt kills every ngspice run, starts no queued one and removes the run folder before it goes on up.
    """
    root = Path(root or ROOT)
    cells = Path(cells or CELLS)
    jobs = core_count() if jobs is None else jobs
    check_request(names, jobs, cells, root)
    settings = settings_file.read()
    shipped = locked(root)
    try:
        kit = kit_files()
    except SpiceError as error:
        raise CharacteriseError(str(error)) from None
    notes = check_temperatures(found, root, shipped, kit.models.parent)

    # Simulate and extract in one run folder for this process, which goes when the run is stopped
    run_dir = root / "build" / "char" / f"run{os.getpid()}"
    with processes.removed_when_stopped(run_dir):
        start = time.monotonic()

        # Install only a run of exactly the locked corners, so the committed files always come from one
        if install and not locked_set(found, shipped):
            report("char: the corners asked for are not the locked ones, so everything is written under build/")
            install = False
        for corner in found:
            if corner.name in notes:
                report(f"char: {corner.name}: {notes[corner.name]}")

        shutil.rmtree(run_dir, ignore_errors=True)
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
                text = liberty.text(corner, results[corner.name], settings, GENERATOR, kept, order,
                                    notes.get(corner.name))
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
                raise CharacteriseError(f"the limits do not close over a chain of {depth} pass stages: "
                                        f"{error}") from None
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
    """Temperatures from --temp, refusing an empty list or anything that is not a number in C."""
    items = [item.strip() for item in text.split(",")]
    if not any(items):
        raise CharacteriseError("--temp gives no temperature; give them in C, such as -40,27,125, or leave the "
                                "option out")
    values = []
    for item in items:
        if not re.fullmatch(r"-?\d+(\.\d+)?", item):
            raise CharacteriseError(f"temperature {item!r} is not a number in C")
        values.append(float(item))
    return values
