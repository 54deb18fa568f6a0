#!/usr/bin/env python3
# ------------------------------------------------------------------
# path_delay.py : W8 path delay and current at the corners
# ------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kantri import path, spice, stage  # noqa: E402
from kantri.montecarlo import CLOAD, IBIAS, VCM  # noqa: E402

# ==================================================================
# Timing, in seconds
# ==================================================================
# Supply and ibias ramp together over RAMP, and the bias settles well
# inside 1 us after it. Stage 1 leaves auto-zero at RELEASE and each
# later edge follows one t1 after the one before; the park switch
# opens with stage 3.
RAMP     = 1e-6
RELEASE  = 3.5e-6
T1       = 50e-9
EDGE     = 1e-9
STEP     = 10e-12
RELEASES = {"az1": RELEASE, "az2": RELEASE + T1, "az3": RELEASE + 2 * T1, "azc": RELEASE + 3 * T1}

# Differential input about the trip point, each level held from its
# time on: -50 mV, the rising edge to +10 mV, +50 mV, the falling edge
# to -10 mV, then a slow ramp up and back that finds the trip point.
RISE_AT   = 4.5e-6
FALL_AT   = 5.5e-6
LEVELS    = [(4.0e-6, -50e-3), (RISE_AT, 10e-3), (5.0e-6, 50e-3), (FALL_AT, -10e-3)]
SWEEP_AT  = 6.0e-6
SWEEP_TOP = 8.0e-6
STOP      = 10.0e-6
SWEEP     = 10e-3

BENCH = """
* ==================================================================
* Supplies and bias
* ==================================================================
* The tail load on vbp is that of both paths: 12 units in the path and
* 12 more here.
vsup  vdd   0     pwl(0 0 {ramp} {vdd})
vpath vdd   vddp  0
vbsup vdd   vddb  0
iref  vdd   ibias pwl(0 0 {ramp} {ibias})
xbias vddb  0     ibias vbp ec_bias
xrest rest  vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=12
vrest rest  0     0.95

* ==================================================================
* Stimulus and load
* ==================================================================
{controls}
vinp  inp   0     pwl({inp})
vinn  inn   0     pwl({inn})

xpath vddp 0 inp inn az1 az2 az3 azc vbp out ec_path_w8
cload out   0     {cload}

* With ngspice's default step control the delays moved by up to 0.8 ns
* between runs 0.2 mV apart, so the step is held to 0.2 ns and reltol
* tightened; halving either again moves them by under 0.02 ns.
.option reltol=1e-4

.control
tran 0.1n {stop} 0 0.2n

* supply current of the path
meas tran idd_az   avg i(vpath) from={az_from} to={az_to}
meas tran idd_low  avg i(vpath) from={low_from} to={rise}
meas tran idd_high avg i(vpath) from={high_from} to={fall}
meas tran ibias_a  avg i(vbsup) from={high_from} to={fall}
let idd_az_ua      = idd_az*1e6
let idd_rx_low_ua  = idd_low*1e6
let idd_rx_high_ua = idd_high*1e6
let bias_ua        = ibias_a*1e6

* levels at the end of auto-zero
meas tran vbp_early   find v(vbp)       at={early}
meas tran vbp_v       find v(vbp)       at={az_to}
meas tran node2_v     find v(xpath.o2p) at={az_to}
meas tran node3_v     find v(xpath.o3p) at={az_to}
meas tran converter_v find v(xpath.co)  at={az_to}
meas tran diode_v     find v(xpath.dc)  at={az_to}
meas tran source_v    find v(xpath.sc)  at={az_to}
let vbp_drift_mv         = (vbp_v - vbp_early)*1e3
let converter_gap_mv     = (converter_v - diode_v)*1e3
let converter_tail_vsd_v = {vdd} - source_v

* the two edges
meas tran out_before_rise_v find v(out) at={rise}
meas tran out_before_fall_v find v(out) at={fall}
meas tran t_rise when v(out)={half} rise=1 from={rise}
meas tran t_fall when v(out)={half} fall=1 from={fall}
let delay_rise_ns = (t_rise - {rise})*1e9
let delay_fall_ns = (t_fall - {fall})*1e9

* trip point: the mean of the crossings on the ramp up and down
let dif = v(inp) - v(inn)
meas tran t_up      when v(out)={half} rise=1 from={sweep_at}
meas tran t_down    when v(out)={half} fall=1 from={sweep_top}
meas tran trip_up   find dif at=$&t_up
meas tran trip_down find dif at=$&t_down
let trip_mv     = (trip_up + trip_down)/2*1e3
let trip_lag_mv = (trip_up - trip_down)/2*1e3

print idd_az_ua idd_rx_low_ua idd_rx_high_ua bias_ua
print vbp_v vbp_drift_mv node2_v node3_v converter_v diode_v converter_gap_mv converter_tail_vsd_v
print out_before_rise_v out_before_fall_v delay_rise_ns delay_fall_ns
print trip_mv trip_lag_mv
.endc
"""

