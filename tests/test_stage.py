# ------------------------------------------------------------------
# test_stage.py : stage equations against the schematic in ngspice
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from kantri import sizes, spice, stage, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("ec_preamp", "ec_bias")]
SIZES = ROOT / "design" / "echo_comparator" / "sizes.toml"
LIMITS = ROOT / "signoff" / "echo_comparator.limits.toml"
NAMES = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SHIFT = 0.05

# Stage 2 pair of W8 on each output, its source held where a stage 2 tail puts it
NEXT = {"w": 1.25, "l": 0.5, "units": 2, "source": 0.9}


def predict(name):
    where = stage.corner(name, LIMITS)
    table = tables.load("pfet_01v8_lvt", where.process, where.temp, BUILT)
    bare = stage.stage(where, sizes_path=SIZES, folder=BUILT)
    gate = NEXT["units"] * table.lookup("cgg", NEXT["w"], NEXT["l"], NEXT["source"] - bare.node,
                                        NEXT["source"] - bare.node, where.vdd - NEXT["source"])
    loaded = stage.stage(where, load_capacitance=gate, sizes_path=SIZES, folder=BUILT)
    raised = stage.stage(where, gate_shift=SHIFT, sizes_path=SIZES, folder=BUILT)
    return where, loaded, raised


def simulate(where, node, folder, netlists=NETLISTS):
    """One deck: the bias and three stage copies (in az, in receive with AC drive, and with the
    common mode raised), from the schematic netlists."""
    for path in netlists:
        if not path.is_file():
            pytest.fail(f"{path} is missing; 'make netlist' builds it before the tests")
    body = f"""
vsup vdd 0 {where.vdd}
iref vdd ibias 1u
xbias vdd 0 ibias vbp ec_bias
vaz az 0 {where.vdd}
vcm cm 0 0.6
vpre vdda vdd 0
xaz vdda 0 cm cm az vbp ga gb outa outb ec_preamp
xrx vdd 0 cm cm 0 vbp gp gn outp outn ec_preamp
vgp gp 0 dc {node} ac 0.5
vgn gn 0 dc {node} ac -0.5
xcm vdd 0 cm cm 0 vbp gcp gcn outcp outcn ec_preamp
vgcp gcp 0 {node + SHIFT}
vgcn gcn 0 {node + SHIFT}
xnp 0 outp s2 vdd sky130_fd_pr__pfet_01v8_lvt w={NEXT['w']} l={NEXT['l']} m=1
xnp2 0 outp s2 vdd sky130_fd_pr__pfet_01v8_lvt w={NEXT['w']} l={NEXT['l']} m=1
xnn 0 outn s2 vdd sky130_fd_pr__pfet_01v8_lvt w={NEXT['w']} l={NEXT['l']} m=1
xnn2 0 outn s2 vdd sky130_fd_pr__pfet_01v8_lvt w={NEXT['w']} l={NEXT['l']} m=1
vs2 s2 0 {NEXT['source']}
itest 0 ga 10n
.control
op
let tail = -i(vpre) * 1e6
let node = v(outa)
let source = v(xaz.src)
let ron = (v(ga) - v(outb)) / 10n
let source_cm = v(xcm.src)
print tail node source ron source_cm
ac dec 40 1e3 1e10
let diff = abs(v(outp) - v(outn))
meas ac gain find diff at=1e3
let corner_level = gain / sqrt(2)
meas ac bandwidth when diff=$&corner_level fall=1
.endc
"""
    return spice.run(body, folder, process=where.process, temp=where.temp, vdd=where.vdd,
                     passive=where.passive, includes=netlists)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = {}
    for name in NAMES:
        where, loaded, raised = predict(name)
        # The receive copies hold their gates at the node the equation predicts, so both sides
        # work at one bias; the test compares what each makes of it
        found[name] = (loaded, raised, simulate(where, loaded.node, tmp_path_factory.mktemp(name)))
    return found


# ==================================================================
# Proofs
# ==================================================================

@pytest.mark.parametrize("name", NAMES)
def test_replica_sets_tail_and_node(name, runs):
    # A strip count or a corner swapped would move the tail by 14 % to 45 %
    loaded, _, found = runs[name]
    assert loaded.tail_current * 1e6 == pytest.approx(found["tail"], rel=0.05)
    assert abs(loaded.node - found["node"]) < 0.010


@pytest.mark.parametrize("name", NAMES)
def test_headroom_within_20_mv(name, runs):
    loaded, raised, found = runs[name]
    limit = stage.headroom(stage.corner(name, LIMITS).temp)
    vdd = stage.corner(name, LIMITS).vdd
    assert abs(loaded.tail_margin - (vdd - found["source"] - limit)) < 0.020
    assert abs(raised.tail_margin - (vdd - found["source_cm"] - limit)) < 0.020
    assert abs(loaded.pair_margin - (found["source"] - found["node"] - limit)) < 0.020


@pytest.mark.parametrize("name", NAMES)
def test_gain_and_bandwidth(name, runs):
    # Missing 1/R or the node capacitance would be a factor of 2 or more
    loaded, _, found = runs[name]
    assert loaded.gain == pytest.approx(found["gain"], rel=0.20)
    assert loaded.bandwidth == pytest.approx(found["bandwidth"], rel=0.20)


@pytest.mark.parametrize("name", NAMES)
def test_switch_resistance(name, runs):
    loaded, _, found = runs[name]
    predicted = stage.switch_resistance(stage.corner(name, LIMITS), loaded.node, SIZES, BUILT)
    assert predicted == pytest.approx(found["ron"], rel=0.20)


