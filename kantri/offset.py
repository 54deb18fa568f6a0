# ------------------------------------------------------------------
# offset.py : input offset of one decision path after auto-zero
# ------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

from kantri import delay, pelgrom, sampling, sizes, spice, stage, tables

# Release timing and the disturbed start, from the architecture's
# operating phases (section 3.3) and overload figures (section 3.7)
T1_MINIMUM = 20e-9
AZ_MINIMUM = 1e-6
OVERLOAD = 0.56

# The common-source stage switches the first inverter at about vdd/2
SWITCH_LEVEL = 0.5

# Poly resistor mismatch in the kit (models_global.spice): the body and
# head coefficients, the head's sheet resistance, and the widths that
# the res_high_po model adds to the drawn strip
CARD = "continuous/models_global.spice"
HEAD_SHEET = 345.8312
HEAD_WIDTH = 0.1558
BODY_LENGTH = 0.247

# ec_bias: the current its amplifier runs on and the divider tap, in strips
BIAS_CURRENT = 1e-6
DIVIDER_TAP = (14, 48)


class OffsetError(Exception):
    pass


@dataclass
class Offset:
    corner: str
    systematic: float
    terms: dict
    sampled: dict
    settling: float
    gain: float
    converter_gain: float
    converter_rest: float
    switch_level: float
    taus: list = field(default_factory=list)
    injection: dict = field(default_factory=dict)

    @property
    def sigma(self):
        """Mismatch sigma at the input, the part the kit's Monte Carlo draws."""
        return math.sqrt(sum(value ** 2 for value in self.terms.values()))

    @property
    def sampled_sigma(self):
        """kT/C left at the input by the releases, which no transient draws."""
        return math.sqrt(sum(value ** 2 for value in self.sampled.values()))

    @property
    def design(self):
        """|mean| + 3 sigma with the settling residue, the figure held against the limit."""
        return (abs(self.systematic) + 3 * math.sqrt(self.sigma ** 2 + self.sampled_sigma ** 2)
                + self.settling)


# ==================================================================
# Kit data
# ==================================================================

@lru_cache(maxsize=None)
def resistor_coefficients(path=None):
    """(body, head) mismatch coefficients of res_high_po from the kit, per sqrt(um2) and sqrt(um)."""
    path = path or spice.kit_root().parent / CARD
    try:
        text = open(path).read()
    except OSError as error:
        raise OffsetError(f"can't read the kit's mismatch card {path}: {error}") from None
    found = {}
    for name in ("sw_mm_sky130_fd_pr__res_high_po", "sw_mm_sky130_fd_pr__res_generic_po_head"):
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise OffsetError(f"{path} has no {name}")
        found[name] = float(match[1])
    return found["sw_mm_sky130_fd_pr__res_high_po"], found["sw_mm_sky130_fd_pr__res_generic_po_head"]


def strip_sigma(load, strip_resistance, path=None):
    """Relative sigma of one poly strip: body and head drawn apart."""
    body, head = resistor_coefficients(path)
    head_resistance = HEAD_SHEET / (load["w"] + HEAD_WIDTH)
    body_resistance = strip_resistance - head_resistance
    if body_resistance <= 0:
        raise OffsetError(f"a strip of {strip_resistance:g} ohm is shorter than its head")
    spread = math.hypot(body_resistance * body / math.sqrt(load["w"] * (load["l"] + BODY_LENGTH)),
                        head_resistance * head / math.sqrt(load["w"] + HEAD_WIDTH))
    return spread / strip_resistance


def coefficient(coefficients, model, density):
    """Offset coefficient of a device in V m, read at its current density (A per um of width).

    The fit gives the gate-source difference of diode pairs at three
    densities; between them the coefficient is taken linear in log density.
    """
    try:
        entry = coefficients["devices"][model]
        points = sorted((pelgrom.DENSITY[model][level], entry[f"vgs_{level}"]["coefficient"])
                        for level in pelgrom.LEVELS)
    except (KeyError, TypeError):
        raise OffsetError(f"no offset coefficients for {model} in the Pelgrom fit") from None
    if not density > 0:
        raise OffsetError(f"current density {density:g} A/um of {model} is not positive")
    where = math.log(density)
    logs = [math.log(level) for level, _ in points]
    values = [value for _, value in points]
    if where <= logs[0]:
        value = values[0]
    elif where >= logs[-1]:
        value = values[-1]
    else:
        index = max(i for i in range(len(logs) - 1) if logs[i] <= where)
        share = (where - logs[index]) / (logs[index + 1] - logs[index])
        value = values[index] + share * (values[index + 1] - values[index])
    return value * 1e-9


