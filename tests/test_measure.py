# ------------------------------------------------------------------
# test_measure.py : wiring capacitance, phase margin, loop bench
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kantri.measure import MeasureError, net_capacitance, phase_margin

# ==================================================================
# Wiring capacitance
# ==================================================================

EXTRACTED = """.subckt cell a b out
X0 out a b b sky130_fd_pr__nfet_01v8 w=1 l=1
C0 out b 2.5f
Cw1 a out 1.5e-15
C2 a b 9f
c3 out out 4f
.ends
"""


def test_sum_counts_both_ends_and_skips_devices():
    assert net_capacitance(EXTRACTED, "out") == pytest.approx(4e-15)
    assert net_capacitance(EXTRACTED, "OUT") == pytest.approx(4e-15)


def test_net_with_no_capacitor_fails():
    with pytest.raises(MeasureError, match="extracted"):
        net_capacitance(".subckt cell a out\nX0 out a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "out")


@pytest.mark.parametrize("line", ["C0 out b", "C0 out b big", "C0 out b -2f"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(MeasureError):
        net_capacitance(f"{line}\n", "out")


# ==================================================================
# Phase margin
# ==================================================================

def single_pole(frequency, dc, pole, second=None):
    gain = dc / (1 + 1j * frequency / pole)
    if second:
        gain = gain / (1 + 1j * frequency / second)
    return gain


FREQUENCY = np.logspace(0, 9, 901)


def test_two_pole_loop_against_hand():
    # A = 1000, poles at 1 kHz and 1 MHz: unity near 786 kHz, where the
    # second pole takes 38.2 degrees, so the margin is about 51.8 degrees.
    margin, unity = phase_margin(FREQUENCY, single_pole(FREQUENCY, 1000, 1e3, 1e6))
    assert unity == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_one_pole_loop_has_ninety_degrees():
    margin, unity = phase_margin(FREQUENCY, single_pole(FREQUENCY, 100, 1e3))
    assert margin == pytest.approx(90.6, abs=0.3)
    assert unity == pytest.approx(1e5, rel=0.01)


def two_crossings(first_phase, second_phase):
    # |T| falls through 1 at 1 kHz and again at 316 kHz, climbing back
    # in between; the phase is flat near each crossing
    decades = np.log10(FREQUENCY)
    magnitude = np.where(decades < 3.5, 10 ** (3 - decades), 10 ** (decades - 4))
    magnitude = np.where(decades > 4.75, 10 ** (5.5 - decades), magnitude)
    phase = np.where(decades < 4.0, first_phase, second_phase)
    phase = np.where(decades < 1.0, 0.0, phase)
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-100.0, -150.0), (-150.0, -100.0)])
def test_least_of_two_crossings_in_either_order(first, second):
    margin, unity = phase_margin(FREQUENCY, two_crossings(first, second))
    assert margin == pytest.approx(30.0, abs=0.5)
    assert unity == pytest.approx(1e3 if first < second else 10 ** 5.5, rel=0.05)


def test_gain_below_one_from_the_start_fails():
    with pytest.raises(MeasureError, match="below 1"):
        phase_margin(FREQUENCY, single_pole(FREQUENCY, 0.9, 1e3))


def test_gain_just_above_one_passes():
    margin, _ = phase_margin(FREQUENCY, single_pole(FREQUENCY, 1.01, 1e3))
    assert margin > 90


def test_no_crossing_in_range_fails():
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(FREQUENCY[:300], single_pole(FREQUENCY[:300], 1000, 1e3))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="negative feedback"):
        phase_margin(FREQUENCY, -single_pole(FREQUENCY, 1000, 1e3))


@pytest.mark.parametrize("frequency, gain", [
    ([1.0], [10.0]),
    ([1.0, 2.0], [10.0]),
    ([2.0, 1.0], [10.0, 0.1]),
    ([1.0, 2.0], [10.0, np.nan]),
])
def test_garbled_sweep_fails(frequency, gain):
    with pytest.raises(MeasureError):
        phase_margin(frequency, gain)


# ==================================================================
# Loop bench script
# ==================================================================

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bias_loop", ROOT / "benches/bias_loop.py")
bias_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_loop)


def test_loop_bench_needs_netlist_and_header(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bias_loop.main(["--folder", str(tmp_path)]) == 1


def test_loop_bench_fails_on_a_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nokit a b\nR1 a b 1k\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    assert bias_loop.main(["--netlist", str(netlist), "--header", str(header), "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["", "1e3 2.0\n2e3 1.0\n", "1e3 nokit 0\n"])
def test_garbled_loop_data_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        bias_loop.read_loop(path)


def test_loop_data_is_read_as_complex(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 2.0 -1.0\n2e3 1.0 -0.5\n")
    frequency, gain = bias_loop.read_loop(path)
    assert list(frequency) == [1e3, 2e3] and gain[0] == complex(2.0, -1.0)
