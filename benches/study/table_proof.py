# ------------------------------------------------------------------
# table_proof.py : worst lookup error of each device over the corners
# ------------------------------------------------------------------
# Run from the project root after 'make tables':
#   python3 benches/study/table_proof.py build/study/table_proof
# The points and the independent runs are those of tests/test_tables.py.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))

from test_tables import BUILT, CORNERS, POINTS, SWITCH_TRIODE, operating_points  # noqa: E402

from kantri import tables  # noqa: E402

QUANTITIES = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgdo", "capbd", "capbs")


def main(folder):
    print(f"{'device':30} {'quantity':8} {'worst':>8}  at")
    for name in tables.DEVICES:
        points = dict(POINTS)
        if name == "sky130_fd_pr__nfet_01v8":
            points["short"] = SWITCH_TRIODE
        worst = {quantity: (0.0, "") for quantity in QUANTITIES}
        for process, temp in CORNERS:
            table = tables.load(name, process, temp, BUILT)
            expected = operating_points(name, process, temp, list(points.values()),
                                        Path(folder) / name / f"{process}_{temp:g}")
            for (label, point), reference in zip(points.items(), expected):
                for quantity in QUANTITIES:
                    error = table.lookup(quantity, *point) / reference[quantity] - 1
                    if abs(error) > abs(worst[quantity][0]):
                        worst[quantity] = (error, f"{label}, {process} {temp:g} C")
        for quantity, (error, where) in worst.items():
            print(f"{name:30} {quantity:8} {100 * error:+7.2f} %  {where}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/table_proof")
