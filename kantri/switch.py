# ------------------------------------------------------------------
# switch.py : off-current of the auto-zero switch
# ------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from kantri import sizes, spice, tables
from kantri.stage import REFERENCE, SIZES, EquationError, thermal_voltage, worst

CARD = "continuous/models_fet.spice"
KELVIN = 273.15

# Lowest level of a stage 1 gate in a rail-to-rail overload
OVERLOAD = -0.21

# In hold the gate keeps its stored level while the output moves a few mV;
# 5 mV covers the node's spread over the corners (2.6 mV in run S2).
HOLD_SPLIT = 0.005

# The square-root body law is proved to 0.3 V of forward bias (the edge copy
# of tests/test_switch.py). Further on it runs ahead of the kit's device, whose
# body effect flattens as the body nears the surface potential.
FORWARD_LIMIT = 0.3

# The body and gate extensions are weak-inversion laws; a gate within this
# much of the table's threshold is refused rather than pushed through them.
OFF_MARGIN = 0.15


@dataclass(frozen=True)
class Junction:
    model: str
    bin: str
    area_density: float
    side_density: float
    gate_side_density: float
    emission: float
    exponent: float
    nominal: float
    gate_edge: float
    perimeter_mode: int


@dataclass
class Leak:
    current: float
    channel: float
    junction: float
    floor: float


# ==================================================================
# Card
# ==================================================================

def card_path():
    return spice.kit_root().parent / CARD


def card_number(parameters, name, default, where):
    text = parameters.get(name)
    if text is None:
        if default is None:
            raise EquationError(f"{where} has no {name}")
        return default
    try:
        return float(text)
    except ValueError:
        raise EquationError(f"{where}: {name} = {text} is an expression, not a number") from None


@lru_cache(maxsize=None)
def junction_card(model, w, l, path=None):
    """Junction parameters of the BSIM4 bin that holds a device of W and L in um."""
    path = Path(path) if path else card_path()
    try:
        text = path.read_text()
    except OSError as error:
        raise EquationError(f"can't read the kit's FET cards at {path}: {error}") from None
    found = re.search(rf"^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise EquationError(f"{path} has no subcircuit {model}")

    width, length = w * 1e-6, l * 1e-6
    for block in re.split(r"^\.model\s+", found[1], flags=re.M)[1:]:
        name = block.split()[0]
        body = " ".join(line.lstrip("+") for line in block.splitlines()[1:])
        parameters = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body)}
        where = f"{path.name}, {name}"
        edges = [card_number(parameters, key, None, where) * (1 - 1e-9) for key in ("lmin", "lmax", "wmin", "wmax")]
        if not (edges[0] <= length < edges[1] and edges[2] <= width < edges[3]):
            continue

        if card_number(parameters, "diomod", 1, where) != 1:
            raise EquationError(f"{where}: diomod is not 1, the only junction form written here")
        for source, drain in (("jss", "jsd"), ("jsws", "jswd"), ("jswgs", "jswgd"), ("njs", "njd"), ("xtis", "xtid")):
            if drain in parameters and parameters[drain] != parameters.get(source):
                raise EquationError(f"{where}: {drain} differs from {source}, and the drain junction is "
                                    "taken as the source's")

        # BSIM4's weffCJ; the W and L terms are in metres
        offset = next((key for key in ("dwj", "dwc", "wint") if key in parameters), "dwj")
        wln, wwn = card_number(parameters, "wln", 1, where), card_number(parameters, "wwn", 1, where)
        shrink = (card_number(parameters, offset, 0.0, where)
                  + card_number(parameters, "wlc", 0.0, where) / length ** wln
                  + card_number(parameters, "wwc", 0.0, where) / width ** wwn
                  + card_number(parameters, "wwlc", 0.0, where) / (length ** wln * width ** wwn))

        return Junction(model=model, bin=name,
                        area_density=card_number(parameters, "jss", 1e-4, where),
                        side_density=card_number(parameters, "jsws", 0.0, where),
                        gate_side_density=card_number(parameters, "jswgs", 0.0, where),
                        emission=card_number(parameters, "njs", 1.0, where),
                        exponent=card_number(parameters, "xtis", 3.0, where),
                        nominal=card_number(parameters, "tnom", 27.0, where),
                        gate_edge=width + card_number(parameters, "xw", 0.0, where) - 2 * shrink,
                        perimeter_mode=int(card_number(parameters, "permod", 1, where)))
    raise EquationError(f"{path}: no bin of {model} holds W {w:g} um L {l:g} um")


# ==================================================================
# Junction
# ==================================================================

def band_gap(kelvin):
    return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108.0)


def saturation_current(card, temp, w):
    """Reverse saturation current of one diffusion of one finger at temp in C.

    The diffusion is W x 0.29 um, as the kit's symbols write it. With
    permod 1 the card counts the gate edge in the perimeter and takes it
    off again, so the sidewall is 2 (W + 0.29) less the junction width.
    """
    area = w * tables.DIFFUSION * 1e-12
    perimeter = 2 * (w + tables.DIFFUSION) * 1e-6
    if card.perimeter_mode:
        perimeter = max(perimeter - card.gate_edge, 0.0)
    nominal, kelvin = card.nominal + KELVIN, temp + KELVIN
    exponent = (band_gap(nominal) / thermal_voltage(card.nominal) - band_gap(kelvin) / thermal_voltage(temp)
                + card.exponent * math.log(kelvin / nominal))
    scale = math.exp(exponent / card.emission)
    return (area * card.area_density + perimeter * card.side_density + card.gate_edge * card.gate_side_density) * scale


