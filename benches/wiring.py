#!/usr/bin/env python3
# ------------------------------------------------------------------
# wiring.py : extracted wiring capacitance of the stage 1 outputs
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kantri.measure import MeasureError, net_capacitance  # noqa: E402

NETS = ("outp", "outn")


def main(path):
    try:
        text = Path(path).read_text()
        found = {net: net_capacitance(text, net) * 1e15 for net in NETS}
    except (OSError, MeasureError) as error:
        print(f"wiring: {path}: {error}", file=sys.stderr)
        return 1
    for net, value in found.items():
        print(f"{net}_ff = {value:.3f}")
    print(f"worst_ff = {max(found.values()):.3f}")
    return 0


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        print("wiring: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        sys.exit(1)
    sys.exit(main(path))
