# ------------------------------------------------------------------
# noise_proof.py : input noise equation beside .noise of the path
# ------------------------------------------------------------------
# Run from the project root after 'make tables netlist':
#   python3 benches/study/noise_proof.py build/study/noise_proof
# The decks are those of tests/test_noise.py.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))

from test_noise import BUILT, LIMITS, SIZES, simulate  # noqa: E402

from kantri import noise, stage  # noqa: E402


def main(folder):
    print(f"{'corner':8} {'total uV rms':>18} {'stage 1, 2, 3 uV':>22} {'thermal, flicker uV':>22}")
    for name in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        where = stage.corner(name, LIMITS)
        found = simulate(where, Path(folder) / name)
        predicted = noise.path(where, SIZES, BUILT)
        parts = ", ".join(f"{share * 1e6:.1f}" for share in predicted.stages)
        print(f"{name:8} {predicted.total * 1e6:8.1f}/{found['total'] * 1e6:8.1f} {parts:>22} "
              f"{predicted.thermal * 1e6:10.1f}, {predicted.flicker * 1e6:.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/noise_proof")
