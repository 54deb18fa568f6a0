# ------------------------------------------------------------------
# test_offset.py : offset equation and trip Monte Carlo of the path
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from kantri import montecarlo, offset, path, pelgrom, spice, stage

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "echo_comparator" / "sizes.toml"
LIMITS = ROOT / "signoff" / "echo_comparator.limits.toml"
PREAMP = ROOT / "build" / "netlist" / "ec_preamp.spice"
BIAS = ROOT / "build" / "netlist" / "ec_bias.spice"
BAND = 0.35


@pytest.fixture(scope="module")
def predicted():
    return {name: offset.offset(stage.corner(name, LIMITS), SIZES) for name in ("ss_cold", "ff_hot")}


@pytest.fixture(scope="module")
def coefficients():
    return pelgrom.load()


# ==================================================================
# Proof against ngspice
# ==================================================================

@pytest.mark.parametrize("name", ["ss_cold", "ff_hot"])
def test_systematic_against_nominal_trip(name, predicted, tmp_path):
    # The trip point of the path without mismatch is the systematic term:
    # a factor of 2 in the converter's gain or the gain ahead leaves the band
    where = stage.corner(name, LIMITS)
    trip = montecarlo.nominal(where, tmp_path, sizes_path=SIZES, preamp=PREAMP, bias=BIAS)
    assert predicted[name].systematic == pytest.approx(trip, rel=BAND)


def test_settling_against_disturbed_start(tmp_path):
    # The stored input 0.3 V off at the start of a 0.4 us auto-zero leaves
    # 0.31 mV at tt (run O1). The residue falls as exp(-T / tau1), so a tau1
    # 30 % off or a lost factor (1 + A1) / A1 leaves the factor-2 band.
    where = stage.corner("tt", LIMITS)
    options = {"sizes_path": SIZES, "preamp": PREAMP, "bias": BIAS, "span": 8e-3, "az_time": 0.4e-6}
    clean = montecarlo.nominal(where, tmp_path / "clean", **options)
    disturbed = montecarlo.nominal(where, tmp_path / "disturbed", disturb=0.3, **options)
    predicted = offset.offset(where, SIZES, t1=montecarlo.T1, az_time=0.4e-6, disturbance=0.3).settling
    assert 0.5 < predicted / (disturbed - clean) < 2.0
    # The specification's 1 us auto-zero leaves under a microvolt of it
    assert offset.offset(where, SIZES, t1=montecarlo.T1, disturbance=0.3).settling < 1e-6


def test_prediction_moves_with_the_corner(predicted):
    # Run O1: the nominal trip is 0.18 mV at ss_cold and 0.54 mV at ff_hot,
    # and the Monte Carlo sigma 0.027 mV and 0.169 mV
    cold, hot = predicted["ss_cold"], predicted["ff_hot"]
    assert hot.systematic > 2 * cold.systematic > 0
    assert hot.sigma > 3 * cold.sigma
    assert hot.gain < cold.gain


# ==================================================================
# Budget
# ==================================================================

def test_stored_stages_leave_nothing(predicted):
    # Finding T4: stages 1 and 2 are stored by the next stage's auto-zero
    for entry in predicted.values():
        assert entry.terms["stage1"] == entry.terms["stage2"] == 0.0
        assert entry.terms["stage3"] > 0 and entry.terms["converter_pmos"] > 0
        assert entry.terms["converter_nmos"] > 0 and entry.terms["bias"] > 0
        assert set(entry.terms) == set(path.MISMATCH)


def test_injection_of_each_stage(predicted):
    # The same switch on Cin, Cc, Cc3: the step grows as the capacitor
    # shrinks, and electrons leave every gate lower (run K1: -1.11 mV for
    # this switch on 0.3 pF at tt)
    for entry in predicted.values():
        steps = entry.injection
        assert set(steps) == {"stage1", "stage2", "stage3", "converter"}
        assert all(value < 0 for value in steps.values())
        assert abs(steps["stage1"]) < abs(steps["stage2"]) < abs(steps["stage3"])
        assert steps["stage2"] == pytest.approx(steps["stage1"] * 9.3, rel=0.15)


def test_design_figure(predicted):
    entry = predicted["ff_hot"]
    total = math.sqrt(entry.sigma ** 2 + entry.sampled_sigma ** 2)
    assert entry.design == pytest.approx(abs(entry.systematic) + 3 * total + entry.settling)
    # W8 at ff_hot: 1.10 mV in the probe, against the 1.4 mV target
    assert 0.7e-3 < entry.design < 1.4e-3


def test_faults_raise_the_offset(predicted):
    where = stage.corner("ff_hot", LIMITS)
    cut = offset.offset(where, SIZES, capacitor_scale=0.1)
    doubled = offset.offset(where, SIZES, tail_length=4.0)
    base = predicted["ff_hot"]
    # A tenth of every capacitor cuts the dividers and raises the kT/C that
    # the converter keeps; the earlier stages' kT/C is now absorbed within t1
    assert cut.gain < base.gain and cut.systematic > base.systematic
    assert cut.sampled["converter"] > 3 * base.sampled["converter"]
    assert all(short < 0.2 * long for short, long in zip(cut.taus, base.taus))
    assert cut.design > base.design
    # Half the stage 1 current lowers A1, so every later term grows
    assert doubled.gain < 0.8 * base.gain and doubled.design > base.design


