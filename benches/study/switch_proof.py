# ------------------------------------------------------------------
# switch_proof.py : switch off-current beside its ngspice figures
# ------------------------------------------------------------------
# Run from the project root after 'make tables':
#   python3 benches/study/switch_proof.py build/study/switch_proof
# The decks are those of tests/test_switch.py.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))

from test_switch import BENCH_GMIN, LIMITS, NAMES, predict, simulate  # noqa: E402

from kantri import stage  # noqa: E402

FIGURES = ("hold, device", "hold, bench", "hold, a - b", "overload, device", "overload, bench", "-0.3 V, device")


def main(folder):
    folder = Path(folder)
    lines = ["amperes into the terminal, prediction / ngspice; device at gmin 1e-22 S, bench at 1e-12 S",
             f"{'corner':8} " + " ".join(f"{figure:>23}" for figure in FIGURES)]
    for name in NAMES:
        where = stage.corner(name, LIMITS)
        device, bench, found = predict(where), predict(where, BENCH_GMIN), simulate(where, folder / name)
        pairs = [(device["hold_a"].current, found["hold_a_device"]),
                 (bench["hold_a"].current, found["hold_a_bench"]),
                 (device["hold_a"].current - device["hold_b"].current,
                  found["hold_a_device"] - found["hold_b_device"]),
                 (device["over_a"].current, found["over_a_device"]),
                 (bench["over_a"].current, found["over_a_bench"]),
                 (device["edge_a"].current, found["edge_a_device"])]
        lines.append(f"{name:8} " + " ".join(f"{p:+.3e}/{m:+.3e}" for p, m in pairs))
    text = "\n".join(lines) + "\n"
    (folder / "table.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/switch_proof")
