# ------------------------------------------------------------------
# delay_proof.py : path delay equation beside the W8 path run
# ------------------------------------------------------------------
# Run from the project root after 'make tables netlist':
#   python3 benches/study/delay_proof.py build/study/delay_proof
# The runs are those of tests/test_delay.py.

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))

from test_delay import BUILT, LIMITS, NAMES, SIZES, simulate  # noqa: E402

from kantri import delay, stage  # noqa: E402


def main(folder):
    corners = [stage.corner(name, LIMITS) for name in NAMES]
    with ThreadPoolExecutor(len(corners)) as pool:
        found = list(pool.map(lambda where: simulate(where, Path(folder) / where.name), corners))
    print(f"{'corner':8} {'rise ns':>16} {'fall ns':>16}   stage crossings of the model, rising (ns)")
    for where, run in zip(corners, found):
        model = delay.path(where, sizes_path=SIZES, folder=BUILT)
        steps = " ".join(f"{time * 1e9:.2f}" for time in model.timelines[0].values())
        print(f"{where.name:8} {model.rise * 1e9:7.2f}/{run['delay_rise_ns']:7.2f} "
              f"{model.fall * 1e9:7.2f}/{run['delay_fall_ns']:7.2f}   {steps}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/delay_proof")
