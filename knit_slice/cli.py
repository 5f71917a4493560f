"""knit-slice command line"""

import argparse
import sys
import time

from .layout import kit


def cells_build(args):
    from .views.build import BuildError, build, known_cells
    if args.all and args.names:
        print("knit-slice: give cell names or --all, not both", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        names = known_cells() if args.all else list(dict.fromkeys(args.names))
        build(names, install=not args.no_install)
    except (BuildError, kit.KitError) as error:
        print(f"knit-slice: error: {error}", file=sys.stderr)
        return 1
    count = f"{len(names)} cell{'s' if len(names) != 1 else ''}"
    print(f"cells build: {count} in {time.monotonic() - start:.1f} s")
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

    primitives = groups.add_parser("primitives", help="primitive layouts").add_subparsers(dest="action", required=True)
    primitives.add_parser("build", help="draw the primitive sign-off layouts").set_defaults(run=primitives_build)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
