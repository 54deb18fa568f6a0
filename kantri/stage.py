# ------------------------------------------------------------------
# stage.py : replica, stage, headroom and switch equations
# ------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kantri import sizes, tables

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SIZES = Path("design/echo_comparator/sizes.toml")

# A strip of the load is an RC line grounded at its far end; seen from the
# driven end its own capacitance counts about one third toward the pole.
LINE_SHARE = 1 / 3

# Tap of the replica divider: 14 of 48 strips from vss
REFERENCE = 7 / 24
HEADROOM_EXTRA = 0.05


# MiM of the kit by cap corner: F/um2 and the um added to each side's
# drawn length (sw_cap_mim_ca and sw_cap_mim_dw of parameters_cap_*.spice)
MIM = {"nom":  (2.00e-15, 0.150),
       "high": (2.23e-15, 0.245),
       "low":  (1.78e-15, 0.055)}


class EquationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    passive: str


def corners(limits=tables.LIMITS):
    """The corners of the specification with their res corner."""
    try:
        found = tomllib.loads(Path(limits).read_text())["corner"]
        return [Corner(row["name"], row["process"], float(row["temp"]), float(row["vdd"]), row.get("res", "nom"))
                for row in found]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise EquationError(f"can't read the corners of {limits}: {error}") from None


def corner(name, limits=tables.LIMITS):
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise EquationError(f"unknown corner '{name}' (one of {', '.join(entry.name for entry in corners(limits))})")


def mim(group, passive):
    """Farads of a group of MiM squares at a cap corner."""
    if "cap_mim" not in group["model"]:
        raise EquationError(f"{group['model']} is not a MiM capacitor")
    if passive not in MIM:
        raise EquationError(f"unknown cap corner '{passive}' (one of {', '.join(MIM)})")
    area, growth = MIM[passive]
    return group["units"] * area * (group["w"] + growth) * (group["l"] + growth)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def headroom(temp):
    """4 kT/q + 50 mV, the least drain-source voltage of a tail or a pair."""
    return 4 * thermal_voltage(temp) + HEADROOM_EXTRA


# ==================================================================
# Replica loop
# ==================================================================

@dataclass
class Replica:
    unit_current: float
    reference: float
    strip: float
    replica_resistance: float


def replica(where, sizes_path=SIZES, folder=tables.FOLDER):
    """The unit current that the loop sets: the reference over the replica's strips.

    The loop holds the top of the replica at the divider tap, and the
    divider is of the same strip, so its ratio is exact at every corner.
    """
    groups = sizes.load(sizes_path, "ec_bias")
    load = groups["replica_load"]
    divider = groups["divider"]
    if load["l"] != divider["l"]:
        raise EquationError("the replica and the divider are not of the same strip")
    strip = tables.Resistor(where.process, where.passive, folder).resistance(load["l"], where.temp)
    return Replica(REFERENCE * where.vdd / (load["units"] * strip), REFERENCE * where.vdd, strip,
                   load["units"] * strip)


def tail_gate(where, sizes_path=SIZES, folder=tables.FOLDER):
    """VSG of vbp, from the replica tail carrying the unit current into its diode pair unit."""
    groups = sizes.load(sizes_path, "ec_bias")
    tail, pair = groups["replica_tail"], groups["replica_pair"]
    bias = replica(where, sizes_path, folder)
    pair_table = tables.load(pair["model"], where.process, where.temp, folder)
    top = solve_source(pair_table, bias.unit_current / pair["units"], pair["w"], pair["l"],
                       bias.reference, bias.reference, where.vdd)
    tail_table = tables.load(tail["model"], where.process, where.temp, folder)
    return solve_gate(tail_table, bias.unit_current / tail["units"], tail["w"], tail["l"], where.vdd - top)


def solve_gate(table, current, w, l, vsd):
    """VSG at which a PMOS with its body on its source carries current at vsd."""
    low, high = tables.VGS[1], tables.VGS[-1]
    if table.lookup("id", w, l, low, vsd, 0.0) > current or table.lookup("id", w, l, high, vsd, 0.0) < current:
        raise EquationError(f"no VSG carries {current * 1e9:.1f} nA in W {w:g} L {l:g} at VSD {vsd:.3f} V")
    return root(lambda vsg: table.lookup("id", w, l, vsg, vsd, 0.0) - current, low, high)


# ==================================================================
# Stage
# ==================================================================

@dataclass
class Stage:
    tail_current: float
    load: float
    node: float
    gate: float
    source: float
    gm: float
    gds: float
    capacitance: float
    gain: float
    tau: float
    bandwidth: float
    tail_margin: float
    pair_margin: float


def solve_source(table, current, w, l, gate, drain, vdd):
    """Source voltage of a PMOS pair device carrying current, by bisection.

    Every voltage is a magnitude into the table, so the device sees
    VSG = Vs - gate, VSD = Vs - drain and VSB = vdd - Vs.
    """
    def excess(source):
        return table.lookup("id", w, l, source - gate, source - drain, vdd - source) - current

    low = max(gate, drain + tables.VDS[0], vdd - tables.VSB[-1])
    high = min(vdd, gate + tables.VGS[-1])
    if not low < high or excess(low) > 0 or excess(high) < 0:
        raise EquationError(f"no source voltage between {low:.3f} V and {high:.3f} V carries "
                            f"{current * 1e9:.1f} nA in W {w:g} L {l:g}")
    return root(excess, low, high)