def test_worst_corner_in_either_order(monkeypatch):
    class Fake:
        def __init__(self, design):
            self.design = design

    figures = {"tt": 1e-3, "ff_hot": 2e-3}
    monkeypatch.setattr(offset, "offset", lambda where, **_: Fake(figures[where.name]))
    one, two = stage.corner("tt", LIMITS), stage.corner("ff_hot", LIMITS)
    assert offset.worst([one, two])[0] == offset.worst([two, one])[0] == "ff_hot"
    figures.update({"tt": 3e-3})
    assert offset.worst([one, two])[0] == offset.worst([two, one])[0] == "tt"


# ==================================================================
# Mismatch coefficients
# ==================================================================

def test_coefficient_by_density(coefficients):
    model = "sky130_fd_pr__pfet_01v8_lvt"
    levels = pelgrom.DENSITY[model]
    entry = coefficients["devices"][model]
    for level, density in levels.items():
        assert offset.coefficient(coefficients, model, density) == pytest.approx(
            entry[f"vgs_{level}"]["coefficient"] * 1e-9)
    between = offset.coefficient(coefficients, model, math.sqrt(levels["pair"] * levels["strong"]))
    low, high = sorted((entry["vgs_pair"]["coefficient"], entry["vgs_strong"]["coefficient"]))
    assert low * 1e-9 < between < high * 1e-9
    # Past the fitted densities the end value holds
    assert offset.coefficient(coefficients, model, levels["strong"] * 10) == pytest.approx(
        entry["vgs_strong"]["coefficient"] * 1e-9)


def test_device_sigma_falls_with_area(coefficients):
    group = {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 2.0, "l": 0.5, "units": 1}
    wide = dict(group, units=4)
    one = offset.device_sigma(coefficients, group, 1e-6)
    assert offset.device_sigma(coefficients, wide, 4e-6) == pytest.approx(one / 2)
    # 7.36 mV um over sqrt(2 x 1 um2), within the density slope
    assert 5.0e-3 < one < 5.6e-3


def test_converter_range(predicted):
    where = stage.corner("ff_hot", LIMITS)
    found = offset.delay.path_points(where, SIZES)
    converter = offset.Converter(where, offset.sizes.load(SIZES, "ec_path"), found, offset.tables.FOLDER,
                                 stage.tail_gate(where, SIZES))
    top = converter.source - offset.tables.VDS[0]
    assert converter.gains(top - 1e-3)["gp"] > 0
    with pytest.raises(offset.OffsetError, match="outside its range"):
        converter.gains(top + 1e-3)
    # The two gate slopes differ: the diode-side device is at a lower VSD
    rest = converter.gains(predicted["ff_hot"].converter_rest)
    assert rest["gp"] < -rest["gn"] < 1.15 * rest["gp"]


def test_strip_sigma_by_hand():
    body, head = offset.resistor_coefficients()
    assert body == pytest.approx(2.06e-2) and head == pytest.approx(6.3e-2)
    load = {"w": 0.35, "l": 25.2}
    # 26 kohm strip: the body gives 0.69 % and the 684 ohm head 8.9 %
    heads = 345.8312 / 0.5058
    hand = math.hypot((26e3 - heads) * 0.0206 / math.sqrt(0.35 * 25.447), heads * 0.063 / math.sqrt(0.5058)) / 26e3
    assert offset.strip_sigma(load, 26e3) == pytest.approx(hand)
    assert 0.006 < hand < 0.008


def test_inputs_refused(coefficients, tmp_path):
    where = stage.corner("ff_hot", LIMITS)
    with pytest.raises(offset.OffsetError, match="not positive"):
        offset.coefficient(coefficients, "sky130_fd_pr__nfet_01v8_lvt", 0.0)
    with pytest.raises(offset.OffsetError, match="nokit"):
        offset.coefficient(coefficients, "nokit_nfet", 1e-7)
    with pytest.raises(offset.OffsetError, match="positive"):
        offset.offset(where, SIZES, coefficients=coefficients, t1=0.0)
    with pytest.raises(offset.OffsetError, match="not negative"):
        offset.offset(where, SIZES, coefficients=coefficients, disturbance=-0.1)
    with pytest.raises(offset.OffsetError, match="scale"):
        offset.offset(where, SIZES, coefficients=coefficients, capacitor_scale=0.0)
    with pytest.raises(offset.OffsetError, match="shorter than its head"):
        offset.strip_sigma({"w": 0.35, "l": 25.2}, 500.0)
    card = tmp_path / "models_global.spice"
    card.write_text("* no mismatch parameters here\n")
    with pytest.raises(offset.OffsetError, match="has no sw_mm"):
        offset.resistor_coefficients(card)
    with pytest.raises(offset.OffsetError, match="can't read"):
        offset.resistor_coefficients(tmp_path / "missing.spice")


