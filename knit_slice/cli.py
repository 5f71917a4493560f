"""knit-slice command line"""

import argparse
import re
import sys
import time

from .layout import kit


def committed_specify(root):
    """A Verilog rewriter that adds the committed typical library's delays, where it holds the cell."""
    from .characterise import datasheet, library, liberty, settings
    from .characterise.characteriser import CharacteriseError
    from .views.build import BuildError

    base = library.typical(library.locked(root))
    path = root / "lib" / liberty.file_name(base)
    if not path.is_file():
        print(f"cells build: {path} is missing, so the Verilog views have no specify block")
        return None
    try:
        typical = datasheet.read_library(path, base.name)
    except datasheet.DatasheetError as error:
        raise BuildError(str(error)) from None
    held = {str(group.args[0]).strip('"') for group in typical.group.get_groups("cell")}
    reference = settings.read()

    def rewrite(name, model):
        if name not in held:
            print(f"cells build: {path} has no {name}, so its Verilog view has no specify block")
            return model
        try:
            return library.with_specify(name, model, typical, reference)
        except CharacteriseError as error:
            raise BuildError(str(error)) from None

    return rewrite


def cells_build(args):
    from .characterise import function_check
    from .characterise.characteriser import CharacteriseError
    from .characterise.settings import SettingsError
    from .views.build import BuildError, build, known_cells
    if args.all and args.names:
        print("knit-slice: give cell names or --all, not both", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        names = known_cells() if args.all else list(dict.fromkeys(args.names))
        build(names, install=not args.no_install, verilog=committed_specify(kit.ROOT),
              check=function_check.checker(kit.ROOT))
    except (BuildError, kit.KitError, CharacteriseError, SettingsError) as error:
        print(f"knit-slice: error: {error}", file=sys.stderr)
        return 1
    count = f"{len(names)} cell{'s' if len(names) != 1 else ''}"
    print(f"cells build: {count} in {time.monotonic() - start:.1f} s")
    return 0


def char(args):
    from . import processes
    from .characterise import library
    from .characterise.characteriser import CharacteriseError
    from .characterise.liberty import LibertyError
    from .characterise.settings import SettingsError
    from .spice.errors import SpiceError
    from .views.build import known_cells
    try:
        kinds = library.parse_kinds(args.corner) if args.corner is not None else None
        temperatures = library.parse_temperatures(args.temp) if args.temp is not None else None
        found = library.corners(kit.ROOT, kinds, temperatures)
        names = list(dict.fromkeys(args.names)) if args.names else known_cells()

        # Install only a run of the locked corners with neither option, as the README states
        install = not args.no_install
        if install and (kinds is not None or temperatures is not None):
            print("char: --corner or --temp was given, so everything is written under build/")
            install = False
        with processes.stopping_signals():
            library.run(names, found, jobs=args.jobs, install=install)
    except (CharacteriseError, LibertyError, SettingsError, SpiceError, kit.KitError) as error:
        print(f"knit-slice: error: {error}", file=sys.stderr)
        return 1
    except processes.Interrupted as stop:
        print(f"knit-slice: char stopped by {stop.name}; every ngspice run has ended and the run folder is removed",
              file=sys.stderr)
        return stop.status
    return 0


def cells_table(args):
    from .views.build import CELLS, known_cells
    from .views.tables import TableError, render, update_readme
    try:
        block = render(known_cells(), CELLS)
        if args.readme:
            update_readme(block)
            print("cells table: README.md updated")
        else:
            print(block)
    except TableError as error:
        print(f"knit-slice: error: {error}", file=sys.stderr)
        return 1
    return 0


def primitives_build(args):
    from .views.build import BuildError, build_primitives
    start = time.monotonic()
    try:
        build_primitives()
    except (BuildError, kit.KitError) as error:
        print(f"knit-slice: error: {error}", file=sys.stderr)
        return 1
    print(f"primitives build: done in {time.monotonic() - start:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="knit-slice", description="RPL slices for IHP SG13G2")
    groups = parser.add_subparsers(dest="group", required=True)

    cells = groups.add_parser("cells", help="cell views").add_subparsers(dest="action", required=True)
    build = cells.add_parser("build", help="draw cells and write GDS, CDL, LEF and Verilog")
    build.add_argument("names", nargs="*", help="cell names")
    build.add_argument("--all", action="store_true", help="every cell under cells/")
    build.add_argument("--no-install", action="store_true",
                       help="write views under build/ only and leave the committed lef/ and verilog/ as they are")
    build.set_defaults(run=cells_build)
    table = cells.add_parser("table", help="print the README's cell and pin tables from each cell.toml")
    table.add_argument("--readme", action="store_true", help="write them into README.md in place of the old ones")
    table.set_defaults(run=cells_table)

    characterise = groups.add_parser("char", help="characterise cells into Liberty, specify delays and datasheets")
    characterise.add_argument("names", nargs="*", help="cell names; every cell under cells/ when none is given")
    characterise.add_argument("--corner", help="corner kinds, such as typ,slow; the locked corners when neither "
                                               "this nor --temp is given")
    characterise.add_argument("--temp", help="temperatures in C, such as -40,27,125")
    characterise.add_argument("--jobs", type=int, help="ngspice runs at once; the cores this process may use")
    characterise.add_argument("--no-install", action="store_true",
                              help="write under build/ only and leave lib/, verilog/ and doc/datasheets/ as they are")
    characterise.set_defaults(run=char)

    primitives = groups.add_parser("primitives", help="primitive layouts").add_subparsers(dest="action", required=True)
    primitives.add_parser("build", help="draw the primitive sign-off layouts").set_defaults(run=primitives_build)

    args = parser.parse_args(joined_temperatures(sys.argv[1:] if argv is None else argv))
    return args.run(args)


def joined_temperatures(argv):
    """Join --temp to a list that starts with a minus sign, such as -40,27,125.

    argparse takes such a value for an option and stops with 'expected one argument', so pass it as --temp=VALUE.
    """
    joined = list(argv)
    for index, item in enumerate(joined[:-1]):
        if item == "--temp" and re.fullmatch(r"-[\d.,\s+-]*", joined[index + 1]):
            joined[index:index + 2] = [f"--temp={joined[index + 1]}"]
            break
    return joined


if __name__ == "__main__":
    sys.exit(main())
