# ------------------------------------------------------------------
# test_sampling.py : kT/C and charge injection against ngspice
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from kantri import sampling, sizes, spice, stage, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
SIZES = ROOT / "design" / "echo_comparator" / "sizes.toml"
LIMITS = ROOT / "signoff" / "echo_comparator.limits.toml"
NODE = 0.35

# Stage 1 switch on Cin and on Cc's size, the converter switch on Cc4
CASES = [("ec_preamp", "switch", 2.77e-12), ("ec_preamp", "switch", 0.3e-12),
         ("ec_path", "converter_switch", 0.2e-12)]


def switch(cell, name):
    return sizes.load(SIZES, cell)[name]


def instance(group):
    w = group["w"]
    return (f"xs src gate top 0 {group['model']} w={w} l={group['l']} nf=1 ad={w * 0.29:g} as={w * 0.29:g} "
            f"pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g}")


# ==================================================================
# kT/C
# ==================================================================

def sampled_noise(where, group, capacitance, folder):
    """RMS output noise of the closed switch on its capacitor, to 100 times the corner."""
    corner = 1 / (2 * math.pi * stage.switch_resistance(where, NODE, SIZES, BUILT) * capacitance)
    body = (f"vs src 0 dc {NODE} ac 1\nvg gate 0 {where.vdd}\n{instance(group)}\nc1 top 0 {capacitance}\n"
            f".control\nnoise v(top) vs dec 40 1 {100 * corner:g}\nsetplot noise2\nlet total = onoise_total\n"
            "print total\n.endc")
    return spice.run(body, folder, where.process, where.temp, where.vdd, where.passive)["total"]


def injected_step(where, group, capacitance, folder):
    """Step of the node when the gate falls from vdd to 0 V in 0.1 ns."""
    body = (f"vs src 0 {NODE}\nvg gate 0 pwl(0 {where.vdd} 10n {where.vdd} 10.1n 0)\n{instance(group)}\n"
            f"c1 top 0 {capacitance}\n.option reltol=1e-5\n.control\ntran 1p 30n 0 5p\n"
            "meas tran before find v(top) at=9.9n\nmeas tran after find v(top) at=29n\n"
            "let step = after - before\nprint step\n.endc")
    return spice.run(body, folder, where.process, where.temp, where.vdd, where.passive)["step"]


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_kt_c_against_noise(name, tmp_path):
    # The kit's switch noise integrates to 0.87 to 0.93 of the ideal; a factor of 2 in C is 29 % off
    where = stage.corner(name, LIMITS)
    found = sampled_noise(where, switch("ec_preamp", "switch"), 0.3e-12, tmp_path)
    assert sampling.kt_c(where.temp, 0.3e-12) == pytest.approx(found, rel=0.20)


def test_kt_c_moves_with_temperature_and_capacitance():
    assert sampling.kt_c(125, 1e-12) > sampling.kt_c(-40, 1e-12)
    assert sampling.kt_c(27, 0.25e-12) == pytest.approx(2 * sampling.kt_c(27, 1e-12))
    assert sampling.kt_c(27, 1e-12) == pytest.approx(64.4e-6, rel=0.01)


# ==================================================================
# Charge injection
# ==================================================================

@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("cell, group_name, capacitance", CASES)
def test_injection_against_transient(name, cell, group_name, capacitance, tmp_path):
    # Sign included: an NMOS switch leaves electrons, so the node steps down
    where = stage.corner(name, LIMITS)
    group = switch(cell, group_name)
    predicted = sampling.injection(where, group, NODE, capacitance, BUILT)
    found = injected_step(where, group, capacitance, tmp_path)
    assert found < 0 and predicted < 0
    assert predicted == pytest.approx(found, rel=0.30)


def test_injection_scales_with_capacitance():
    where = stage.corner("tt", LIMITS)
    group = switch("ec_preamp", "switch")
    small = sampling.injection(where, group, NODE, 0.2e-12, BUILT)
    large = sampling.injection(where, group, NODE, 2.0e-12, BUILT)
    assert small == pytest.approx(10 * large)


# ==================================================================
# Inputs
# ==================================================================

def test_inputs_refused():
    where = stage.corner("tt", LIMITS)
    group = switch("ec_preamp", "switch")
    with pytest.raises(stage.EquationError, match="not positive"):
        sampling.kt_c(27, 0.0)
    with pytest.raises(stage.EquationError, match="absolute zero"):
        sampling.kt_c(-274, 1e-12)
    with pytest.raises(stage.EquationError, match="not positive"):
        sampling.injection(where, group, NODE, -1e-12, BUILT)
    with pytest.raises(stage.EquationError, match="outside"):
        sampling.injection(where, group, 1.01, 1e-12, BUILT)
    with pytest.raises(stage.EquationError, match="outside"):
        sampling.injection(where, group, 1.2, 1e-12, BUILT)


def test_missing_tables(tmp_path):
    with pytest.raises(tables.TableError, match="no table at"):
        sampling.injection(stage.corner("tt", LIMITS), switch("ec_preamp", "switch"), NODE, 1e-12, tmp_path)
