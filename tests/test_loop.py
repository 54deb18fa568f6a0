# ------------------------------------------------------------------
# test_loop.py : replica loop equations against the schematic in ngspice
# ------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

from kantri import loop, sizes, spice, stage, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
BIAS = ROOT / "build" / "netlist" / "ec_bias.spice"
SIZES = ROOT / "design" / "echo_comparator" / "sizes.toml"
LIMITS = ROOT / "signoff" / "echo_comparator.limits.toml"
NAMES = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURES = ("dc_gain", "unity_gain", "phase_margin")

SPEC = importlib.util.spec_from_file_location("bias_loop", ROOT / "benches/bias_loop.py")
bias_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_loop)


def simulate(where, folder):
    """Loop gain of the schematic cell, broken at the replica tail gate by the signoff bench."""
    if not BIAS.is_file():
        pytest.fail(f"{BIAS} is missing; 'make netlist' builds it before the tests")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "models.spice"
    header.write_text(spice.models(where.process, where.passive)
                      + f".temp {where.temp:g}\n.param vdd={where.vdd:g}\n")
    found = bias_loop.measure(BIAS, header, folder)
    return {"dc_gain":      10 ** (found["dc_gain_db"] / 20),
            "unity_gain":   found["ugf_mhz"] * 1e6,
            "phase_margin": found["pm_deg"]}


def predict(name):
    return loop.loop(stage.corner(name, LIMITS), SIZES, BUILT)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return {name: (predict(name), simulate(stage.corner(name, LIMITS), tmp_path_factory.mktemp(name)))
            for name in NAMES}


# ==================================================================
# Proofs
# ==================================================================

@pytest.mark.parametrize("name", NAMES)
def test_dc_gain_and_unity_gain(name, runs):
    # One push-pull half lost halves the gain, and the decap left out doubles the unity gain
    predicted, found = runs[name]
    assert predicted.dc_gain == pytest.approx(found["dc_gain"], rel=0.20)
    assert predicted.unity_gain == pytest.approx(found["unity_gain"], rel=0.20)


@pytest.mark.parametrize("name", NAMES)
def test_phase_margin(name, runs):
    predicted, found = runs[name]
    assert abs(predicted.phase_margin - found["phase_margin"]) < 10.0


def test_corners_move_as_predicted(runs):
    (cold, cold_run), (hot, hot_run) = runs["ss_cold"], runs["ff_hot"]
    for figure in FIGURES:
        predicted = getattr(hot, figure) - getattr(cold, figure)
        measured = hot_run[figure] - cold_run[figure]
        assert predicted * measured > 0, figure


def test_least_margin_where_the_runs_put_it(runs):
    name, _ = loop.least_margin({name: runs[name][0] for name in NAMES})
    found = {name: runs[name][1]["phase_margin"] for name in NAMES}
    assert name == min(found, key=found.get)


def test_gain_is_the_product_of_its_parts():
    predicted = predict("tt")
    part = predicted.parts
    follow = ((part["g_replica"] + part["gm_diode"] + part["gds_diode"])
              / (part["gm_diode"] + part["gds_diode"] + part["gmbs_diode"]))
    replica = part["gm_tail"] / (part["g_replica"] + follow * part["gds_tail"])
    amplifier = part["gm_input"] / 2 / part["g_side"]
    output = (part["gm_down"] + part["gm_up"] / part["g_pullup"] * part["gm_feed"]) / part["g_out"]
    assert predicted.dc_gain == pytest.approx(replica * amplifier * output, rel=0.01)
    assert predicted.dominant_pole < predicted.zeros["decap"] < predicted.poles["decap"]
    assert abs(predicted.gain(predicted.unity_gain)) == pytest.approx(1.0, rel=1e-6)


# ==================================================================
# Limits and inputs
# ==================================================================

def test_least_margin_picks_either_order():
    figures = {"ss_cold": 88.5, "ff_cold": 84.2}
    assert loop.least_margin(figures) == ("ff_cold", 84.2)
    assert loop.least_margin(dict(reversed(list(figures.items())))) == ("ff_cold", 84.2)


def test_missing_tables(tmp_path):
    with pytest.raises(tables.TableError, match="no table at"):
        loop.loop(stage.corner("tt", LIMITS), SIZES, tmp_path)


def test_garbled_sizes(tmp_path):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("[ec_bias.replica_tail\nmodel = \n")
    with pytest.raises(sizes.SizesError, match="not readable as TOML"):
        loop.loop(stage.corner("tt", LIMITS), garbled, BUILT)


def test_sizes_without_the_zero_strips(tmp_path):
    text = SIZES.read_text()
    start = text.index("[ec_bias.zero]")
    end = text.index("\n\n", start)
    shorter = tmp_path / "sizes.toml"
    shorter.write_text(text[:start] + text[end + 2:])
    with pytest.raises(stage.EquationError, match="no group zero"):
        loop.loop(stage.corner("tt", LIMITS), shorter, BUILT)


def test_decap_follows_the_cap_corner():
    group = sizes.load(SIZES, "ec_bias")["decap"]
    low, nominal, high = (stage.mim(group, passive) for passive in ("low", "nom", "high"))
    assert low < nominal < high
    assert nominal == pytest.approx(0.81e-12, rel=0.01)
    assert math.isclose(nominal, 2e-15 * 20.15 ** 2)
