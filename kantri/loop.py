# ------------------------------------------------------------------
# loop.py : small-signal loop gain of the ec_bias replica loop
# ------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from kantri import sizes, stage, tables
from kantri.stage import LINE_SHARE, EquationError

CELL = "ec_bias"
IBIAS = 1e-6

# Tail units of the block on vbp, both paths
BLOCK_TAILS = 24

# The cards split channel charge 40/60 to drain and source (xpart 0). The
# drain's share of cgs is a current against gm, a right-half-plane zero at
# gm / (0.4 cgs) in every stage, and it makes a diode's node lighter than cgg.
DRAIN_SHARE = 0.4

GROUPS = ("replica_tail", "replica_pair", "replica_load", "input", "load", "load_diode", "arm", "sink", "pull",
          "zero", "decap")
LOWEST = 1.0
HIGHEST = 1e9


@dataclass
class Loop:
    dc_gain: float
    dominant_pole: float
    unity_gain: float
    phase_margin: float
    poles: dict = field(default_factory=dict)
    zeros: dict = field(default_factory=dict)
    parts: dict = field(default_factory=dict, repr=False)

    def gain(self, frequency):
        return response(self.parts, frequency)


# ==================================================================
# Operating point
# ==================================================================

def bisect(excess, low, high, what):
    """Root of a function that rises from low to high."""
    if excess(low) > 0 or excess(high) < 0:
        raise EquationError(f"no {what} between {low:.3f} V and {high:.3f} V")
    return stage.root(excess, low, high)


