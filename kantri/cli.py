# ------------------------------------------------------------------
# cli.py : kantri command line
# ------------------------------------------------------------------

import argparse
import sys

from kantri import sizes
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kantri")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check-sizes", help="sizes file against schematic and layout netlists")
    check.add_argument("cell")
    check.add_argument("--sizes", default="design/echo_comparator/sizes.toml")
    check.add_argument("--schematic", required=True)
    check.add_argument("--layout", required=True)
    check.set_defaults(run=check_sizes)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