def test_missing_coefficients(tmp_path, monkeypatch):
    monkeypatch.setattr(pelgrom, "FOLDER", tmp_path)
    monkeypatch.setattr(pelgrom.load, "__defaults__", (tmp_path,))
    with pytest.raises(offset.OffsetError, match="no coefficients"):
        offset.offset(stage.corner("ff_hot", LIMITS), SIZES)


# ==================================================================
# Monte Carlo machinery
# ==================================================================

def test_each_sample_draws_under_its_own_seed(tmp_path):
    # Sample 1 run alone gives the trip it gives after sample 0, and the two
    # samples differ: each draws under its own seed, not a shared stream
    where = stage.corner("ff_hot", LIMITS)
    paths = {"sizes_path": SIZES, "preamp": PREAMP, "bias": BIAS}
    pair, _ = montecarlo.run_chunk(where, 0, 2, tmp_path / "pair", **paths)
    alone, _ = montecarlo.run_chunk(where, 1, 1, tmp_path / "alone", **paths)
    assert pair[1] == pytest.approx(alone[0], abs=1e-7)
    assert abs(pair[0] - pair[1]) > 1e-6


def test_parse_refuses_garbled_logs():
    log = "sample 0 trip 1e-4 lag 2e-5\nsample 1 trip 3e-4 lag 2e-5\n"
    assert montecarlo.parse(log, 0, 2) == ([1e-4, 3e-4], [2e-5, 2e-5])
    with pytest.raises(montecarlo.MonteCarloError, match="sample 1 has no trip"):
        montecarlo.parse(log.splitlines()[0], 0, 2)
    with pytest.raises(montecarlo.MonteCarloError, match="not asked for"):
        montecarlo.parse(log, 0, 1)
    with pytest.raises(montecarlo.MonteCarloError, match="unparsed"):
        montecarlo.parse("sample 0 trip 1e-4x lag 2e-5\n", 0, 1)
    with pytest.raises(montecarlo.MonteCarloError, match="not finite"):
        montecarlo.parse("sample 0 trip nan lag 2e-5\n", 0, 1)


def test_trip_at_the_ramp_edge_refused():
    montecarlo.inside([0.89e-3, -0.89e-3], 1e-3, "tt")
    for trip in (0.91e-3, -0.91e-3):
        with pytest.raises(montecarlo.MonteCarloError, match="edge of the"):
            montecarlo.inside([0.1e-3, trip], 1e-3, "tt")


def test_ramp_that_misses_the_trip_fails(tmp_path):
    # ff_hot trips at 0.53 mV: a +-0.3 mV ramp never crosses it, and the
    # failed measurement fails the run instead of giving a trip
    where = stage.corner("ff_hot", LIMITS)
    with pytest.raises((montecarlo.MonteCarloError, spice.SpiceError)):
        montecarlo.nominal(where, tmp_path, span=0.3e-3, sizes_path=SIZES, preamp=PREAMP, bias=BIAS)


def test_deck_refusals():
    where = stage.corner("tt", LIMITS)
    paths = {"sizes_path": SIZES, "preamp": PREAMP, "bias": BIAS}
    with pytest.raises(montecarlo.MonteCarloError, match="samples"):
        montecarlo.deck(where, 0, **paths)
    with pytest.raises(montecarlo.MonteCarloError, match="span"):
        montecarlo.deck(where, 1, span=0.0, **paths)
    # ngspice prints six digits, so a seed past a million would repeat
    assert "let draw = 999999" in montecarlo.deck(where, 1, seed=999999, **paths)
    with pytest.raises(montecarlo.MonteCarloError, match="seeds"):
        montecarlo.deck(where, 2, seed=999999, **paths)
    with pytest.raises(montecarlo.MonteCarloError, match="missing"):
        montecarlo.deck(where, 1, sizes_path=SIZES, preamp=PREAMP, bias=ROOT / "nothing.spice")
    with pytest.raises(montecarlo.MonteCarloError, match="two samples"):
        montecarlo.run(where, 1, "unused")
    with pytest.raises(montecarlo.MonteCarloError, match="shorter than"):
        montecarlo.deck(where, 1, az_time=2e-9, **paths)


def test_quench_switches_off_one_group():
    text = path.netlist(SIZES, PREAMP, quench=("stage3",)).replace("\n+", "")
    quenched = [line for line in text.splitlines() if f"mult={path.QUENCH}" in line]
    assert quenched and all(re.match(r"^X(T3|P3A|P3B|R3A_\d+|R3B_\d+|S3A|S3B|CC3_A|CC3_B) ", line)
                            for line in quenched)
    # A quenched stage 1 is written out, every device and capacitor with it
    whole = path.netlist(SIZES, PREAMP, quench=("stage1",)).replace("\n+", "")
    cell = whole.split(".ends", 1)[0]
    assert ".subckt ec_preamp" in cell and '.include' not in cell
    devices = [line for line in cell.splitlines() if line.startswith("X")]
    assert devices and all(f"mult={path.QUENCH}" in line for line in devices)
    with pytest.raises(path.PathError, match="unknown mismatch group"):
        path.netlist(SIZES, PREAMP, quench=("stage9",))