def device_sigma(coefficients, group, current):
    """Threshold sigma of one device of a group carrying current, V: coefficient over sqrt(2 W L units)."""
    density = current / (group["w"] * group["units"])
    area = group["w"] * group["l"] * group["units"]
    return coefficient(coefficients, group["model"], density) / math.sqrt(2 * area * 1e-12)


# ==================================================================
# Converter
# ==================================================================

class Converter:
    """Small-signal model of the converter's pair, mirror and tail about its balance.

    The output co moves by gains["gp"] per volt on the pair's diode-side
    gate and gains["gn"] per volt on its output-side gate, and by
    gains["sc"], ["dc"] and ["co"] per ampere injected at the common
    source, the diode and the output. The two gate gains differ, because
    the two pair devices work at different drain voltages.
    """

    def __init__(self, where, groups, found, folder, vsg, gate=None, current=None):
        self.where = where
        self.pair, self.mirror, self.tail = groups["converter_pair"], groups["mirror"], groups["converter_tail"]
        self.pfet = tables.load("pfet_01v8_lvt", where.process, where.temp, folder)
        self.nfet = tables.load("nfet_01v8_lvt", where.process, where.temp, folder)
        self.diode = found.balance
        self.source = found.converter_source
        self.gate = found.points[2].node
        self.current = found.converter_current
        if gate is not None or current is not None:
            # Gates at another level or another tail current: the diode and
            # the common source settle again
            self.gate = self.gate if gate is None else gate
            self.current = self.current if current is None else current
            self.diode = delay.solve_diode(found.mirror, self.current / 2)
            self.source = stage.solve_source(self.pfet, self.current / 2 / self.pair["units"], self.pair["w"],
                                             self.pair["l"], self.gate, self.diode, where.vdd)
        self.vsg = vsg
        self.cache = {}

    def look(self, table, group, quantity, vgs, vds, vsb=0.0):
        return group["units"] * table.lookup(quantity, group["w"], group["l"], vgs, vds, vsb)

    def gains(self, output):
        if output in self.cache:
            return self.cache[output]
        if not tables.VDS[0] < output < self.source - tables.VDS[0]:
            raise OffsetError(f"{self.where.name}: converter output {output:.3f} V is outside its range")
        vdd, source, diode = self.where.vdd, self.source, self.diode
        sides = []
        for drain in (diode, output):
            point = (source - self.gate, source - drain, vdd - source)
            sides.append([self.look(self.pfet, self.pair, name, *point) for name in ("gm", "gds", "gmbs")])
        (gm_a, gds_a, gmb_a), (gm_b, gds_b, gmb_b) = sides
        gm_ma, gds_ma = (self.look(self.nfet, self.mirror, name, diode, diode) for name in ("gm", "gds"))
        gm_mb, gds_mb = (self.look(self.nfet, self.mirror, name, diode, output) for name in ("gm", "gds"))
        gds_t = self.look(self.pfet, self.tail, "gds", self.vsg, vdd - source)

        # Nodes: common source, diode, output. Each row is the current
        # balance of its node; the columns of right are the inputs.
        matrix = np.array([
            [gm_a + gds_a + gmb_a + gm_b + gds_b + gmb_b + gds_t, -gds_a, -gds_b],
            [gm_a + gds_a + gmb_a, -(gds_a + gm_ma + gds_ma), 0.0],
            [gm_b + gds_b + gmb_b, -gm_mb, -(gds_b + gds_mb)]])
        right = np.array([
            # gp     gn    sc    dc    co
            [gm_a, gm_b, 1.0, 0.0, 0.0],
            [gm_a, 0.0, 0.0, -1.0, 0.0],
            [0.0, gm_b, 0.0, 0.0, -1.0]])
        output_row = np.linalg.solve(matrix, right)[2]
        found = dict(zip(("gp", "gn", "sc", "dc", "co"), output_row))
        found["mirror_gm"], found["pair_gm"] = gm_mb, gm_b
        self.cache[output] = found
        return found

    def rest(self, stored_gate):
        """Output in unity-feedback auto-zero: gp at the stage 3 level, gn joined to co.

        From balance (both gates at stored_gate, co at the diode) gn follows
        co down to where they meet: co - diode = gains_gn * (co - stored_gate).
        """
        output = stored_gate
        for _ in range(30):
            previous = output
            slope = -self.gains((self.diode + output) / 2)["gn"]
            output = (self.diode + slope * stored_gate) / (1 + slope)
            if abs(output - previous) < 1e-7:
                return output
        raise OffsetError(f"{self.where.name}: the converter's auto-zero level did not settle")

    def swing(self, start, end):
        """Gate difference, half on each gate, that takes the output from start to end (Simpson)."""
        def slope(output):
            gains = self.gains(output)
            return (gains["gp"] - gains["gn"]) / 2

        middle = (start + end) / 2
        return (end - start) / 6 * (1 / slope(start) + 4 / slope(middle) + 1 / slope(end))

    def shift(self, rest, level, key, size=1.0):
        """Trip shift at the gates for a perturbation that moves co by gains[key] * size in both phases.

        In auto-zero it moves the rest level by K / (1 + An); at the trip the
        gates must then cover An times that, less what it does there itself.
        """
        held, trip = self.gains(rest), self.gains(level)
        moved = held[key] * size / (1 - held["gn"])
        return 2 * (-trip["gn"] * moved - trip[key] * size) / (trip["gp"] - trip["gn"])


