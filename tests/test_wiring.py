# ------------------------------------------------------------------
# test_wiring.py : stage 1 output wiring against an AC measurement
# ------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from kantri import spice
from kantri.measure import net_capacitance

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build/netlist/ec_preamp.spice"
EXTRACTED = ROOT / "build/extracted/ec_preamp.spice"
SPEC = importlib.util.spec_from_file_location("wiring", ROOT / "benches/wiring.py")
wiring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wiring)

# Every port but outp is held, and outp takes 1 V of AC at 1 MHz, so the
# imaginary part of its current is its whole capacitance.
AC_DECK = """
vsup  vdd  0 1.2
vinp  inp  0 0.6
vinn  inn  0 0.6
vaz   az   0 0
vbp   vbp  0 0.62
vgp   gp   0 0.35
vgn   gn   0 0.35
voutn outn 0 0.35
vout  outp 0 dc 0.35 ac 1
xdut  vdd 0 inp inn az vbp gp gn outp outn ec_preamp
.control
op
ac lin 1 1meg 1meg
let c_ff = -imag(i(vout))/(2*pi*1e6)*1e15
print c_ff
.endc
"""


@pytest.fixture(scope="module")
def extracted():
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(["signoff", "extract", "signoff/echo_comparator.toml", "ec_preamp"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0 and EXTRACTED.is_file(), done.stdout + done.stderr
    return EXTRACTED


def test_wiring_sum_matches_the_node_capacitance(extracted, tmp_path):
    # The schematic netlist carries the same devices without wiring, so
    # the difference of the two node capacitances is the wiring alone.
    # A coupling capacitor counted twice or lost would miss by far more
    # than the 5 % band.
    summed = net_capacitance(extracted.read_text(), "outp") * 1e15
    node = {name: spice.run(AC_DECK, tmp_path / name, includes=[path])["c_ff"]
            for name, path in (("schematic", SCHEMATIC), ("extracted", extracted))}
    assert 5.0 < summed < 40.0
    assert node["extracted"] - node["schematic"] == pytest.approx(summed, rel=0.05)


# ==================================================================
# Bench script
# ==================================================================

def netlist(tmp_path, outp, outn):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt ec_preamp outp outn vss\nC0 outp vss {outp}f\nC1 outn vss {outn}f\nC2 outp outn 1f\n.ends\n")
    return path


@pytest.mark.parametrize("outp, outn, worst", [(10.0, 12.0, 13.0), (12.0, 10.0, 13.0)])
def test_worst_output_in_either_order(tmp_path, capsys, outp, outn, worst):
    assert wiring.main(netlist(tmp_path, outp, outn)) == 0
    printed = spice.values(capsys.readouterr().out)
    assert printed["worst_ff"] == pytest.approx(worst)
    assert printed["outp_ff"] == pytest.approx(outp + 1.0)


def test_schematic_netlist_is_refused(capsys):
    assert SCHEMATIC.is_file(), "run make netlist first"
    assert wiring.main(SCHEMATIC) == 1
    assert "extracted" in capsys.readouterr().err


def test_missing_netlist_is_refused(tmp_path):
    assert wiring.main(tmp_path / "nokit.spice") == 1