def test_corners_move_as_predicted(runs):
    # Each figure moves from ss_cold to ff_hot the way the runs move
    cold, hot = runs["ss_cold"], runs["ff_hot"]
    pairs = [("tail_current", "tail"), ("gain", "gain"), ("bandwidth", "bandwidth"), ("tail_margin", "source")]
    for key, figure in pairs:
        predicted = getattr(hot[0], key) - getattr(cold[0], key)
        measured = hot[2][figure] - cold[2][figure]
        if key == "tail_margin":
            measured = -measured
        assert predicted * measured > 0, key
    switch = [stage.switch_resistance(stage.corner(name, LIMITS), runs[name][0].node, SIZES, BUILT)
              for name in ("ss_cold", "ff_hot")]
    assert (switch[0] - switch[1]) * (cold[2]["ron"] - hot[2]["ron"]) > 0


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_tail_length_fault(name, tmp_path):
    # The fault of the stage 1 tail length doubled: half the current, a lower A1, the same R C
    where = stage.corner(name, LIMITS)
    fault = stage.stage(where, tail_length=4.0, sizes_path=SIZES, folder=BUILT)
    clean = stage.stage(where, sizes_path=SIZES, folder=BUILT)
    text = NETLISTS[0].read_text()
    tail = next(line for line in text.splitlines() if line.startswith("XMT "))
    assert " L=2 " in tail
    patched = tmp_path / "ec_preamp.spice"
    patched.write_text(text.replace(tail, tail.replace(" L=2 ", " L=4 ")))
    found = simulate(where, fault.node, tmp_path / "run", [patched, NETLISTS[1]])
    assert fault.tail_current * 1e6 == pytest.approx(found["tail"], rel=0.05)
    assert fault.gain == pytest.approx(found["gain"], rel=0.20)
    assert fault.tail_current < 0.55 * clean.tail_current and fault.gain < 0.7 * clean.gain
    assert fault.tau == pytest.approx(clean.tau, rel=0.15)


def test_worst_tail_margin_is_ss_cold(runs):
    name, value = stage.worst({name: runs[name][0] for name in NAMES}, "tail_margin")
    assert name == "ss_cold" and value > 0


# ==================================================================
# Limits and inputs
# ==================================================================

def test_worst_picks_either_order():
    figures = {"ss_cold": 0.05, "ff_hot": 0.08}
    assert stage.worst(figures, "x") == ("ss_cold", 0.05)
    assert stage.worst(dict(reversed(list(figures.items()))), "x") == ("ss_cold", 0.05)
    assert stage.worst(figures, "x", least=False) == ("ff_hot", 0.08)
    assert stage.worst(dict(reversed(list(figures.items()))), "x", least=False) == ("ff_hot", 0.08)


def test_worst_refuses_bad_figures():
    with pytest.raises(stage.EquationError, match="not a number"):
        stage.worst({"tt": float("nan"), "ss_cold": 0.1}, "x")
    with pytest.raises(stage.EquationError, match="no corners"):
        stage.worst({}, "x")


def test_current_past_what_the_pair_can_carry():
    where = stage.corner("ss_cold", LIMITS)
    with pytest.raises(stage.EquationError, match="no source voltage"):
        stage.stage(where, tail_current=2e-3, sizes_path=SIZES, folder=BUILT)
    with pytest.raises(stage.EquationError, match="no source voltage"):
        stage.stage(where, tail_current=7e-6, sizes_path=SIZES, folder=BUILT)
    assert stage.stage(where, tail_current=6e-6, sizes_path=SIZES, folder=BUILT).tail_margin < 0


def test_tail_current_not_positive():
    with pytest.raises(stage.EquationError, match="not positive"):
        stage.stage(stage.corner("tt", LIMITS), tail_current=0.0, sizes_path=SIZES, folder=BUILT)


def test_headroom_limit():
    assert stage.headroom(27.0) == pytest.approx(4 * 0.025865 + 0.05, abs=1e-4)
    assert stage.headroom(-40.0) < stage.headroom(125.0)


def test_unknown_corner_and_garbled_inputs(tmp_path):
    with pytest.raises(stage.EquationError, match="unknown corner 'nokit'"):
        stage.corner("nokit", LIMITS)
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\n")
    with pytest.raises(stage.EquationError, match="can't read the corners"):
        stage.corners(garbled)
    broken = tmp_path / "sizes.toml"
    broken.write_text("[ec_bias.replica_load]\nmodel = 1\n")
    with pytest.raises(sizes.SizesError):
        stage.replica(stage.corner("tt", LIMITS), broken, BUILT)


def test_missing_tables(tmp_path):
    with pytest.raises(tables.TableError, match="no table at"):
        stage.stage(stage.corner("tt", LIMITS), sizes_path=SIZES, folder=tmp_path)


def test_replica_needs_the_divider_strip(tmp_path):
    text = SIZES.read_text()
    start = text.index("[ec_bias.divider]")
    changed = text[:start] + text[start:].replace("l       = 25.2", "l       = 25.0", 1)
    path = tmp_path / "sizes.toml"
    path.write_text(changed)
    with pytest.raises(stage.EquationError, match="not of the same strip"):
        stage.replica(stage.corner("tt", LIMITS), path, BUILT)


def test_gain_is_gm_over_load_and_output_conductance():
    point = stage.stage(stage.corner("tt", LIMITS), sizes_path=SIZES, folder=BUILT)
    assert point.gain == pytest.approx(point.gm / (point.gds + 1 / point.load))
    assert point.bandwidth == pytest.approx((point.gds + 1 / point.load) / (2 * math.pi * point.capacitance))
