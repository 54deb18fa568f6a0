# ------------------------------------------------------------------
# test_stage1_bench.py : stage 1 and bias figures against hand checks
# ------------------------------------------------------------------

import importlib.util
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kantri import spice

ROOT = Path(__file__).resolve().parents[1]
PREAMP = ROOT / "build/netlist/ec_preamp.spice"
BIAS = ROOT / "build/netlist/ec_bias.spice"
PAIR = "@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt"
SWITCH = "@m.xon.xs1.msky130_fd_pr__nfet_01v8"
BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19
VDD = 1.2

SPEC = importlib.util.spec_from_file_location("bias_loop", ROOT / "benches/bias_loop.py")
bias_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_loop)

# Operating points read at the end of the bench, and lone copies of the
# stage load and the replica load at 1 V.
PROBES = f"""
let gm_id  = abs({PAIR}[gm]/{PAIR}[id])
let gds_id = abs({PAIR}[gds]/{PAIR}[id])
let cgg_id = abs({PAIR}[cgg]/{PAIR}[id])
let gmbs_id = abs({PAIR}[gmbs]/{PAIR}[id])
let vsg    = abs({PAIR}[vgs])
let gds_switch = {SWITCH}[gds]
meas tran i_load find i(vrload) at=6.1u
meas tran i_rep  find i(vrrep)  at=6.1u
meas tran i_div  find i(vrdiv)  at=6.1u
meas tran v_rep  find v(xbias.rep) at=6.1u
meas tran v_repsrc find v(xbias.repsrc) at=3.8u
meas tran v_down find v(xbias.down) at=3.8u
meas tran v_up   find v(xbias.up) at=3.8u
let r_load = 1/abs(i_load)
let r_rep  = 1/abs(i_rep)
let r_div  = 1/abs(i_div)
print gm_id gds_id cgg_id gmbs_id vsg gds_switch r_load r_rep r_div v_rep v_repsrc v_down v_up
wrdata unit.txt i(vtail) v(outp) v(outn)
"""


def chain(name, strips, length):
    """A lone series chain of load strips from node name to ground, at 1 V."""
    nodes = [name] + [f"{name}{index}" for index in range(1, strips)] + ["0"]
    lines = [f"x{name}{index} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_high_po_0p35 l={length}"
             for index in range(strips)]
    return "\n".join(lines) + f"\nv{name} {name} 0 1\n"


@pytest.fixture(scope="module")
def sizes():
    table = tomllib.loads((ROOT / "design/echo_comparator/sizes.toml").read_text())
    return table["ec_preamp"], table["ec_bias"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory, sizes):
    assert PREAMP.is_file() and BIAS.is_file(), "run make netlist first"
    preamp, bias = sizes
    load = preamp["load"]
    body = spice.deck_body(ROOT / "benches/stage1.sp").replace(".endc", PROBES + ".endc")
    body = chain("rload", load["units"], load["l"]) + chain("rrep", bias["replica_load"]["units"], load["l"]) \
        + chain("rdiv", bias["divider"]["units"], bias["divider"]["l"]) + body
    folder = tmp_path_factory.mktemp("stage1")
    found = spice.run(body, folder, "tt", 27.0, includes=[PREAMP, BIAS])
    found["folder"] = folder
    return found


def cin_farad(preamp):
    cin = preamp["cin"]
    return cin["units"] * 2e-15 * (cin["w"] + 0.15) * (cin["l"] + 0.15)


# ==================================================================
# Operating point at tt, 27 C
# ==================================================================

def test_node_is_the_replica_level(bench):
    # The loop holds the replica at 7/24 vdd and the stage carries four
    # units into half the replica resistance, so its node sits there too.
    assert bench["v_rep"] == pytest.approx(7 / 24 * VDD, abs=2e-3)
    assert bench["node_v"] == pytest.approx(bench["v_rep"], abs=3e-3)
    assert bench["node_v"] == pytest.approx(bench["tail_ua"] * 1e-6 / 2 * bench["r_load"], rel=0.02)