def switch_level(where, groups, folder, vsg, level=SWITCH_LEVEL):
    """Converter output at which the common-source device carries its load unit with its drain at level vdd.

    vsg is the tail gate line's VSG, which the load unit copies.

    Returns (switching level, gm of the common-source device, gm of its load).
    """
    common, load = groups["common_source"], groups["common_source_load"]
    nfet = tables.load("nfet_01v8_lvt", where.process, where.temp, folder)
    pfet = tables.load("pfet_01v8_lvt", where.process, where.temp, folder)
    drain = level * where.vdd
    load_point = (load["w"], load["l"], vsg, where.vdd - drain, 0.0)
    current = load["units"] * pfet.lookup("id", *load_point)
    device = delay.Device(nfet, common["w"], common["l"], common["units"])
    if device(tables.VGS[-1], drain) < current:
        raise OffsetError(f"{where.name}: the common-source device can't carry its load")
    gate = stage.root(lambda vgs: device(vgs, drain) - current, tables.VGS[1], tables.VGS[-1])
    gm = common["units"] * nfet.lookup("gm", common["w"], common["l"], gate, drain, 0.0)
    return gate, gm, load["units"] * pfet.lookup("gm", *load_point)


# ==================================================================
# Offset
# ==================================================================

def stage_output(point, pair, tail, load, where, folder, coefficients, strip, vsg):
    """Sigma of one output level of an auto-zeroed stage, V, from its pair, tail and loads.

    Each side is a diode in auto-zero: Vs - R I = VSG(I) + e, the sides
    sharing the tail. One output moves by R/(2r) of each pair threshold
    (r = R + 1/gm), by R/2 of the tail's current error, and by its own
    load's error.
    """
    pfet = tables.load("pfet_01v8_lvt", where.process, where.temp, folder)
    r = point.load + 1 / point.gm
    half = point.tail_current / 2
    tail_gm = tail["units"] * pfet.lookup("gm", tail["w"], tail["l"], vsg, where.vdd - point.source, 0.0)
    pair_sigma = device_sigma(coefficients, pair, half)
    tail_sigma = device_sigma(coefficients, tail, point.tail_current)
    load_sigma = point.load * strip / math.sqrt(load["units"])
    share = point.load / (2 * r)
    return math.sqrt(2 * (share * pair_sigma) ** 2 + (point.load * tail_gm / 2 * tail_sigma) ** 2
                     + (half * share * load_sigma) ** 2 + (half * (1 - share) * load_sigma) ** 2)


