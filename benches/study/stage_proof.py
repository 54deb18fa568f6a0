# ------------------------------------------------------------------
# stage_proof.py : stage equations beside their ngspice figures
# ------------------------------------------------------------------
# Run from the project root after 'make tables netlist':
#   python3 benches/study/stage_proof.py build/study/stage_proof
# The decks are those of tests/test_stage.py.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))

from test_stage import BUILT, LIMITS, NAMES, NETLISTS, SIZES, predict, simulate  # noqa: E402

from kantri import stage  # noqa: E402


def main(folder):
    print(f"{'corner':8} {'tail uA':>15} {'node V':>15} {'tail margin mV':>15} {'+50 mV':>15} "
          f"{'gain':>13} {'bw MHz':>13} {'Ron kohm':>13}")
    for name in NAMES:
        where, loaded, raised = predict(name)
        found = simulate(where, loaded.node, Path(folder) / name)
        limit = stage.headroom(where.temp)
        ron = stage.switch_resistance(where, loaded.node, SIZES, BUILT)
        rows = [(loaded.tail_current * 1e6, found["tail"], "7.2f"),
                (loaded.node, found["node"], "7.4f"),
                (loaded.tail_margin * 1e3, (where.vdd - found["source"] - limit) * 1e3, "7.1f"),
                (raised.tail_margin * 1e3, (where.vdd - found["source_cm"] - limit) * 1e3, "7.1f"),
                (loaded.gain, found["gain"], "6.2f"),
                (loaded.bandwidth / 1e6, found["bandwidth"] / 1e6, "6.1f"),
                (ron / 1e3, found["ron"] / 1e3, "6.1f")]
        print(f"{name:8} " + " ".join(f"{p:{f}}/{m:{f}}" for p, m, f in rows))

    print(f"\n{'fault':8} {'tail uA':>15} {'gain':>13} {'tau ns (clean)':>15}")
    text = NETLISTS[0].read_text()
    tail = next(line for line in text.splitlines() if line.startswith("XMT "))
    patched = Path(folder) / "fault" / "ec_preamp.spice"
    patched.parent.mkdir(parents=True, exist_ok=True)
    patched.write_text(text.replace(tail, tail.replace(" L=2 ", " L=4 ")))
    for name in ("tt", "ss_hot"):
        where = stage.corner(name, LIMITS)
        fault = stage.stage(where, tail_length=4.0, sizes_path=SIZES, folder=BUILT)
        clean = stage.stage(where, sizes_path=SIZES, folder=BUILT)
        found = simulate(where, fault.node, Path(folder) / "fault" / name, [patched, NETLISTS[1]])
        print(f"{name:8} {fault.tail_current * 1e6:7.2f}/{found['tail']:7.2f} {fault.gain:6.2f}/{found['gain']:6.2f} "
              f"{fault.tau * 1e9:7.2f} ({clean.tau * 1e9:.2f})")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/stage_proof")
