# ------------------------------------------------------------------
# loop_proof.py : replica loop equations beside their ngspice figures
# ------------------------------------------------------------------
# Run from the project root after 'make tables netlist':
#   python3 benches/study/loop_proof.py build/study/loop_proof
# The decks are those of tests/test_loop.py.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))

from test_loop import LIMITS, NAMES, predict, simulate  # noqa: E402

from kantri import stage  # noqa: E402


def main(folder):
    folder = Path(folder)
    lines = [f"{'corner':8} {'dc gain dB':>15} {'ugf MHz':>15} {'pm deg':>13}   "
             f"{'pole kHz':>8} {'decap z/p MHz':>13} {'rep':>5} {'up':>5} {'down':>5} {'pullup z/p':>10}"]
    print(lines[0], flush=True)
    for name in NAMES:
        predicted = predict(name)
        found = simulate(stage.corner(name, LIMITS), folder / name)
        rows = [(20 * math.log10(predicted.dc_gain), 20 * math.log10(found["dc_gain"]), "6.2f"),
                (predicted.unity_gain / 1e6, found["unity_gain"] / 1e6, "6.3f"),
                (predicted.phase_margin, found["phase_margin"], "5.1f")]
        poles = {key: value / 1e6 for key, value in predicted.poles.items()}
        zeros = {key: value / 1e6 for key, value in predicted.zeros.items()}
        lines.append(f"{name:8} " + " ".join(f"{p:{f}} / {m:{f}}" for p, m, f in rows)
                     + f"   {predicted.dominant_pole / 1e3:8.2f} {zeros['decap']:6.2f}/{poles['decap']:6.2f}"
                     f" {poles['replica']:5.1f} {poles['up']:5.1f} {poles['down']:5.1f}"
                     f" {zeros['pullup']:4.1f}/{poles['pullup']:5.2f}")
        print(lines[-1], flush=True)
    (folder / "loop_proof.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/loop_proof")
