"""knit-slice command line"""

import argparse
import sys
import time

from .layout import kit


def cells_build(args):
    from .views.build import BuildError, build, known_cells
    names = known_cells() if args.all else args.names
    if args.all and args.names:
        print("knit-slice: give cell names or --all, not both", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        build(names, install=not args.no_install)
    except (BuildError, kit.KitError) as error:
        print(f"knit-slice: error: {error}", file=sys.stderr)
        return 1
    print(f"cells build: {len(names)} cells in {time.monotonic() - start:.1f} s")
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

    primitives = groups.add_parser("primitives", help="primitive layouts").add_subparsers(dest="action", required=True)
    primitives.add_parser("build", help="draw the primitive sign-off layouts").set_defaults(run=primitives_build)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
