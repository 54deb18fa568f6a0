# ------------------------------------------------------------------
# table_proof.py : worst lookup error of each device over the corners
# ------------------------------------------------------------------
# Run from the project root after 'make tables':
#   python3 benches/study/table_proof.py build/study/table_proof
# The points and the independent runs are those of tests/test_tables.py:
# the off-grid points at all five corners, and both biases at every
# tabulated width at ss_cold and ff_hot. The listed misses are printed
# apart from the worst errors of the points that the tests hold.

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))

from test_tables import (BUILT, CORNERS, EXTREMES, LISTED, LISTED_WIDTHS, POINTS, operating_points,  # noqa: E402
                         width_points)

from kantri import spice, tables  # noqa: E402

QUANTITIES = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgdo", "capbd", "capbs")


def errors(name, process, temp, points, kind, folder):
    table = tables.load(name, process, temp, BUILT)
    expected = operating_points(name, process, temp, list(points.values()), folder)
    found = []
    for (label, point), reference in zip(points.items(), expected):
        for quantity in QUANTITIES:
            listed = ((name, label, (process, temp)) in LISTED if kind == "off-grid"
                      else (name, label.split()[-1], process) in LISTED_WIDTHS)
            found.append((quantity, table.lookup(quantity, *point) / reference[quantity] - 1,
                          f"{label}, {process} {temp:g} C", listed))
    return found


def main(folder):
    tasks = [(name, process, temp, POINTS[name], "off-grid") for name in tables.DEVICES for process, temp in CORNERS]
    tasks += [(name, process, temp, width_points(name), "widths") for name in tables.DEVICES
              for process, temp in EXTREMES]
    with ThreadPoolExecutor(spice.cores()) as pool:
        found = list(pool.map(lambda task: errors(*task, Path(folder) / task[4] / task[0] / f"{task[1]}_{task[2]:g}"),
                              tasks))
    worst, listed = {}, {}
    for (name, *_, kind), entries in zip(tasks, found):
        for quantity, error, where, miss in entries:
            key = (name, kind, quantity)
            chosen = listed if miss else worst
            if abs(error) > abs(chosen.get(key, (0.0, ""))[0]):
                chosen[key] = (error, where)
    for title, entries in (("held by the tests", worst), ("listed misses", listed)):
        print(f"{title}\n{'device':30} {'points':9} {'quantity':8} {'worst':>8}  at")
        for (name, kind, quantity), (error, where) in entries.items():
            print(f"{name:30} {kind:9} {quantity:8} {100 * error:+7.2f} %  {where}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/table_proof")