def test_tail_is_four_replica_units(bench, sizes):
    # A missing unit or a mirror of two instead of four misses by 25 %
    # or more; the replica tail sees the stage tail's VSD, so the band
    # is 3 %.
    units = sizes[0]["tail"]["units"]
    replica = bench["v_rep"] / bench["r_rep"]
    assert bench["tail_ua"] * 1e-6 == pytest.approx(units * replica, rel=0.03)


def test_gain_is_gm_times_load(bench, sizes):
    # A = gm (R || rds) times the divider of Cin against the gate, each
    # side carrying half the tail. The Cc load does not change the gain
    # 1 us after the step. A 10 % band catches a factor of 2 in gm or R.
    side = bench["tail_ua"] * 1e-6 / 2
    cin = cin_farad(sizes[0])
    gain = bench["gm_id"] * side / (bench["gds_id"] * side + 1 / bench["r_load"])
    gain *= cin / (cin + bench["cgg_id"] * side)
    assert 2.5 < bench["gain"] < 8.0
    assert bench["gain"] == pytest.approx(gain, rel=0.10)


def test_tail_headroom_from_pair_vsg(bench):
    tail = VDD - bench["node_v"] - bench["vsg"]
    assert bench["tail_vsd_v"] == pytest.approx(tail, abs=5e-3)
    margin = tail - (4 * BOLTZMANN * 300.15 / CHARGE + 0.05)
    assert bench["tail_margin_v"] == pytest.approx(margin, abs=5e-3)
    assert bench["pair_vsd_v"] == pytest.approx(bench["vsg"], abs=5e-3)


def test_margins_follow_the_common_mode(bench, sizes):
    # The gates follow the inputs through Cin against the gate load, and
    # the common source follows the gates as a source follower whose
    # body stays on vdd, gm / (gm + gmbs + gds). The margin falls by that
    # share of 50 mV and then of 80 mV in all.
    side = bench["tail_ua"] * 1e-6 / 2
    cin = cin_farad(sizes[0])
    follow = cin / (cin + bench["cgg_id"] * side)
    follow *= bench["gm_id"] / (bench["gm_id"] + bench["gmbs_id"] + bench["gds_id"])
    assert bench["tail_margin_v"] - bench["tail_margin_cm_v"] == pytest.approx(0.05 * follow, rel=0.15)
    assert bench["tail_margin_v"] - bench["tail_margin_dac_v"] == pytest.approx(0.08 * follow, rel=0.15)


def test_bias_current_is_its_branches(bench):
    # ibias, the divider, the replica and a small push-pull rest current
    replica = bench["v_rep"] / bench["r_rep"] * 1e6
    divider = VDD / bench["r_div"] * 1e6
    assert bench["bias_ua"] == pytest.approx(1.0 + replica + divider, rel=0.05)
    assert bench["bias_ua"] > 1.0 + replica + divider


# ==================================================================
# Start-up, auto-zero and speed
# ==================================================================

def last_exit(time, value, start, final, band):
    """Time of the last sample after start that lies outside the band."""
    outside = (time >= start) & (np.abs(value - final) > band * abs(final))
    return max(time[outside].max() if outside.any() else start, start)


def test_settle_time_from_the_raw_waveform(bench):
    # The bench computes the settling with ngspice vectors; here it is
    # taken again from the written waveform.
    data = np.loadtxt(bench["folder"] / "unit.txt")
    time, current = data[:, 0], data[:, 1]
    final = np.interp(2.5e-6, time, current)
    window = time <= 2.5e-6
    settle = last_exit(time[window], current[window], 1e-6, final, 0.01) - 1e-6
    assert bench["settle_us"] == pytest.approx(settle * 1e6, abs=0.005)
    assert 0.0 < bench["settle_us"] < 1.5


def test_output_common_mode_from_the_raw_waveform(bench):
    data = np.loadtxt(bench["folder"] / "unit.txt")
    time, common = data[:, 0], (data[:, 3] + data[:, 5]) / 2
    final = np.interp(3.45e-6, time, common)
    window = time <= 3.45e-6
    settle = last_exit(time[window], common[window], 1e-6, final, 0.01) - 1e-6
    assert bench["node_settle_us"] == pytest.approx(settle * 1e6, abs=0.005)
    error = (np.interp(2e-6, time, common) - final) * 1e3
    assert bench["cm_error_mv"] == pytest.approx(error, abs=0.05)
    assert bench["node_settle_us"] > bench["settle_us"]


