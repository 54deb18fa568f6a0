# ------------------------------------------------------------------
# predictions.py : the engine's main figures at every corner
# ------------------------------------------------------------------
# Run from the project root after 'make tables pelgrom netlist':
#   python3 benches/study/predictions.py [tables folder]
# It prints the same figures on any version of the engine, so that two
# table sets or two commits can be compared line by line.

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kantri import delay, loop, noise, offset, stage, tables  # noqa: E402


def figures(where, folder):
    found = {}
    first = stage.stage(where, folder=folder)
    found["stage1 gain"] = first.gain
    found["stage1 tail margin mV"] = 1e3 * first.tail_margin
    timing = delay.path(where, folder=folder)
    found["delay rise ns"] = 1e9 * timing.rise
    found["delay fall ns"] = 1e9 * timing.fall
    result = offset.offset(where, folder=folder)
    found["offset systematic mV"] = 1e3 * result.systematic
    found["offset sigma mV"] = 1e3 * result.sigma
    found["offset design mV"] = 1e3 * result.design
    found["converter gain"] = result.converter_gain
    found["noise uV"] = 1e6 * noise.path(where, folder=folder).total
    found["loop margin deg"] = loop.loop(where, folder=folder).phase_margin
    return where.name, found


def main(folder):
    corners = stage.corners(ROOT / "signoff/echo_comparator.limits.toml")
    with ThreadPoolExecutor(len(corners)) as pool:
        found = dict(pool.map(lambda where: figures(where, folder), corners))
    names = list(found)
    print(f"{'figure':<24}" + "".join(f"{name:>10}" for name in names))
    for key in found[names[0]]:
        print(f"{key:<24}" + "".join(f"{found[name][key]:>10.4g}" for name in names))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else tables.FOLDER)
