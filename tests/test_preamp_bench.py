# ------------------------------------------------------------------
# test_preamp_bench.py : preamp bench figures against hand calculations
# ------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from kantri import spice
from kantri.netlist import devices

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/ec_preamp.spice"
STANDIN = ROOT / "benches/bias_standin.sp"
DEVICE = "@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt"
BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19

# Operating point of one pair device and the load, read at the end of
# the bench, when the stage sits in receive with its gates held.
PROBES = f"""
let gm_id  = abs({DEVICE}[gm]/{DEVICE}[id])
let gds_id = abs({DEVICE}[gds]/{DEVICE}[id])
let cgg_id = abs({DEVICE}[cgg]/{DEVICE}[id])
let vsg    = abs({DEVICE}[vgs])
meas tran i_load find i(vrchk) at=3.45u
meas tran v_replica find v(xbias.rep) at=1.95u
let r_load = 1/abs(i_load)
print gm_id
print gds_id
print cgg_id
print vsg
print r_load
print v_replica
"""
LOAD = "xrchk rchk 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={l}\nvrchk rchk 0 1\n"


def body_of(deck):
    lines = (ROOT / "benches" / deck).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


@pytest.fixture(scope="module")
def sizes():
    return tomllib.loads((ROOT / "design/echo_comparator/sizes.toml").read_text())["ec_preamp"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory, sizes):
    assert NETLIST.is_file(), "run make netlist first"
    body = body_of("preamp_op.sp").replace(".endc", PROBES + ".endc")
    body = LOAD.format(l=sizes["load"]["l"]) + body
    return spice.run(body, tmp_path_factory.mktemp("preamp"), "tt", 27.0, includes=[NETLIST, STANDIN])


def cin_farad(sizes):
    cin = sizes["cin"]
    return cin["units"] * 2e-15 * (cin["w"] + 0.15) * (cin["l"] + 0.15)


# ==================================================================
# Operating point and gain at tt, 27 C
# ==================================================================

def test_gain_is_gm_times_load(bench, sizes):
    # A = gm (R || rds), times the divider of Cin against the gate, each
    # side carrying half of the measured tail current. A 10 % band catches
    # a factor of 2 in gm, R or the step size.
    side = bench["tail_ua"] * 1e-6 / 2
    cin = cin_farad(sizes)
    gain = bench["gm_id"] * side / (bench["gds_id"] * side + 1 / bench["r_load"])
    gain *= cin / (cin + bench["cgg_id"] * side)
    assert 3.0 < bench["gain"] < 9.0
    assert abs(bench["gain"] / gain - 1) < 0.10, (bench["gain"], gain)


def test_node_is_half_tail_times_load(bench):
    node = bench["tail_ua"] * 1e-6 / 2 * bench["r_load"]
    assert abs(bench["node_v"] / node - 1) < 0.02, (bench["node_v"], node)
    assert abs(bench["node_v"] - bench["node_n_v"]) < 1e-3


def test_tail_headroom_from_pair_vsg(bench):
    tail = 1.2 - bench["gate_v"] - bench["vsg"]
    assert abs(bench["tail_vsd_v"] - tail) < 5e-3, (bench["tail_vsd_v"], tail)
    margin = tail - (4 * BOLTZMANN * 300.15 / CHARGE + 0.05)
    assert abs(bench["tail_margin_v"] - margin) < 5e-3


def test_tail_copies_the_replica(bench):
    # The stand-in servoes the replica to vdd / 3 across two loads, so it
    # carries 2 (vdd / 3) / R. The tail sees a lower VSD and gives a few
    # percent less through channel-length modulation.
    assert bench["v_replica"] == pytest.approx(0.4, rel=0.01)
    replica = 2 * bench["v_replica"] / bench["r_load"]
    assert 0.85 < bench["tail_ua"] * 1e-6 / replica < 1.0


# ==================================================================
# Live input at release, against the small-signal tracking error
# ==================================================================