# key, label, format
FIGURES = [
    ("delay_rise_ns",        "rise delay ns",     ".2f"),
    ("delay_fall_ns",        "fall delay ns",     ".2f"),
    ("delay_rise_zero_ns",   "rise at 0 V ns",    ".2f"),
    ("delay_fall_zero_ns",   "fall at 0 V ns",    ".2f"),
    ("trip_zero_mv",         "trip mV",           ".3f"),
    ("trip_mv",              "trip again mV",     ".3f"),
    ("idd_az_ua",            "path az uA",        ".2f"),
    ("idd_rx_low_ua",        "path rx low uA",    ".2f"),
    ("idd_rx_high_ua",       "path rx high uA",   ".2f"),
    ("out_before_rise_v",    "out before rise V", ".3f"),
    ("out_before_fall_v",    "out before fall V", ".3f"),
    ("vbp_drift_mv",         "vbp drift mV",      ".2f"),
    ("node3_v",              "stage 3 node V",    ".3f"),
    ("converter_gap_mv",     "conv - diode mV",   ".1f"),
    ("converter_tail_vsd_v", "conv tail VSD V",   ".3f"),
]


def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def control(name, fall):
    return f"v{name:<4} {name:<5} 0     pwl(0 0 {RAMP:g} {{vdd}} {fall:g} {{vdd}} {fall + EDGE:g} 0)"


def inputs(trip):
    """The pwl text of inp and inn, the difference taken about trip."""
    difference = [(RAMP, 0.0)]
    for time, level in LEVELS:
        difference += [(time, difference[-1][1]), (time + STEP, trip + level)]
    difference += [(SWEEP_AT, trip - SWEEP), (SWEEP_TOP, trip + SWEEP), (STOP, trip - SWEEP)]
    positive = [(0.0, 0.0)] + [(time, VCM + level / 2) for time, level in difference]
    negative = [(0.0, 0.0)] + [(time, VCM - level / 2) for time, level in difference]
    return pwl(positive), pwl(negative)


def deck(vdd, trip=0.0):
    positive, negative = inputs(trip)
    az_to = RELEASE - 50e-9
    return path.netlist(ROOT / path.SIZES, ROOT / path.PREAMP) + BENCH.format(
        vdd=f"{vdd:g}", half=f"{vdd / 2:g}", ramp=f"{RAMP:g}", ibias=f"{IBIAS:g}", cload=f"{CLOAD:g}",
        stop=f"{STOP:g}", controls="\n".join(control(name, fall) for name, fall in RELEASES.items()),
        inp=positive, inn=negative, early=f"{RELEASE - 1e-6:g}", az_from=f"{az_to - 0.5e-6:g}",
        az_to=f"{az_to:g}", low_from=f"{RISE_AT - 0.2e-6:g}", high_from=f"{FALL_AT - 0.2e-6:g}",
        rise=f"{RISE_AT:g}", fall=f"{FALL_AT:g}", sweep_at=f"{SWEEP_AT:g}", sweep_top=f"{SWEEP_TOP:g}")


def one(where, bias, folder):
    """Two runs: steps about 0 V, which measures the trip point, then steps about that trip point."""
    def run(trip, name):
        return spice.run(deck(where.vdd, trip), folder / where.name / name, where.process, where.temp,
                         where.vdd, where.passive, includes=[bias])

    zero = run(0.0, "zero")
    found = run(zero["trip_mv"] * 1e-3, "trip")
    found["delay_rise_zero_ns"] = zero["delay_rise_ns"]
    found["delay_fall_zero_ns"] = zero["delay_fall_ns"]
    found["trip_zero_mv"] = zero["trip_mv"]
    return where.name, found


def main():
    parser = argparse.ArgumentParser(prog="path_delay")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/study/path_delay"))
    parser.add_argument("--bias", default=str(ROOT / "build/netlist/ec_bias.spice"))
    arguments = parser.parse_args()
    corners = stage.corners(ROOT / "signoff/echo_comparator.limits.toml")
    folder = Path(arguments.folder)
    with ThreadPoolExecutor(len(corners)) as pool:
        found = dict(pool.map(lambda where: one(where, arguments.bias, folder), corners))

    print(f"{'figure':<20}" + "".join(f"{where.name:>10}" for where in corners))
    for key, label, form in FIGURES:
        print(f"{label:<20}" + "".join(f"{found[where.name][key]:>10{form}}" for where in corners))
    print()
    for where in corners:
        for key, *_ in FIGURES:
            print(f"{where.name}.{key} = {found[where.name][key]:.6g}")


if __name__ == "__main__":
    main()
