# ------------------------------------------------------------------
# sampling.py : kT/C and charge injection of the auto-zero switches
# ------------------------------------------------------------------

import math

from kantri import tables
from kantri.stage import BOLTZMANN, EquationError

# Share of the channel charge that leaves through the storage side. With a
# fast gate edge the channel splits evenly between its two ends.
SPLIT = 0.5


def kt_c(temp, capacitance):
    """RMS noise voltage sampled on a capacitance, in V."""
    if capacitance <= 0:
        raise EquationError(f"capacitance {capacitance:g} F is not positive")
    kelvin = temp + 273.15
    if kelvin <= 0:
        raise EquationError(f"temperature {temp:g} C is below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def injection(where, group, node, capacitance, folder=tables.FOLDER, split=SPLIT):
    """Step on a storage node when its NMOS switch opens, in V (negative: electrons).

    The switch is closed with its gate at vdd and both ends at node, body at
    vss. The gate falls faster than the node can follow, so the channel
    charge (the intrinsic gate-source and gate-drain capacitance integrated
    over VGS from 0 V to the gate's level) leaves by halves, and the overlap
    couples the gate's whole swing.
    """
    if capacitance <= 0:
        raise EquationError(f"capacitance {capacitance:g} F is not positive")
    table = tables.load(group["model"], where.process, where.temp, folder)
    units, w, l = group["units"], group["w"], group["l"]
    gate = where.vdd - node
    if not tables.VSB[0] <= node <= tables.VSB[-1] or not 0 < gate <= tables.VGS[-1]:
        raise EquationError(f"node {node:g} V is outside the switch table's body and gate range")

    # Channel charge by the midpoint rule over 40 steps of VGS
    steps = 40
    width = gate / steps
    channel = 0.0
    for index in range(steps):
        vgs = (index + 0.5) * width
        channel -= (table.lookup("cgs", w, l, vgs, tables.VDS[0], node)
                    + table.lookup("cgd", w, l, vgs, tables.VDS[0], node)) * width
    overlap = table.lookup("cgdo", w, l, gate, tables.VDS[0], node) * where.vdd
    return -units * (split * channel + overlap) / capacitance
