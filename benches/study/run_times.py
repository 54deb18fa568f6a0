# ------------------------------------------------------------------
# run_times.py : unit run times behind the CI budget
# ------------------------------------------------------------------
# Run from the project root after 'make tables pelgrom netlist', on one
# core with nothing else running (taskset -c N):
#   python3 benches/study/run_times.py [folder]
# It times one W8 path delay run and a W8 trip Monte Carlo on the
# schematic, and the stage, delay and offset equations at one corner.

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "study"))

import path_delay  # noqa: E402

from kantri import delay, montecarlo, offset, stage  # noqa: E402

SAMPLES = 10
CORNER = "ss_hot"
MONTE_CARLO_CORNER = "ff_hot"


def timed(work):
    started = time.monotonic()
    work()
    return time.monotonic() - started


def main(folder):
    folder = Path(folder)
    corners = {where.name: where for where in stage.corners(ROOT / "signoff/echo_comparator.limits.toml")}
    where = corners[CORNER]
    bias = ROOT / "build/netlist/ec_bias.spice"

    # Two runs of 10 us each at a 0.2 ns step: the trip search and the steps
    seconds = timed(lambda: path_delay.one(where, bias, folder / "delay"))
    step_us = path_delay.STOP * 1e6
    print(f"path delay run, schematic, 0.2 ns step: {seconds / 2:.1f} s a run, "
          f"{seconds / 2 / step_us:.2f} s a simulated us")

    # One process loops the samples, each 2.85 us at a 2 ns step
    seconds = timed(lambda: montecarlo.run(corners[MONTE_CARLO_CORNER], SAMPLES, folder / "monte_carlo"))
    span_us = (montecarlo.RELEASE + 3 * montecarlo.T1 + montecarlo.SETTLE + 2.5 * montecarlo.RAMP) * 1e6
    print(f"trip Monte Carlo, schematic, 2 ns step: {seconds / SAMPLES:.2f} s a sample, "
          f"{seconds / SAMPLES / span_us:.2f} s a simulated us")

    for name, equation in (("stage", stage.stage), ("delay", delay.path), ("offset", offset.offset)):
        equation(where)
        print(f"{name} equation at {CORNER}: {timed(lambda: equation(where)):.1f} s")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/run_times")