def device_point(table, group, vgs, vds, vsb=0.0):
    """Small-signal figures of all units of one device, in S and F."""
    point = (group["w"], group["l"], vgs, vds, vsb)
    found = {name: group["units"] * abs(table.lookup(name, *point))
             for name in ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgdo", "cgso", "capbd", "capbs")}

    # The tables' cgg leaves the overlaps out. The NMOS LVT card's is twelve
    # times the PMOS's, so the mirror drains of the amplifier carry 3.5 fF.
    found["overlap"] = found["cgdo"]
    found["gate"] = found["cgg"] + found["cgdo"] + found["cgso"]
    found["drain_share"] = DRAIN_SHARE * found["cgs"]
    return found


def strip_group(groups, name, resistor, temp):
    """Ohms and farads of one group's strips in series."""
    group = groups[name]
    if group["model"] != tables.RESISTOR:
        raise EquationError(f"{CELL}.{name} is {group['model']}; only {tables.RESISTOR} has a table")
    units = group["units"]
    return units * resistor.resistance(group["l"], temp), units * resistor.capacitance(group["l"], temp)


def parts(where, sizes_path=stage.SIZES, folder=tables.FOLDER):
    """Conductances and node capacitances of the loop at its operating point."""
    groups = sizes.load(sizes_path, CELL)
    missing = [name for name in GROUPS if name not in groups]
    if missing:
        raise EquationError(f"{sizes_path}: {CELL} has no group {', '.join(missing)}")
    resistor = tables.Resistor(where.process, where.passive, folder)
    loaded = {}
    for name in GROUPS:
        model = groups[name]["model"]
        if "fet" in model and model not in loaded:
            loaded[model] = tables.load(model, where.process, where.temp, folder)
    table = {name: loaded[groups[name]["model"]] for name in GROUPS if groups[name]["model"] in loaded}
    vdd = where.vdd

    # Replica
    bias = stage.replica(where, sizes_path, folder)
    pair = groups["replica_pair"]
    top = stage.solve_source(table["replica_pair"], bias.unit_current / pair["units"], pair["w"], pair["l"],
                             bias.reference, bias.reference, vdd)
    vsg = stage.tail_gate(where, sizes_path, folder)
    vbp = vdd - vsg
    tail = device_point(table["replica_tail"], groups["replica_tail"], vsg, vdd - top)
    diode = device_point(table["replica_pair"], pair, top - bias.reference, top - bias.reference, vdd - top)
    _, replica_strips = strip_group(groups, "replica_load", resistor, where.temp)

    # Loads of the amplifier: common from the diode, arms and mirrors
    side = IBIAS / 2
    load, load_diode = groups["load"], groups["load_diode"]
    r_arm, c_arm = strip_group(groups, "arm", resistor, where.temp)

    def arm_level(common):
        arm = load_diode["units"] * table["load_diode"].lookup("id", load_diode["w"], load_diode["l"], common,
                                                               common) / 2
        return min(common + arm * r_arm, vdd), arm

    def load_excess(common):
        node, arm = arm_level(common)
        return load["units"] * table["load"].lookup("id", load["w"], load["l"], common, node) + arm - side

    common = bisect(load_excess, tables.VDS[0], vdd / 2, f"common level that sinks {side * 1e9:.0f} nA a side")
    node, _ = arm_level(common)
    mirror = device_point(table["load"], load, common, node)

    # Input pair, balanced since the loop holds rep at vref
    inputs = groups["input"]
    source = stage.solve_source(table["input"], side / inputs["units"], inputs["w"], inputs["l"], bias.reference,
                                node, vdd)
    pair_side = device_point(table["input"], inputs, source - bias.reference, source - node, vdd - source)

    # Push-pull output
    sink, pull = groups["sink"], groups["pull"]

    def pullup_excess(level):
        carried = sink["units"] * table["sink"].lookup("id", sink["w"], sink["l"], node, level)
        return carried - pull["units"] * table["pull"].lookup("id", pull["w"], pull["l"], vdd - level, vdd - level)

    pullup = bisect(pullup_excess, tables.VDS[0], vdd - tables.VDS[0], "pull-up mirror level")
    feed = device_point(table["sink"], sink, node, pullup)
    down = device_point(table["sink"], sink, node, vbp)
    mirror_diode = device_point(table["pull"], pull, vdd - pullup, vdd - pullup)
    up = device_point(table["pull"], pull, vdd - pullup, vdd - vbp)

    # The block's tails work at the replica tail's VSD, which copies stage 1 in auto-zero
    tail_unit = device_point(table["replica_tail"], {**groups["replica_tail"], "units": 1}, vsg, vdd - top)
    r_zero, c_zero = strip_group(groups, "zero", resistor, where.temp)

    # Node capacitances
    # rep: the diode's gate-source charge rides on repsrc, which follows rep
    c_rep = (LINE_SHARE * replica_strips + diode["cgg"] - diode["cgs"] - diode["cgd"] + diode["capbd"]
             + pair_side["cgg"] - pair_side["cgs"] + pair_side["overlap"])
    c_repsrc = tail["capbd"] + tail["overlap"] + diode["capbs"]
    c_source = 2 * pair_side["capbs"] + pair_side["cgs"] + pair_side["overlap"]
    c_side = pair_side["capbd"] + pair_side["overlap"] + mirror["capbd"] + mirror["overlap"] + LINE_SHARE * c_arm
    c_pullup = (mirror_diode["cgg"] + mirror_diode["overlap"] - DRAIN_SHARE * mirror_diode["cgs"]
                + mirror_diode["capbd"] + up["gate"] + feed["capbd"] + feed["overlap"])

    # The replica's own gate stays on vbp here; the bench moves it to the break
    c_vbp = ((BLOCK_TAILS + 1) * tail_unit["gate"] + down["capbd"] + down["overlap"] + up["capbd"] + up["overlap"]
             + c_zero / 2)
    c_decap = stage.mim(groups["decap"], where.passive) + c_zero / 2

    return {
        # Replica
        "gm_tail":    tail["gm"],            "cd_tail":    tail["drain_share"],
        "gds_tail":   tail["gds"],           "g_replica":  1 / bias.replica_resistance,
        "gm_diode":   diode["gm"],           "gds_diode":  diode["gds"],
        "gmbs_diode": diode["gmbs"],         "c_replica":  c_rep,
        "c_repsrc":   c_repsrc,

        # Amplifier
        "gm_input":   pair_side["gm"],       "cd_input":   pair_side["drain_share"],
        "gx_input":   pair_side["gm"] + pair_side["gmbs"] + pair_side["gds"],
        "cgs_input":  pair_side["cgs"] + pair_side["overlap"],
        "c_source":   c_source,              "g_side":     1 / r_arm + mirror["gds"] + pair_side["gds"],
        "c_up":       c_side + feed["gate"], "c_down":     c_side + down["gate"],

        # Output
        "gm_down":    down["gm"],            "cd_down":    down["drain_share"],
        "gm_feed":    feed["gm"],            "cd_feed":    feed["drain_share"],
        "gm_up":      up["gm"],              "cd_up":      up["drain_share"],
        "g_pullup":   mirror_diode["gm"] + mirror_diode["gds"] + feed["gds"],
        "c_pullup":   c_pullup,              "g_out":      down["gds"] + up["gds"],
        "c_vbp":      c_vbp,                 "r_zero":     r_zero,
        "c_decap":    c_decap,

        # Levels, for the report
        "vbp":        vbp,                   "common":     common,
        "node":       node,                  "source":     source,
        "pullup":     pullup,                "down_id":    down["id"],
        "up_id":      up["id"],
    }


# ==================================================================
# Loop gain
# ==================================================================

def response(found, frequency):
    """Complex loop gain -v(vbp)/v(gate) at frequency in Hz."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)

    # Input pair with its common source on ibias, pulled by the rep side's cgs
    gx, gm, cgs = found["gx_input"], found["gm_input"], found["cgs_input"]
    riding = (gm + s * cgs) / (2 * gx + s * (found["c_source"] + cgs))
    charge = 1 - s * found["cd_input"] / gm
    down_share = (gm - gx * riding) * charge
    up_share = gx * riding * charge

    # Replica path
    series = found["gm_diode"] + found["gds_diode"]
    follow = (found["g_replica"] + series) / (series + found["gmbs_diode"])
    replica = (found["gm_tail"] - s * found["cd_tail"]) / (
        found["g_replica"] + follow * (found["gds_tail"] + s * found["c_repsrc"])
        + s * (found["c_replica"] + cgs * (1 - riding)))

    # Push-pull output
    mirror = (found["gm_up"] - s * found["cd_up"]) / (found["g_pullup"] + s * found["c_pullup"])
    pull_down = (found["gm_down"] - s * found["cd_down"]) * down_share / (found["g_side"] + s * found["c_down"])
    pull_up = mirror * (found["gm_feed"] - s * found["cd_feed"]) * up_share / (found["g_side"] + s * found["c_up"])

    # vbp with the decap behind its strips
    decap = 1 / (found["r_zero"] + 1 / (s * found["c_decap"]))
    output = 1 / (found["g_out"] + s * found["c_vbp"] + decap)
    return replica * (pull_down + pull_up) * output


def corner_poles(found):
    """Poles and zeros of the parts, in Hz, for the report."""
    two_pi = 2 * math.pi
    c_total = found["c_vbp"] + found["c_decap"]
    series = found["c_vbp"] * found["c_decap"] / c_total
    weight = found["gm_up"] / found["g_pullup"] * found["gm_feed"] / found["gm_down"]
    pullup = found["g_pullup"] / (two_pi * found["c_pullup"])
    riding = found["gm_input"] / (2 * found["gx_input"])
    c_replica = found["c_replica"] + found["c_repsrc"] + found["cgs_input"] * (1 - riding)
    poles = {"vbp": found["g_out"] / (two_pi * c_total),
             "decap": 1 / (two_pi * found["r_zero"] * series),
             "replica": (found["g_replica"] + found["gds_tail"]) / (two_pi * c_replica),
             "up": found["g_side"] / (two_pi * found["c_up"]),
             "down": found["g_side"] / (two_pi * found["c_down"]),
             "pullup": pullup}
    zeros = {"decap": 1 / (two_pi * found["r_zero"] * found["c_decap"]),
             "pullup": pullup * (1 + weight)}
    return poles, zeros


def crossing(found, low, high):
    """Unity-gain frequency by bisection on log frequency."""
    if abs(response(found, low)) <= 1:
        raise EquationError(f"the loop gain is {abs(response(found, low)):.3g} at {low:.3g} Hz, below 1")
    if abs(response(found, high)) >= 1:
        raise EquationError(f"the loop gain stays above 1 up to {high:.3g} Hz")
    low, high = math.log10(low), math.log10(high)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(response(found, 10 ** middle)) > 1:
            low = middle
        else:
            high = middle
    return 10 ** (0.5 * (low + high))


def loop(where, sizes_path=stage.SIZES, folder=tables.FOLDER):
    """DC gain, dominant pole, unity-gain frequency (Hz) and phase margin (degrees) of the replica loop."""
    found = parts(where, sizes_path, folder)
    dc_gain = float(abs(response(found, LOWEST)))

    poles, zeros = corner_poles(found)
    unity = crossing(found, LOWEST, HIGHEST)

    # The phase is unwrapped along a sweep, since the lag can pass 180 degrees
    sweep = np.logspace(math.log10(LOWEST), math.log10(unity), 400)
    phase = np.degrees(np.unwrap(np.angle(response(found, sweep))))
    return Loop(dc_gain, poles["vbp"], unity, 180.0 + float(phase[-1]), poles, zeros, found)


def least_margin(figures):
    """(corner name, phase margin) of the least margin over {corner name: Loop}."""
    return stage.worst(figures, "phase_margin")
