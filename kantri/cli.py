# ------------------------------------------------------------------
# cli.py : kantri command line
# ------------------------------------------------------------------

import argparse
import sys

from kantri import layout_check, pelgrom, sizes, spice, tables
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


def build_tables(arguments):
    names = arguments.device or list(tables.DEVICES)
    try:
        corners = tables.full_corners() if arguments.full else tables.specification_corners(arguments.limits)
        count, seconds = tables.build(names, corners, arguments.out, arguments.jobs,
                                      report=lambda line: print(line, flush=True))
    except (tables.TableError, spice.SpiceError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 2
    print(f"tables: {count} tables in {seconds:.0f} s on {arguments.jobs or spice.cores()} workers")
    return 0


def fit_pelgrom(arguments):
    try:
        record, seconds = pelgrom.build(arguments.device or tuple(pelgrom.DENSITY), arguments.pairs,
                                        arguments.out, arguments.jobs,
                                        report=lambda line: print(line, flush=True))
    except (pelgrom.PelgromError, tables.TableError, spice.SpiceError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 2
    for name, entry in record["devices"].items():
        avt, offset, beta = entry["vth_pair"], entry["vgs_pair"], entry["beta"]
        print(f"pelgrom: {name} AVT {avt['coefficient']:.2f} +- {avt['interval_95']:.2f} mV um "
              f"(kit {entry['kit_avt']:g}), offset {offset['coefficient']:.2f} +- {offset['interval_95']:.2f} mV um, "
              f"Abeta {beta['coefficient']:.3f} +- {beta['interval_95']:.3f} % um")
    print(f"pelgrom: {record['pairs']} pairs a geometry in {seconds:.0f} s")
    return 0


def plot_tables(arguments):
    from kantri import plot

    try:
        written = plot.write(arguments.tables, arguments.out, arguments.limits)
    except (tables.TableError, plot.PlotError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"plot: wrote {path}")
    return 0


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

    build = commands.add_parser("tables", help="gm/ID tables of the kit devices and the load resistor")
    build.add_argument("--device", action="append", help="one device (repeat for more); all by default")
    build.add_argument("--full", action="store_true", help="tt, ss and ff at -40, 27, 85 and 125 C")
    build.add_argument("--limits", default=str(tables.LIMITS), help="specification whose corners are built")
    build.add_argument("--out", default=str(tables.FOLDER))
    build.add_argument("--jobs", type=int, default=None, help="parallel ngspice processes (the cores this process may use by default)")
    build.set_defaults(run=build_tables)

    fit = commands.add_parser("pelgrom", help="mismatch coefficients from pair Monte Carlo")
    fit.add_argument("--device", action="append", help="one device (repeat for more); both LVT devices by default")
    fit.add_argument("--pairs", type=int, default=pelgrom.PAIRS, help="pairs a geometry")
    fit.add_argument("--out", default=str(pelgrom.FOLDER))
    fit.add_argument("--jobs", type=int, default=None)
    fit.set_defaults(run=fit_pelgrom)

    draw = commands.add_parser("plot", help="gm/ID plots of the tables for the datasheet")
    draw.add_argument("--tables", default=str(tables.FOLDER))
    draw.add_argument("--limits", default=str(tables.LIMITS))
    draw.add_argument("--out", default="doc/tables")
    draw.set_defaults(run=plot_tables)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
