# ------------------------------------------------------------------
# gds_band.py : the engine's figures with gds moved by its band
# ------------------------------------------------------------------
# Run from the project root after 'make tables pelgrom':
#   python3 benches/study/gds_band.py [band_pmos band_nmos]
# Every gds that the equations read from the LVT tables is scaled by
# 1 - band and 1 + band in turn, and the main figures are printed beside
# the unscaled ones. The bands default to the worst gds errors of the
# table proof (run G6).

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "study"))

from predictions import figures  # noqa: E402

from kantri import stage, tables  # noqa: E402

BANDS = {"sky130_fd_pr__pfet_01v8_lvt": 0.08, "sky130_fd_pr__nfet_01v8_lvt": 0.12}
ORIGINAL = tables.Table.evaluate


def scaled(scales):
    def evaluate(self, key, values, axes, *point):
        found = ORIGINAL(self, key, values, axes, *point)
        return found * scales.get(self.device, 1.0) if key == "gds" else found
    return evaluate


def main(bands):
    corners = stage.corners(ROOT / "signoff/echo_comparator.limits.toml")
    cases = {"as tabulated": {}, "gds low": {name: 1 - band for name, band in bands.items()},
             "gds high": {name: 1 + band for name, band in bands.items()}}
    found = {}
    for case, scales in cases.items():
        tables.Table.evaluate = scaled(scales)
        with ThreadPoolExecutor(len(corners)) as pool:
            found[case] = dict(pool.map(lambda where: figures(where, tables.FOLDER), corners))
    tables.Table.evaluate = ORIGINAL
    print("bands: " + ", ".join(f"{name} {100 * band:g} %" for name, band in bands.items()))
    names = [where.name for where in corners]
    print(f"{'figure':<24} {'case':<14}" + "".join(f"{name:>10}" for name in names))
    for key in found["as tabulated"][names[0]]:
        for case in cases:
            print(f"{key:<24} {case:<14}" + "".join(f"{found[case][name][key]:>10.4g}" for name in names))


if __name__ == "__main__":
    given = [float(value) for value in sys.argv[1:3]]
    main(dict(zip(BANDS, given)) if given else BANDS)
