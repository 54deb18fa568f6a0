# ------------------------------------------------------------------
# test_delay.py : path delay equation against the W8 path in ngspice
# ------------------------------------------------------------------

import importlib.util
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kantri import delay, path, spice, stage, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
SIZES = ROOT / "design" / "echo_comparator" / "sizes.toml"
LIMITS = ROOT / "signoff" / "echo_comparator.limits.toml"
BIAS = ROOT / "build" / "netlist" / "ec_bias.spice"
NAMES = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BAND = 0.30


def bench():
    """The delay bench of the W8 path study, loaded from its script."""
    spec = importlib.util.spec_from_file_location("path_delay", ROOT / "benches" / "study" / "path_delay.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate(where, folder):
    """Both edges of the path about 0 V (the trip point is below 0.6 mV at every corner)."""
    if not BIAS.is_file():
        pytest.fail(f"{BIAS} is missing; 'make netlist' builds it before the tests")
    return spice.run(bench().deck(where.vdd, 0.0), folder, where.process, where.temp, where.vdd,
                     where.passive, includes=[BIAS])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delay")
    corners = [stage.corner(name, LIMITS) for name in NAMES]
    with ThreadPoolExecutor(len(corners)) as pool:
        found = dict(zip(NAMES, pool.map(lambda where: simulate(where, folder / where.name), corners)))
    return {name: (delay.path(stage.corner(name, LIMITS), sizes_path=SIZES, folder=BUILT), found[name])
            for name in NAMES}


# ==================================================================
# Proofs
# ==================================================================

@pytest.mark.parametrize("name", NAMES)
def test_both_edges_within_band(name, runs):
    # A factor of 2 in any time constant, or a corner swapped with its opposite, leaves the band
    predicted, found = runs[name]
    assert predicted.rise * 1e9 == pytest.approx(found["delay_rise_ns"], rel=BAND)
    assert predicted.fall * 1e9 == pytest.approx(found["delay_fall_ns"], rel=BAND)


@pytest.mark.parametrize("name", NAMES)
def test_falling_edge_is_the_slower(name, runs):
    # Swapping the edges would put the rising one on top
    predicted, found = runs[name]
    assert predicted.slower == predicted.fall
    assert found["delay_fall_ns"] > found["delay_rise_ns"]


def test_corners_order_as_the_runs(runs):
    predicted = {name: runs[name][0].slower for name in NAMES}
    found = {name: max(runs[name][1]["delay_rise_ns"], runs[name][1]["delay_fall_ns"]) for name in NAMES}
    assert stage.worst(predicted, "slower", least=False)[0] == "ss_hot"
    assert max(found, key=found.get) == "ss_hot"
    assert (predicted["ss_hot"] - predicted["ff_cold"]) * (found["ss_hot"] - found["ff_cold"]) > 0


def test_tail_length_fault_delay(tmp_path, monkeypatch):
    # The doubled stage 1 tail halves A1 but not tau1, so the delay moves by far less than 2
    where = stage.corner("ss_hot", LIMITS)
    text = (ROOT / path.PREAMP).read_text()
    tail = next(line for line in text.splitlines() if line.startswith("XMT "))
    patched = tmp_path / "ec_preamp.spice"
    patched.write_text(text.replace(tail, tail.replace(" L=2 ", " L=4 ")))
    module = bench()
    monkeypatch.setattr(module.path, "PREAMP", patched)
    found = spice.run(module.deck(where.vdd, 0.0), tmp_path / "run", where.process, where.temp, where.vdd,
                      where.passive, includes=[BIAS])
    fault = delay.path(where, sizes_path=SIZES, folder=BUILT, tail_length=4.0)
    clean = delay.path(where, sizes_path=SIZES, folder=BUILT)
    assert fault.rise * 1e9 == pytest.approx(found["delay_rise_ns"], rel=BAND)
    assert fault.fall * 1e9 == pytest.approx(found["delay_fall_ns"], rel=BAND)
    assert clean.slower < fault.slower < 1.5 * clean.slower


# ==================================================================
# Inputs
# ==================================================================

def test_wiring_slows_the_path():
    where = stage.corner("tt", LIMITS)
    bare = delay.path(where, sizes_path=SIZES, folder=BUILT)
    wired = delay.path(where, extra=(17e-15, 0.0, 0.0), sizes_path=SIZES, folder=BUILT)
    assert wired.rise > bare.rise and wired.fall > bare.fall


def test_output_that_never_crosses():
    with pytest.raises(delay.DelayError, match="never crossed"):
        delay.path(stage.corner("tt", LIMITS), extra=(1e-9, 1e-9, 1e-9), sizes_path=SIZES, folder=BUILT)


def test_missing_tables(tmp_path):
    with pytest.raises(tables.TableError, match="no table at"):
        delay.path(stage.corner("tt", LIMITS), sizes_path=SIZES, folder=tmp_path)


def test_missing_path_sizes(tmp_path):
    text = SIZES.read_text()
    cut = tmp_path / "sizes.toml"
    cut.write_text(text[:text.index("[ec_path.cc4]")] + text[text.index("[ec_path.converter_pair]"):])
    with pytest.raises(delay.DelayError, match="no group ec_path.cc4"):
        delay.path(stage.corner("tt", LIMITS), sizes_path=cut, folder=BUILT)