def junction_current(card, temp, w, voltage):
    """Current into a diffusion at voltage above the body, reverse positive."""
    return saturation_current(card, temp, w) * -math.expm1(-voltage / (card.emission * thermal_voltage(temp)))


# ==================================================================
# Channel
# ==================================================================

def channel_current(table, w, l, vgs, vds, vsb, temp):
    """Weak-inversion drain current, with VGS, VDS and VSB allowed below the table's grid.

    The table is read only at grid points nearest the bias. Below them the
    device's own weak-inversion laws carry the current, with slopes taken
    at those points: exp(VGS / n Vt) from gm/ID, (1 - exp(-VDS / Vt)) with
    the DIBL of the first two VDS steps, and a square-root body effect fitted
    to gmbs/ID at VSB 0 and 0.2 V. That is a model of the device, not the
    table's surface carried past its edge.
    """
    thermal = thermal_voltage(temp)
    gate, drain, body = max(vgs, tables.VGS[0]), max(vds, tables.VDS[0]), max(vsb, tables.VSB[0])

    threshold = table.lookup("vth", w, l, gate, drain, body)
    if vgs > threshold - OFF_MARGIN:
        raise EquationError(f"VGS {vgs:.3f} V is within {OFF_MARGIN:g} V of the threshold ({threshold:.3f} V); "
                            "the switch is not off")

    current = table.lookup("id", w, l, gate, drain, body)

    # Gate below the grid
    if vgs < gate:
        current *= math.exp(table.lookup("gm_id", w, l, gate, drain, body) * (vgs - gate))

    # Drain below the first step
    if vds < drain:
        first, second = tables.VDS[0], tables.VDS[1]
        ideal = -math.expm1(-second / thermal) / -math.expm1(-first / thermal)
        dibl = (math.log(table.lookup("id", w, l, gate, second, body)
                         / table.lookup("id", w, l, gate, first, body)) - math.log(ideal)) / (second - first)
        current *= -math.expm1(-vds / thermal) / -math.expm1(-first / thermal) * math.exp(dibl * (vds - first))

    # Body forward of the grid
    if vsb < body:
        step = tables.VSB[1]
        near = table.lookup("gmbs", w, l, gate, drain, 0.0) / table.lookup("id", w, l, gate, drain, 0.0)
        far = table.lookup("gmbs", w, l, gate, drain, step) / table.lookup("id", w, l, gate, drain, step)
        if not near > far > 0:
            raise EquationError(f"gmbs/ID of the table ({near:.3f}, {far:.3f} per V) does not fall with VSB, "
                                "so no square-root body effect fits it")
        potential = step / ((near / far) ** 2 - 1)
        if potential + vsb <= 0:
            raise EquationError(f"VSB {vsb:.3f} V is past the surface potential ({potential:.3f} V) of the table")
        factor = 2 * near * math.sqrt(potential)
        current *= math.exp(factor * (math.sqrt(potential) - math.sqrt(potential + vsb)))
    return current


# ==================================================================
# Off-current
# ==================================================================

def off_current(where, terminal, other, gate=0.0, body=0.0, floor=0.0, sizes_path=SIZES, folder=tables.FOLDER,
                cell="ec_preamp", card_file=None):
    """Current into one terminal of the open switch, from the source that holds it.

    Both ends of the channel and the terminal's own diffusion count. floor
    is a simulator's gmin, which it puts across each junction; give
    ngspice's 1e-12 S to compare with a bench, 0 for the device alone.
    """
    switch = sizes.load(sizes_path, cell)["switch"]
    w, l, units = switch["w"], switch["l"], switch["units"]
    low, high = min(terminal, other), max(terminal, other)
    for label, level in (("terminal", terminal), ("other terminal", other)):
        if body - level > FORWARD_LIMIT:
            raise EquationError(f"{label} at {level:.3f} V forward-biases its junction by {body - level:.3f} V; "
                                f"the switch equations hold to {FORWARD_LIMIT:g} V")
    if low - body > tables.VSB[-1]:
        raise EquationError(f"both terminals are above {body + tables.VSB[-1]:.3f} V (VSB {low - body:.3f} V), "
                            f"past the body effect the table holds")
    if high - low > tables.VDS[-1]:
        raise EquationError(f"the terminals are {high - low:.3f} V apart, past the table's VDS of {tables.VDS[-1]:g} V")

    table = tables.load(switch["model"], where.process, where.temp, folder)
    channel = 0.0
    if high > low:
        channel = channel_current(table, w, l, gate - low, high - low, low - body, where.temp)
        channel *= 1 if terminal == high else -1
    card = junction_card(switch["model"], w, l, card_file)
    junction = junction_current(card, where.temp, w, terminal - body)
    leak = floor * (terminal - body)
    return Leak(units * (channel + junction) + leak, units * channel, units * junction, leak)


def hold(where, node=None, other=None, floor=0.0, **options):
    """The held gate at node, the output HOLD_SPLIT below it, the switch's gate and body at vss."""
    node = REFERENCE * where.vdd if node is None else node
    other = node - HOLD_SPLIT if other is None else other
    return off_current(where, node, other, 0.0, 0.0, floor, **options)


def overload(where, level=OVERLOAD, node=None, floor=0.0, **options):
    """The gate pulled to level by an overload, the output at the node."""
    node = REFERENCE * where.vdd if node is None else node
    return off_current(where, level, node, 0.0, 0.0, floor, **options)


def worst_leak(leaks):
    """(corner name, amperes) of the largest leak over {corner name: Leak}."""
    return worst({name: abs(leak.current) for name, leak in leaks.items()}, "current", least=False)