def test_last_exit_picks_the_latest_excursion():
    time = np.linspace(0, 1, 11)
    for value in (np.array([0, 2, 1, 1, 1.5, 1, 1, 1, 1, 1, 1.0]), np.array([0, 1.5, 1, 1, 2, 1, 1, 1, 1, 1, 1.0])):
        assert last_exit(time, value, 0.0, 1.0, 0.01) == pytest.approx(0.4)


def test_auto_zero_tau_against_hand(bench, sizes):
    # The gate sees Cin through Ron and the drain, whose own feedback
    # divides the resistance by 1 + A: tau = C (Ron + Rout) / (1 + A).
    side = bench["tail_ua"] * 1e-6 / 2
    rout = 1 / (bench["gds_id"] * side + 1 / bench["r_load"])
    gain = bench["gm_id"] * side * rout
    capacitance = cin_farad(sizes[0]) + bench["cgg_id"] * side
    tau = capacitance * (1 / bench["gds_switch"] + rout) / (1 + gain)
    assert bench["az_tau_ns"] == pytest.approx(tau * 1e9, rel=0.25)


AC_DECK = """
vsup  vdd   0     {vdd}
iref  vdd   ibias 1u
xbias vdd   0     ibias vbp ec_bias
xtail tail  vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=20
vtail tail  0     0.95
vcm   cm    0     0.6
vinp  inp   cm    dc 0 ac 0.5
vinn  inn   cm    dc 0 ac 0.5 180
xdut  vdd 0 inp inn 0 vbp gp gn outp outn ec_preamp
rgp   gp    outn  1e9
rgn   gn    outp  1e9
xccp  g2p  outp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xccn  g2n  outn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xg2p  n2   g2p  s2   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 m=2
xg2n  n2   g2n  s2   vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 m=2
xs2p  g2p  0    n2   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xs2n  g2n  0    n2   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
rg2p  g2p   n2    1e9
rg2n  g2n   n2    1e9
vn2   n2    0     0.35
vs2   s2    0     0.9
.control
op
ac dec 100 100k 10g
let h = mag(v(outp)-v(outn))
let h0 = h[0]
meas ac f3db when h=$&h0*0.70711 fall=1
let f3db_mhz = f3db/1e6
print h0 f3db_mhz
.endc
"""


def test_bandwidth_against_an_ac_run(bench, tmp_path):
    # Receive with 1 Gohm across each auto-zero switch, so that the gates
    # hold the drain level at DC, and the same Cc load. A larger shunt
    # would lose to ngspice's gmin and leave the gates near vss.
    small = spice.run(AC_DECK, tmp_path, "tt", 27.0, includes=[PREAMP, BIAS])
    assert small["h0"] == pytest.approx(bench["gain"], rel=0.10)
    assert bench["bw_mhz"] == pytest.approx(small["f3db_mhz"], rel=0.15)


# ==================================================================
# Switches
# ==================================================================

LONE = """
xlone dl 0 sl 0 sky130_fd_pr__nfet_01v8 w={w} l={l}
vdl   dl 0 {node}
vsl   sl 0 -0.21
.control
op
let lone_na = abs(i(vdl))*1e9
print lone_na
.endc
"""


def test_switch_resistance_is_its_conductance(bench):
    # 10 nA through the closed switch against 1 / gds of its own
    # operating point; a wrong test current or sense misses by far more.
    assert 10.0 < bench["ron_kohm"] < 200.0
    assert bench["ron_kohm"] == pytest.approx(1 / bench["gds_switch"] / 1e3, rel=0.05)


