# ------------------------------------------------------------------
# cli.py : kantri command line
# ------------------------------------------------------------------

import argparse
import sys

from kantri import layout_check, sizes
from kantri.netlist import NetlistError


def check_sizes(arguments):
    views = {"schematic": arguments.schematic, "layout": arguments.layout}
    try:
        problems = sizes.compare(arguments.sizes, arguments.cell, views)
    except (sizes.SizesError, NetlistError) as error:
        print(f"check-sizes: {error}", file=sys.stderr)
        return 2
    for line in problems:
        print(line)
    print(f"check-sizes {arguments.cell}: " + ("FAIL" if problems else "sizes file, schematic and layout agree"))
    return 1 if problems else 0


def check_layout(arguments):
    try:
        config = layout_check.load_config(arguments.config)
    except layout_check.LayoutCheckError as error:
        print(f"check-layout: {error}", file=sys.stderr)
        return 2

    status = 0
    for gds in arguments.gds:
        try:
            cell, problems = layout_check.check(gds, config, arguments.sizes)
        except (layout_check.LayoutCheckError, sizes.SizesError) as error:
            print(f"check-layout: {error}", file=sys.stderr)
            print(f"check-layout {gds}: FAIL, not checked")
            status = 2
            continue
        for line in problems:
            print(line)
        print(f"check-layout {cell}: " + ("FAIL" if problems else "pass"))
        if problems:
            status = max(status, 1)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kantri")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check-sizes", help="sizes file against schematic and layout netlists")
    check.add_argument("cell")
    check.add_argument("--sizes", default="design/echo_comparator/sizes.toml")
    check.add_argument("--schematic", required=True)
    check.add_argument("--layout", required=True)
    check.set_defaults(run=check_sizes)

    check = commands.add_parser("check-layout", help="guard rings and pair dummies on cell GDS")
    check.add_argument("gds", nargs="+")
    check.add_argument("--config", default="layout/check_layout.toml")
    check.add_argument("--sizes", default="design/echo_comparator/sizes.toml")
    check.set_defaults(run=check_layout)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