def root(function, low, high):
    from scipy.optimize import brentq

    return brentq(function, low, high, xtol=1e-7, maxiter=100)


def stage(where, load_capacitance=0.0, gate_shift=0.0, tail_current=None, tail_length=None, sizes_path=SIZES,
          folder=tables.FOLDER, cell="ec_preamp", prefix=""):
    """Operating point, gain and bandwidth of a PMOS pair on poly loads.

    The gates sit at the node that auto-zero leaves, I R, plus gate_shift
    (the common mode raised after release). load_capacitance is what the
    next stage puts on each output. Without a tail current the tail copies
    vbp, with its own length when tail_length is given (the fault case).
    The groups are <prefix>pair, tail, load and switch of the cell.
    """
    groups = sizes.load(sizes_path, cell)
    try:
        pair, tail, load, switch = (groups[prefix + name] for name in ("pair", "tail", "load", "switch"))
    except KeyError as error:
        raise EquationError(f"{sizes_path}: no group {cell}.{error.args[0]}") from None
    if tail_current is not None and tail_current <= 0:
        raise EquationError(f"tail current {tail_current:g} A is not positive")
    resistor = tables.Resistor(where.process, where.passive, folder)
    r_load = load["units"] * resistor.resistance(load["l"], where.temp)
    table = tables.load(pair["model"], where.process, where.temp, folder)

    def settle(current, gate):
        node = current / 2 * r_load
        gate = node if gate is None else gate
        return node, gate, solve_source(table, current / 2 / pair["units"], pair["w"], pair["l"], gate, node,
                                        where.vdd)

    if tail_current is None:
        # The tail copies vbp at its own VSD, which depends on the current it
        # sets. Auto-zero stores the gates at the node; the shift comes after.
        tail_table = tables.load(tail["model"], where.process, where.temp, folder)
        vsg = tail_gate(where, sizes_path, folder)
        stored = None
        for phase in ("az", "receive"):
            current = tail["units"] * replica(where, sizes_path, folder).unit_current
            for _ in range(30):
                node, gate, source = settle(current, None if phase == "az" else stored + gate_shift)
                previous, current = current, tail["units"] * tail_table.lookup(
                    "id", tail["w"], tail_length or tail["l"], vsg, where.vdd - source, 0.0)
                if abs(current - previous) < 1e-6 * current:
                    break
            if phase == "az":
                stored = current / 2 * r_load
        tail_current = current
        node, gate, source = settle(tail_current, stored + gate_shift)
    else:
        node, gate, source = settle(tail_current, None)
        if gate_shift:
            node, gate, source = settle(tail_current, node + gate_shift)
    point = (pair["w"], pair["l"], source - gate, source - node, where.vdd - source)
    gm = pair["units"] * table.lookup("gm", *point)
    gds = pair["units"] * table.lookup("gds", *point)

    # Drain junction and overlap of the pair, one third of the load strips,
    # the auto-zero switch's junction, and the next stage
    switch_table = tables.load(switch["model"], where.process, where.temp, folder)
    junction = switch_table.lookup("capbd", switch["w"], switch["l"], tables.VGS[0], tables.VDS[0],
                                   min(node, tables.VSB[-1]))
    capacitance = (pair["units"] * (table.lookup("capbd", *point) + table.lookup("cgdo", *point))
                   + LINE_SHARE * load["units"] * resistor.capacitance(load["l"], where.temp)
                   + switch["units"] * junction + load_capacitance)

    conductance = gds + 1 / r_load
    tau = capacitance / conductance
    limit = headroom(where.temp)
    return Stage(tail_current, r_load, node, gate, source, gm, gds, capacitance, gm / conductance, tau,
                 1 / (2 * math.pi * tau), where.vdd - source - limit, source - node - limit)


# ==================================================================
# Switch
# ==================================================================

def switch_resistance(where, node, sizes_path=SIZES, folder=tables.FOLDER, cell="ec_preamp", group="switch"):
    """On-resistance of an auto-zero switch closed at vdd with both ends at node.

    The body is at vss, so the switch carries VSB = node of body effect.
    """
    switch = sizes.load(sizes_path, cell)[group]
    table = tables.load(switch["model"], where.process, where.temp, folder)
    drop = tables.VDS[0]
    current = switch["units"] * table.lookup("id", switch["w"], switch["l"], where.vdd - node, drop, node)
    return drop / current


def worst(figures, key, least=True):
    """(corner name, figure) of the least (or greatest) figure over {corner name: figure object}."""
    if not figures:
        raise EquationError("no corners to pick a worst from")
    values = {name: getattr(figure, key) if not isinstance(figure, (int, float)) else figure
              for name, figure in figures.items()}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EquationError(f"corner {name}: {key} = {value!r} is not a number")
    pick = min if least else max
    name = pick(sorted(values), key=lambda entry: values[entry])
    return name, values[name]