def test_hold_current_at_room_is_the_gmin_floor(bench):
    # At 27 C the junctions leak less than ngspice's gmin (1e-12 S)
    # passes, so the figure is gmin times the 7/24 vdd across it.
    assert bench["hold_pa"] == pytest.approx(1e-12 * 7 / 24 * VDD * 1e12, rel=0.05)


def test_overload_current_matches_a_lone_device(bench, sizes, tmp_path):
    group = sizes[0]["switch"]
    deck = LONE.format(w=group["w"], l=group["l"], node=bench["node_v"])
    lone = spice.run(deck, tmp_path, "tt", 27.0)
    assert bench["overload_na"] == pytest.approx(lone["lone_na"], rel=0.10)


# ==================================================================
# Replica loop
# ==================================================================

def header(folder, process, temp, passive):
    path = Path(folder) / "header.spice"
    path.write_text(spice.models(process, passive) + f".temp {temp}\n.param vdd={VDD}\n")
    return path


def test_loop_gain_is_the_same_from_a_second_break(tmp_path, monkeypatch):
    # Broken at the amplifier input on rep instead of the replica tail
    # gate, the loop gain of the same loop must give the same margin.
    # The input break also takes the input gate off rep, which lifts its
    # pole, so it reads a few degrees higher; the sign-off row uses the
    # lower, tail-gate break.
    assert BIAS.is_file(), "run make netlist first"
    first = bias_loop.measure(BIAS, header(tmp_path, "tt", 27.0, "nom"), tmp_path / "tail")
    monkeypatch.setattr(bias_loop, "BREAK", ("rep", "sky130_fd_pr__pfet_01v8_lvt"))
    second = bias_loop.measure(BIAS, header(tmp_path, "tt", 27.0, "nom"), tmp_path / "input")
    assert first["pm_deg"] == pytest.approx(second["pm_deg"], abs=5.0)
    assert first["pm_deg"] <= second["pm_deg"]
    assert first["ugf_mhz"] == pytest.approx(second["ugf_mhz"], rel=0.10)
    assert 45.0 < first["pm_deg"] < 100.0


def test_loop_gain_falls_with_a_heavier_load(tmp_path, monkeypatch):
    # Twice the tail gates on vbp must lower the unity-gain frequency;
    # a break on the wrong side of the load would not see them.
    light = bias_loop.measure(BIAS, header(tmp_path, "tt", 27.0, "nom"), tmp_path / "light")
    monkeypatch.setattr(bias_loop, "BENCH", bias_loop.BENCH.replace("m=24", "m=48"))
    heavy = bias_loop.measure(BIAS, header(tmp_path, "tt", 27.0, "nom"), tmp_path / "heavy")
    assert heavy["ugf_mhz"] < 0.8 * light["ugf_mhz"]


# ==================================================================
# Load resistor temperature coefficient
# ==================================================================

COEFFICIENT = """
xr a 0 0 sky130_fd_pr__res_high_po_0p35 l={l}
va a 0 1
.control
op
let r = 1/abs(i(va))
print r
.endc
"""


def strip_ratio(length, temp):
    # body 325 ohm/sq over 0.3262 um with tc1 0.514e-3 and tc2 0.122e-5
    # per K from 30 C, head 345.83 ohm/sq over 0.482 um with none
    head = 345.83 / 0.482
    body = 325 / 0.3262 * (length + 0.247)
    def scale(t):
        return 1 + 0.514e-3 * (t - 30) + 0.122e-5 * (t - 30) ** 2
    return (head + body * scale(temp)) / (head + body * scale(27))


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_ngspice_applies_the_load_coefficient(sizes, tmp_path, temp):
    # The loop makes each tail follow 1 / R, so the coefficient must be
    # simulated; a missing or negative one misses by 3 % or more.
    length = sizes[0]["load"]["l"]
    room = spice.run(COEFFICIENT.format(l=length), tmp_path / "room", "tt", 27.0)["r"]
    corner = spice.run(COEFFICIENT.format(l=length), tmp_path / "corner", "tt", temp)["r"]
    assert corner / room == pytest.approx(strip_ratio(length, temp), rel=0.003)


# ==================================================================
# Live input at release
# ==================================================================