def offset(where, sizes_path=stage.SIZES, folder=tables.FOLDER, coefficients=None, tail_length=None,
           capacitor_scale=1.0, t1=T1_MINIMUM, az_time=AZ_MINIMUM, disturbance=OVERLOAD):
    """Input offset of one path at a corner: systematic trip, mismatch sigma by group, kT/C and settling.

    Every figure is in V at the path's input. The capacitor-cut fault is
    capacitor_scale = 0.1 and the stage 1 tail fault tail_length = 2 L.
    The settling term starts from the input's differential disturbance
    (V) at the start of an auto-zero of az_time, with t1 between releases.
    """
    if coefficients is None:
        try:
            coefficients = pelgrom.load()
        except pelgrom.PelgromError as error:
            raise OffsetError(str(error)) from None
    if not t1 > 0 or not az_time > 0 or disturbance < 0:
        raise OffsetError(f"release delay {t1:g} s and auto-zero time {az_time:g} s must be positive, "
                          f"and the disturbance {disturbance:g} V not negative")
    try:
        found = delay.path_points(where, sizes_path, folder, tail_length=tail_length,
                                  capacitor_scale=capacitor_scale)
    except delay.DelayError as error:
        raise OffsetError(str(error)) from None
    groups = sizes.load(sizes_path, "ec_path")
    preamp = sizes.load(sizes_path, "ec_preamp")
    pfet = tables.load("pfet_01v8_lvt", where.process, where.temp, folder)
    resistor = tables.Resistor(where.process, where.passive, folder)

    # Gain from the input to the converter's gates: Cin onto stage 1's
    # gates, then each stage and its coupling divider
    one = found.points[0]
    cin = capacitor_scale * stage.mim(preamp["cin"], where.passive)
    pair1 = preamp["pair"]
    gate1 = pair1["units"] * pfet.lookup("cgg", pair1["w"], pair1["l"], one.source - one.gate,
                                         one.source - one.node, where.vdd - one.source)
    ahead = [cin / (cin + gate1)]
    for point, coupling in zip(found.points, found.coupling):
        ahead.append(ahead[-1] * point.gain * coupling)
    gain = ahead[-1]

    # Systematic trip: the converter rests near the stage 3 level and must
    # reach the common-source stage's switching level after release. Every
    # tail copies the VSG of the tail gate line.
    vsg = stage.tail_gate(where, sizes_path, folder)
    converter = Converter(where, groups, found, folder, vsg)
    three = found.points[2]
    rest = converter.rest(three.node)
    level, common_gm, load_gm = switch_level(where, groups, folder, vsg)
    systematic = converter.swing(rest, level) / gain
    trip = converter.gains(level)
    through = 2 / (trip["gp"] - trip["gn"])

    # Mismatch, each term at the converter's gates then over the gain. A
    # pair threshold acts as its gate moved; a mirror threshold as current
    # into its drain node; the tail's as current into the common source;
    # the common-source stage and its load move the switching level.
    strip = strip_sigma(groups["stage3_load"], resistor.resistance(groups["stage3_load"]["l"], where.temp))
    three_level = stage_output(three, groups["stage3_pair"], groups["stage3_tail"], groups["stage3_load"], where,
                               folder, coefficients, strip, vsg)
    half = converter.current / 2
    pair_sigma = device_sigma(coefficients, groups["converter_pair"], half)
    mirror_sigma = device_sigma(coefficients, groups["mirror"], half)
    tail = groups["converter_tail"]
    tail_gm = converter.look(pfet, tail, "gm", converter.vsg, where.vdd - converter.source)
    load_current = groups["common_source_load"]["units"] * found.unit
    common_sigma = device_sigma(coefficients, groups["common_source"], load_current)
    load_sigma = device_sigma(coefficients, groups["common_source_load"], load_current)
    resting = converter.gains(rest)

    # The stage 3 level moves both converter gates, and so its common
    # source and its gains; a change of every current moves that level,
    # the converter's current and the switching level together. Both are
    # taken as differences of the whole trip.
    step = 0.005
    swings = []
    for sign in (1, -1):
        moved = Converter(where, groups, found, folder, vsg, gate=three.node + sign * step)
        swings.append(moved.swing(moved.rest(moved.gate), level))
    level_slope = (swings[0] - swings[1]) / (2 * step)
    share = 0.02
    moved = Converter(where, groups, found, folder, vsg, gate=three.node * (1 + share),
                      current=converter.current * (1 + share))
    current_slope = (moved.swing(moved.rest(moved.gate), level + share * load_current / common_gm)
                     - converter.swing(rest, level)) / share
    terms = {
        "stage1": 0.0,
        "stage2": 0.0,
        "stage3": abs(level_slope) * three_level / gain,
        "converter_pmos": math.sqrt(
            (converter.shift(rest, level, "gp") * pair_sigma) ** 2
            + (converter.shift(rest, level, "gn") * pair_sigma) ** 2
            + (converter.shift(rest, level, "sc", tail_gm) * device_sigma(coefficients, tail, converter.current)) ** 2
            + (through * load_gm / common_gm * load_sigma) ** 2) / gain,
        "converter_nmos": math.sqrt(
            (converter.shift(rest, level, "dc", resting["mirror_gm"]) * mirror_sigma) ** 2
            + (converter.shift(rest, level, "co", resting["mirror_gm"]) * mirror_sigma) ** 2
            + (through * common_sigma) ** 2) / gain,
        "output": 0.0,
        "bias": abs(current_slope) * bias_spread(where, sizes_path, folder, coefficients, vsg) / gain,
    }

    # Settling. A residue x left on stage 1's gates when it releases makes
    # its output jump by (1 + A1) x. Each later stage absorbs the step in
    # front of it but for exp(-t1 / tau) of it, which it passes on when it
    # releases in turn, and what the converter has not absorbed stays.
    taus, held = settling_taus(where, found, groups, preamp, cin, gate1, converter, rest, sizes_path, folder,
                               capacitor_scale)
    residue = disturbance * math.exp(-az_time / taus[0])
    settling = residue * (1 + one.gain) / one.gain * math.exp(-t1 * sum(1 / tau for tau in taus[1:]))

    # kT/C of each release, on both gates of a stage, left over the later
    # stages' absorption and referred through the gain ahead of the stage
    sampled = {}
    names = ("stage1", "stage2", "stage3", "converter")
    for index, name in enumerate(names):
        noise = math.sqrt(2) * sampling.kt_c(where.temp, held[index])
        sampled[name] = noise * math.exp(-t1 * sum(1 / tau for tau in taus[index + 1:])) / ahead[index]

    # Charge injection of each stage's switches on its gates as they open,
    # common to both gates; its mismatch is not in the kit's Monte Carlo
    switches = (preamp["switch"], groups["stage2_switch"], groups["stage3_switch"], groups["converter_switch"])
    nodes = [point.node for point in found.points] + [rest]
    injection = {name: sampling.injection(where, switch, node, capacitance, folder)
                 for name, switch, node, capacitance in zip(names, switches, nodes, held)}

    return Offset(where.name, systematic, terms, sampled, settling, gain, -resting["gn"], rest, level, taus,
                  injection)