AC_DECK = """
vsup  vdd   0 {vdd}
xbias vdd   vbp  bias_standin
vaz   az    0    {vdd}
vcm   cm    0    0.6
vinp  inp   cm   dc 0 ac 0.5
vinn  inn   cm   dc 0 ac 0.5 180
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
    assert NETLIST.is_file(), "run make netlist first"
    tone = spice.run(body_of("preamp_live_release.sp"), tmp_path / "tran", includes=[NETLIST, STANDIN])
    small = spice.run(AC_DECK, tmp_path / "ac", includes=[NETLIST, STANDIN])
    predicted = 30.0 * small["miss"]
    assert math.cos(math.pi / 8) * 0.97 < tone["worst_mv"] / predicted < 1.03, (tone["worst_mv"], predicted)


# ==================================================================
# Switch on and off, against the device alone
# ==================================================================

SWITCH_PROBES = """
let gds_kohm = 1/@m.xon.xs1.msky130_fd_pr__nfet_01v8[gds]/1e3
print gds_kohm
"""
LONE = """
xlone dl 0 sl 0 sky130_fd_pr__nfet_01v8 w={w} l={l}
vdl   dl 0 {node}
vsl   sl 0 -0.16
.control
op
let lone_na = abs(i(vdl))*1e9
print lone_na
.endc
"""


@pytest.fixture(scope="module")
def switch(tmp_path_factory):
    assert NETLIST.is_file(), "run make netlist first"
    body = body_of("switch_op.sp").replace(".endc", SWITCH_PROBES + ".endc")
    return spice.run(body, tmp_path_factory.mktemp("switch"), "tt", 27.0, includes=[NETLIST, STANDIN])


def test_switch_resistance_is_its_conductance(switch):
    # 10 nA through the closed switch against 1 / gds of its own operating
    # point; a wrong test current or a swapped sense misses by far more.
    assert 10.0 < switch["ron_kohm"] < 200.0
    assert switch["ron_kohm"] == pytest.approx(switch["gds_kohm"], rel=0.05)


def test_hold_current_at_room_is_the_gmin_floor(switch):
    # At 27 C the junctions leak less than ngspice's gmin (1e-12 S) passes,
    # so the hold figure reads gmin times the 0.38 V across it.
    assert switch["hold_pa"] == pytest.approx(1e-12 * 0.38 * 1e12, rel=0.05)


def test_overload_current_matches_a_lone_device(switch, sizes, tmp_path):
    group = sizes["switch"]
    lone = spice.run(LONE.format(w=group["w"], l=group["l"], node=switch["node_v"]), tmp_path, "tt", 27.0)
    assert switch["overload_na"] == pytest.approx(lone["lone_na"], rel=0.10)


# ==================================================================
# Stand-in sizes
# ==================================================================

def test_standin_copies_the_tail_and_loads(sizes):
    # The stand-in repeats the tail and load sizes in its own deck, so a
    # new entry of the sizes file must reach it too.
    found = {device.name.lower(): device for device in devices(STANDIN)}
    replica = found["xrep"]
    assert replica.model == sizes["tail"]["model"]
    assert float(replica.params["w"]) == sizes["tail"]["w"]
    assert float(replica.params["l"]) == sizes["tail"]["l"]
    assert int(replica.params["m"]) == sizes["tail"]["units"] * sizes["tail"]["devices"]
    for name in ("xrr1", "xrr2"):
        assert found[name].model == sizes["load"]["model"]
        assert float(found[name].params["l"]) == sizes["load"]["l"]


def test_standin_check_sees_a_changed_load(sizes, tmp_path):
    changed = tmp_path / "standin.sp"
    changed.write_text(STANDIN.read_text().replace("l=27.15", "l=27.5", 1))
    loads = [device for device in devices(changed) if device.name.lower() in ("xrr1", "xrr2")]
    assert any(float(device.params["l"]) != sizes["load"]["l"] for device in loads)
