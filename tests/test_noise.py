# ------------------------------------------------------------------
# test_noise.py : input-referred noise against .noise of the path
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from kantri import noise, path, spice, stage, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
SIZES = ROOT / "design" / "echo_comparator" / "sizes.toml"
LIMITS = ROOT / "signoff" / "echo_comparator.limits.toml"
BIAS = ROOT / "build" / "netlist" / "ec_bias.spice"
BAND = 0.25

# A shunt across each open auto-zero switch gives the floating gates the level
# that auto-zero leaves them at. 1e15 ohm does not: the switch junction leaks
# up to 7 pA at 125 C and pulls the gates to vss. 1e9 ohm holds them within
# 10 mV, and with the coupling capacitors its corner lies below 1 kHz.
SHUNT = 1e9
SHUNTS = [("g1p", "o1n"), ("g1n", "o1p"), ("g2p", "o2n"), ("g2n", "o2p"), ("g3p", "o3n"), ("g3n", "o3p"),
          ("g4p", "o3p"), ("g4n", "co")]


def simulate(where, folder):
    """Input-referred noise over 1 MHz to 3 MHz, at the converter's gates, in receive."""
    if not BIAS.is_file():
        pytest.fail(f"{BIAS} is missing; 'make netlist' builds it before the tests")
    text = path.netlist(SIZES, ROOT / path.PREAMP)
    shunts = "\n".join(f"RSHUNT{index} {one} {two} {SHUNT:g}" for index, (one, two) in enumerate(SHUNTS))
    text = text.replace(f".ends {path.NAME}", f"{shunts}\n.ends {path.NAME}")
    low, high = noise.BAND
    body = f"""{text}
vsup vdd 0 {where.vdd}
iref vdd ibias 1u
xbias vdd 0 ibias vbp ec_bias
vinp inp 0 dc 0.6 ac 1
vinn inn 0 dc 0.6
xpath vdd 0 inp inn 0 0 0 0 vbp out ec_path_w8
cload out 0 0.5p
.control
op
let gate_error = max(abs(v(xpath.g1p) - v(xpath.o1n)), abs(v(xpath.g4p) - v(xpath.o3p)))
print gate_error
noise v(xpath.g4p, xpath.g4n) vinp lin 201 {low:g} {high:g}
setplot noise2
let total = inoise_total
print total
.endc
"""
    return spice.run(body, folder, where.process, where.temp, where.vdd, where.passive, includes=[BIAS])


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
def test_input_noise_against_path(name, tmp_path):
    # Leaving out a side (sqrt 2), the loads or A1 on the later stages leaves the band
    where = stage.corner(name, LIMITS)
    found = simulate(where, tmp_path)
    assert found["gate_error"] < 0.010
    predicted = noise.path(where, SIZES, BUILT)
    assert predicted.total == pytest.approx(found["total"], rel=BAND)


def test_stage_one_dominates_and_hot_is_noisier():
    cold = noise.path(stage.corner("ss_cold", LIMITS), SIZES, BUILT)
    hot = noise.path(stage.corner("ff_hot", LIMITS), SIZES, BUILT)
    assert cold.stages[0] > cold.stages[1] > cold.stages[2]
    assert hot.total > cold.total
    assert math.isclose(cold.total ** 2, cold.thermal ** 2 + cold.flicker ** 2, rel_tol=1e-9)


def test_band_power():
    # A 1/f density of 1e-12 V^2/Hz at 1 MHz over 1 to 3 MHz is 1e-6 ln 3
    assert noise.band_power(1e-12, 1e-12 / 3) == pytest.approx(1e-6 * math.log(3), rel=1e-6)
    assert noise.band_power(1e-12, 1e-12) == pytest.approx(2e-6, rel=1e-9)
    with pytest.raises(stage.EquationError, match="not positive"):
        noise.band_power(0.0, 1e-12)


def test_inputs_refused(tmp_path):
    with pytest.raises(stage.EquationError, match="not a frequency range"):
        noise.path(stage.corner("tt", LIMITS), SIZES, BUILT, band=(3e6, 1e6))
    with pytest.raises(tables.TableError, match="no table at"):
        noise.path(stage.corner("tt", LIMITS), SIZES, tmp_path)