TRACKING = """
vsup  vdd   0     {vdd}
iref  vdd   ibias 1u
xbias vdd   0     ibias vbp ec_bias
vaz   az    0     {vdd}
vcm   cm    0     0.6
vinp  inp   cm    dc 0 ac 0.5
vinn  inn   cm    dc 0 ac 0.5 180
xdut  vdd 0 inp inn az vbp gp gn outp outn ec_preamp
.control
ac lin 1 2.25meg 2.25meg
let track = v(gp)-v(gn)
let miss = mag(1-track)
print miss
.endc
"""


def test_live_release_matches_tracking_error(tmp_path):
    # While az is high the gates follow the input through a high-pass,
    # so the charge held at release is (H - 1) times the input then.
    # The worst of eight release phases lies within cos(pi / 8) of that.
    tone = spice.run(spice.deck_body(ROOT / "benches/preamp_live_release.sp"), tmp_path / "tran", includes=[PREAMP, BIAS])
    small = spice.run(TRACKING, tmp_path / "ac", includes=[PREAMP, BIAS])
    predicted = 30.0 * small["miss"]
    assert math.cos(math.pi / 8) * 0.97 < tone["worst_mv"] / predicted < 1.03, (tone["worst_mv"], predicted)


# ==================================================================
# Start-up states
# ==================================================================

START = """
vsup  vdd   0     {{vdd}}
iref  vdd   ibias 1u
xbias vdd   0     ibias vbp ec_bias
xtail tail  vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=24
vtail tail  0     0.95
.ic v(vbp)={start}
.control
tran 10n 5u uic
meas tran rep_v find v(xbias.rep) at=5u
print rep_v
.endc
"""


@pytest.mark.parametrize("corner", [("tt", 27.0, "nom"), ("ss", -40.0, "high"), ("ff", 125.0, "low")])
@pytest.mark.parametrize("start", [0.0, VDD])
def test_bias_has_one_operating_point(tmp_path, corner, start):
    # With the tails held off (vbp at vdd) or fully on (vbp at vss), the
    # loop must still end at the replica level, so no second state exists.
    process, temp, passive = corner
    found = spice.run(START.format(start=start), tmp_path, process, temp, passive=passive, includes=[BIAS])
    assert found["rep_v"] == pytest.approx(7 / 24 * VDD, abs=2e-3)


# ==================================================================
# Bias line and bias pin against lone devices
# ==================================================================

LONE_TAIL = """
vsup  vdd   0 {vdd}
xtail d g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
vg    g 0 {gate}
vd    d 0 {drain}
.control
op
let unit_a = abs(i(vd))
print unit_a
.endc
"""

LONE_INPUT = """
vsup  vdd   0 {vdd}
iin   vdd s 1u
xa    da ga s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2
xb    db gb s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2
vga   ga 0 {gate}
vgb   gb 0 {gate}
vda   da 0 {up}
vdb   db 0 {down}
.control
op
let pin_v = v(s)
print pin_v
.endc
"""


def test_bias_line_carries_the_replica_current(bench, tmp_path):
    # A lone tail unit with its gate at the printed vbp and its drain at
    # the replica's tail drain must carry the replica current; a wrong
    # node or a vbp off by 10 mV misses the 3 % band.
    deck = LONE_TAIL.format(vdd=VDD, gate=bench["vbp_v"], drain=bench["v_repsrc"])
    lone = spice.run(deck, tmp_path, "tt", 27.0)
    assert lone["unit_a"] == pytest.approx(bench["v_rep"] / bench["r_rep"], rel=0.03)


def test_bias_pin_is_the_pair_common_source(bench, tmp_path):
    # The pin is the common source of the input pair, which carries the
    # 1 uA with both gates at the replica level.
    deck = LONE_INPUT.format(vdd=VDD, gate=bench["v_rep"], up=bench["v_up"], down=bench["v_down"])
    lone = spice.run(deck, tmp_path, "tt", 27.0)
    assert bench["ibias_v"] == pytest.approx(lone["pin_v"], abs=5e-3)
    assert 0.5 < bench["ibias_v"] < VDD
