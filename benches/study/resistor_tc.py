#!/usr/bin/env python3
# ------------------------------------------------------------------
# resistor_tc.py : preamp current with the xhigh poly coefficient applied
# ------------------------------------------------------------------

import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kantri import spice  # noqa: E402

# Model card of sky130_fd_pr__res_xhigh_po: tc1 = -1.47e-3 - 5e-7 rs,
# tc2 = 2.7e-6, tnom = 25 C. ngspice skips both on the behavioural body.
CORNERS = [("ff_hot", "ff", 125.0, "low", 1700.0), ("ss_cold", "ss", -40.0, "high", 2300.0)]


def factor(temp, sheet):
    delta = temp - 25.0
    return 1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta ** 2


def scaled(text, ratio):
    """Every xhigh poly length scaled so that its body resistance moves by ratio."""
    def one(match):
        length = float(match[2])
        return f"{match[1]}{(length - 0.0592) * ratio + 0.0592:.4f}"
    return re.sub(r"(res_xhigh_po_0p35\s+[^\n]*?\bl=)([\d.]+)", one, text, flags=re.I)


def main():
    netlist = (ROOT / "build/netlist/ec_preamp.spice").read_text()
    standin = (ROOT / "benches/bias_standin.sp").read_text()
    bench = (ROOT / "benches/preamp_op.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in bench if line.strip().lower() != ".end")
    print(f"{'corner':<8} {'R factor':>8} {'tail ua':>9} {'tail ua, R scaled':>18} {'ratio':>6}")
    with tempfile.TemporaryDirectory() as folder:
        for name, process, temp, passive, sheet in CORNERS:
            ratio = factor(temp, sheet)
            found = []
            for tag, scale in (("plain", 1.0), ("scaled", ratio)):
                run = Path(folder, f"{name}_{tag}")
                run.mkdir()
                (run / "dut.spice").write_text(scaled(netlist, scale))
                (run / "standin.sp").write_text(scaled(standin, scale))
                values = spice.run(body, run, process, temp, passive=passive,
                                   includes=[run / "dut.spice", run / "standin.sp"])
                found.append(values["tail_ua"])
            print(f"{name:<8} {ratio:>8.3f} {found[0]:>9.2f} {found[1]:>18.2f} {found[1] / found[0]:>6.3f}")


if __name__ == "__main__":
    main()
