#!/usr/bin/env python3
# ------------------------------------------------------------------
# bias_loop.py : loop gain of the replica loop, broken at vbp
# ------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kantri.measure import MeasureError, phase_margin  # noqa: E402
from kantri.netlist import NetlistError, break_gate  # noqa: E402
from kantri import spice  # noqa: E402

CELL = "ec_bias"
PORTS = "vdd 0 ibias vbp"

# The loop is broken at the gate of the one device of this model whose
# gate is on this net: the replica tail unit on vbp.
BREAK = ("vbp", "sky130_fd_pr__pfet_01v8_lvt")

# The moved gate (loopin) follows the broken net at DC through a large
# inductor and takes the test signal at AC. The tails of both paths
# (24 units) load vbp as in the block.
BENCH = """
vsup  vdd   0     {vdd}
iref  vdd   ibias 1u
xtail tail  vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=24
vtail tail  0     0.95
cbrk  loopin vac  1
vac   vac   0     dc 0 ac 1
"""


def loop_deck(header, netlist, net):
    extra = "loopin" if net in PORTS.split() else f"{net} loopin"
    return (f"* bias_loop : replica loop broken at a gate on {net}\n"
            f".include {header}\n.include {netlist}\n{BENCH}"
            f"xbias {PORTS} {extra} {CELL}\n"
            f"lbrk  {net} loopin 1e9\n"
            ".control\nop\nac dec 40 1 1g\n"
            f"let loop = -v({net})/v(loopin)\n"
            "wrdata loop.txt loop\n.endc\n.end\n")


def read_loop(path):
    """Frequency and complex loop gain from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        raise MeasureError(f"{path}: no loop gain data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: no loop gain data ({error})") from None
    if data.shape[1] < 3 or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected columns of frequency, real and imaginary loop gain")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def measure(netlist, header, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    opened = folder / "bias_open.spice"
    net, model = BREAK
    opened.write_text(break_gate(Path(netlist).read_text(), CELL, net, model, "loopin"))
    deck = folder / "loop.sp"
    deck.write_text(loop_deck(Path(header).resolve(), opened.resolve(), net))
    spice.execute(deck)
    frequency, gain = read_loop(folder / "loop.txt")
    margin, unity = phase_margin(frequency, gain)
    return {"pm_deg": margin, "ugf_mhz": unity / 1e6, "dc_gain_db": 20 * np.log10(abs(gain[0]))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bias_loop")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    if not arguments.netlist or not arguments.header:
        print("bias_loop: a netlist and a model header are needed (SIGNOFF_NETLIST, SIGNOFF_HEADER)", file=sys.stderr)
        return 1
    try:
        found = measure(arguments.netlist, arguments.header, arguments.folder)
    except (OSError, MeasureError, NetlistError, spice.SpiceError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