def bias_spread(where, sizes_path, folder, coefficients, tail_vsg):
    """Relative sigma of the unit current from the mismatch inside ec_bias.

    The loop holds the replica top at the divider tap plus its amplifier's
    offset, so the unit current moves with that offset over the tap, with
    the tap's and the replica's strips, and with the replica tail's
    threshold, which every tail sees through vbp.
    """
    groups = sizes.load(sizes_path, "ec_bias")
    pfet = tables.load("pfet_01v8_lvt", where.process, where.temp, folder)
    nfet = tables.load("nfet_01v8_lvt", where.process, where.temp, folder)
    bias = stage.replica(where, sizes_path, folder)
    strip = strip_sigma(groups["replica_load"], bias.strip)

    # Amplifier: the input pair splits ibias, and each mirror load takes
    # all but 1/29 of its side at about 0.3 V across every device
    side = BIAS_CURRENT / 2
    vds = 0.3
    inputs, load = groups["input"], groups["load"]
    vsg = stage.solve_gate(pfet, side / inputs["units"], inputs["w"], inputs["l"], vds)
    input_gm = inputs["units"] * pfet.lookup("gm", inputs["w"], inputs["l"], vsg, vds, 0.0)
    taken = side * 28 / 29
    load_device = delay.Device(nfet, load["w"], load["l"], load["units"])
    vgs = stage.root(lambda value: load_device(value, vds) - taken, tables.VGS[1], tables.VGS[-1])
    load_gm = load["units"] * nfet.lookup("gm", load["w"], load["l"], vgs, vds, 0.0)
    amplifier = math.sqrt(2 * device_sigma(coefficients, inputs, side) ** 2
                          + 2 * (load_gm / input_gm * device_sigma(coefficients, load, taken)) ** 2)

    # Replica tail at the unit current, the stage 1 tails' VSD
    tail = groups["replica_tail"]
    tail_gm = tail["units"] * pfet.lookup("gm", tail["w"], tail["l"], tail_vsg,
                                          where.vdd - bias.reference - tail_vsg, 0.0)
    tap, total = DIVIDER_TAP
    divider = strip * math.sqrt((1 - tap / total) ** 2 / tap + (tap / total) ** 2 / (total - tap))
    return math.sqrt((amplifier / bias.reference) ** 2 + divider ** 2
                     + strip ** 2 / groups["replica_load"]["units"]
                     + (tail_gm / bias.unit_current * device_sigma(coefficients, tail, bias.unit_current)) ** 2)


