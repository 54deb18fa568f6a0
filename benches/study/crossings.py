#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py : stage 1 and bias benches at the corner crossings
# ------------------------------------------------------------------

import argparse
import importlib.util
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kantri import spice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("bias_loop", ROOT / "benches/bias_loop.py")
bias_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_loop)

# name, process, temperature, supply, res and cap corner
CROSSINGS = [
    ("ss_cold_low",       "ss", -40.0, 1.14, "high"),
    ("ss_cold_low_rlow",  "ss", -40.0, 1.14, "low"),
    ("ff_hot_low",        "ff", 125.0, 1.14, "low"),
    ("ff_hot_low_rhigh",  "ff", 125.0, 1.14, "high"),
    ("ss_hot_rlow",       "ss", 125.0, 1.20, "low"),
    ("ff_cold_rhigh",     "ff", -40.0, 1.20, "high"),
    ("ss_cold_high",      "ss", -40.0, 1.26, "high"),
    ("ff_hot_high",       "ff", 125.0, 1.26, "low"),
]

FIGURES = ["settle_us", "node_v", "tail_margin_v", "tail_margin_cm_v", "tail_margin_dac_v", "pair_margin_v",
           "gain", "az_tau_ns", "tail_ua", "bias_ua", "hold_pa", "overload_na", "pm_deg"]


def one(crossing, preamp, bias, folder):
    name, process, temp, vdd, passive = crossing
    found = spice.run(spice.deck_body(ROOT / "benches/stage1.sp"), folder / name, process, temp, vdd=vdd, passive=passive,
                      includes=[preamp, bias])
    header = folder / f"{name}.header.spice"
    header.write_text(spice.models(process, passive) + f".temp {temp}\n.param vdd={vdd}\n")
    found.update(bias_loop.measure(bias, header, folder / f"{name}.loop"))
    return name, found


def main():
    parser = argparse.ArgumentParser(prog="crossings")
    parser.add_argument("--preamp", default=str(ROOT / "build/netlist/ec_preamp.spice"))
    parser.add_argument("--bias", default=str(ROOT / "build/netlist/ec_bias.spice"))
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as scratch:
        with ThreadPoolExecutor(4) as pool:
            found = dict(pool.map(lambda crossing: one(crossing, arguments.preamp, arguments.bias, Path(scratch)),
                                  CROSSINGS))
    print(f"{'figure':<18}" + "".join(f"{name:>18}" for name, *_ in CROSSINGS))
    for figure in FIGURES:
        print(f"{figure:<18}" + "".join(f"{found[name][figure]:>18.4g}" for name, *_ in CROSSINGS))


if __name__ == "__main__":
    main()
