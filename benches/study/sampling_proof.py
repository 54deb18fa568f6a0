# ------------------------------------------------------------------
# sampling_proof.py : kT/C and injection beside their ngspice runs
# ------------------------------------------------------------------
# Run from the project root after 'make tables':
#   python3 benches/study/sampling_proof.py build/study/sampling_proof
# The decks are those of tests/test_sampling.py.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))

from test_sampling import BUILT, CASES, LIMITS, NODE, injected_step, sampled_noise, switch  # noqa: E402

from kantri import sampling, stage  # noqa: E402


def main(folder):
    folder = Path(folder)
    print(f"{'corner':8} {'kT/C on 0.3 pF, uV':>22}   injection, uV (prediction/ngspice): "
          + ", ".join(f"{name} on {capacitance * 1e12:g} pF" for _, name, capacitance in CASES))
    for name in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        where = stage.corner(name, LIMITS)
        noise = sampled_noise(where, switch("ec_preamp", "switch"), 0.3e-12, folder / name / "noise")
        steps = []
        for index, (cell, group_name, capacitance) in enumerate(CASES):
            group = switch(cell, group_name)
            found = injected_step(where, group, capacitance, folder / name / f"step{index}")
            steps.append(f"{sampling.injection(where, group, NODE, capacitance, BUILT) * 1e6:7.1f}/{found * 1e6:7.1f}")
        print(f"{name:8} {sampling.kt_c(where.temp, 0.3e-12) * 1e6:9.1f}/{noise * 1e6:9.1f}   " + "  ".join(steps))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/sampling_proof")
