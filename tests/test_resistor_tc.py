# ------------------------------------------------------------------
# test_resistor_tc.py : xhigh poly coefficient of the resistor study
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("resistor_tc", ROOT / "benches/study/resistor_tc.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def test_factor_is_one_at_tnom():
    assert study.factor(25.0, 2000.0) == pytest.approx(1.0)


def test_factor_at_the_corners():
    # tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 per K at the typical sheet
    assert study.factor(125.0, 2000.0) == pytest.approx(1 - 0.247 + 0.027)
    assert study.factor(-40.0, 2000.0) == pytest.approx(1 + 0.16055 + 2.7e-6 * 65 ** 2)


def test_factor_falls_with_temperature_and_sheet():
    assert study.factor(125.0, 2300.0) < study.factor(125.0, 1700.0) < 1.0
    assert study.factor(-40.0, 1700.0) < study.factor(-40.0, 2300.0)


def test_scaled_moves_only_xhigh_bodies():
    text = "XR1 vss outn vss sky130_fd_pr__res_xhigh_po_0p35 L=27.15 mult=1 m=1\nXM1 a b c d sky130_fd_pr__pfet_01v8_lvt L=1 W=5\n"
    out = study.scaled(text, 0.5)
    assert "L=13.6046" in out and "L=1 W=5" in out


def test_scaled_leaves_a_netlist_without_xhigh():
    text = "XM1 a b c d sky130_fd_pr__pfet_01v8_lvt L=1 W=5\n"
    assert study.scaled(text, 0.5) == text