def settling_taus(where, found, groups, preamp, cin, gate1, converter, rest, sizes_path, folder, capacitor_scale):
    """Time constants of the four auto-zero loops and the capacitance each stores on.

    A stage in gate-drain auto-zero settles its gate as C (Ron + Ro) / (1 + A),
    with Ro = A / gm its output resistance. From stage 2 on the coupling
    capacitor also charges through the output of the released stage ahead.
    """
    pfet = tables.load("pfet_01v8_lvt", where.process, where.temp, folder)
    taus, held = [], []
    cells = [("ec_preamp", "switch", preamp["pair"], cin),
             ("ec_path", "stage2_switch", groups["stage2_pair"],
              capacitor_scale * stage.mim(groups["cc"], where.passive)),
             ("ec_path", "stage3_switch", groups["stage3_pair"],
              capacitor_scale * stage.mim(groups["cc3"], where.passive))]
    for index, (cell, switch, pair, capacitor) in enumerate(cells):
        point = found.points[index]
        gate = (gate1 if index == 0 else pair["units"] * pfet.lookup(
            "cgg", pair["w"], pair["l"], point.source - point.gate, point.source - point.node,
            where.vdd - point.source))
        on = stage.switch_resistance(where, point.node, sizes_path, folder, cell=cell, group=switch)
        tau = (capacitor + gate) * (on + point.gain / point.gm) / (1 + point.gain)
        if index:
            before = found.points[index - 1]
            tau += capacitor * before.gain / before.gm
        taus.append(tau)
        held.append(capacitor + gate)
    cc4 = capacitor_scale * stage.mim(groups["cc4"], where.passive)
    pair = groups["converter_pair"]
    point = (pair["w"], pair["l"], converter.source - converter.gate, converter.source - rest,
             where.vdd - converter.source)
    gate = pair["units"] * pfet.lookup("cgg", *point)
    on = stage.switch_resistance(where, rest, sizes_path, folder, cell="ec_path", group="converter_switch")
    loop = -converter.gains(rest)["gn"]
    output = loop / converter.gains(rest)["pair_gm"]
    three = found.points[2]
    taus.append(cc4 * three.gain / three.gm + (cc4 + gate) * (on + output) / (1 + loop))
    held.append(cc4 + gate)
    return taus, held


def worst(where_list, **options):
    """(corner name, Offset) of the greatest design figure over the corners."""
    found = {where.name: offset(where, **options) for where in where_list}
    name, _ = stage.worst({name: entry.design for name, entry in found.items()}, "design", least=False)
    return name, found[name]
