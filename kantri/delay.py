# ------------------------------------------------------------------
# delay.py : delay of one decision path from the tables
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from kantri import sizes, stage, tables

START = 50e-3
OVERDRIVE = 10e-3
LOAD = 0.5e-12
HORIZON = 200e-9
STEP = 2e-12

GROUPS = ("cc", "cc3", "cc4", "converter_pair", "converter_tail", "mirror", "converter_switch", "common_source",
          "common_source_load", "park", "inverter1_n", "inverter1_p", "inverter2_n", "inverter2_p", "inverter3_n",
          "inverter3_p")

class DelayError(Exception):
    pass


@dataclass
class Delay:
    rise: float
    fall: float
    stages: list
    coupling: list
    timelines: list

    @property
    def slower(self):
        return max(self.rise, self.fall)


class Device:
    """Drain current of one device on a VGS x VDS grid at zero body bias, for fast use in the ODE."""

    def __init__(self, table, w, l, units):
        self.vgs = np.array(tables.VGS)
        self.vds = np.array(tables.VDS)
        grid = np.meshgrid(self.vgs, self.vds, indexing="ij")
        self.current = units * table.lookup("id", w, l, grid[0], grid[1], 0.0)
        self.table, self.w, self.l, self.units = table, w, l, units

    def __call__(self, vgs, vds):
        if vds <= 0:
            return 0.0
        scale = 1.0
        if vds < self.vds[0]:
            # Triode near zero drain voltage: the current falls with VDS
            scale, vds = vds / self.vds[0], self.vds[0]
        vgs = min(max(vgs, self.vgs[0]), self.vgs[-1])
        vds = min(vds, self.vds[-1])
        row = min(int((vgs - self.vgs[0]) / (self.vgs[1] - self.vgs[0])), self.vgs.size - 2)
        column = min(int(np.searchsorted(self.vds, vds)) - 1, self.vds.size - 2)
        column = max(column, 0)
        across = (vgs - self.vgs[row]) / (self.vgs[row + 1] - self.vgs[row])
        down = (vds - self.vds[column]) / (self.vds[column + 1] - self.vds[column])
        corners = self.current[row:row + 2, column:column + 2]
        value = ((1 - across) * ((1 - down) * corners[0, 0] + down * corners[0, 1])
                 + across * ((1 - down) * corners[1, 0] + down * corners[1, 1]))
        return scale * float(value)

    def gate(self, vgs, vds):
        """Intrinsic gate capacitance with both overlaps."""
        return self.units * sum(self.table.lookup(name, self.w, self.l, vgs, vds, 0.0)
                                for name in ("cgg", "cgdo", "cgso"))

    def drain(self, vds):
        """Drain junction with the gate-drain overlap."""
        return self.units * sum(self.table.lookup(name, self.w, self.l, 0.0, vds, 0.0) for name in ("capbd", "cgdo"))


def path(where, extra=(0.0, 0.0, 0.0), sizes_path=stage.SIZES, folder=tables.FOLDER, tail_length=None):
    """Rising and falling delay of the path from the delay bench's start, by integrating the
    cascade: three saturating single-pole stages, the converter's output slewing with its tail,
    the common-source stage against its load unit, and the inverters into 0.5 pF.

    extra is wiring capacitance added on each output of stages 1, 2 and 3.
    """
    found = path_points(where, sizes_path, folder, extra, tail_length)
    groups, points, coupling = found.groups, found.points, found.coupling
    balance, source = found.balance, found.converter_source
    converter, converter_current, converter_gm = groups["converter_pair"], found.converter_current, found.converter_gm
    mirror_device, unit = found.mirror, found.unit
    nfet = tables.load("nfet_01v8_lvt", where.process, where.temp, folder)
    pfet = tables.load("pfet_01v8_lvt", where.process, where.temp, folder)
    switch = tables.load("nfet_01v8", where.process, where.temp, folder)
    three = points[2]

    # Output nodes: converter, common-source stage and three inverters
    common = groups["common_source"]
    common_device = Device(nfet, common["w"], common["l"], common["units"])
    load_group = groups["common_source_load"]
    load_current = load_group["units"] * unit
    pull_up = tables.load("pfet_01v8", where.process, where.temp, folder)
    inverters = []
    for number in (1, 2, 3):
        n_group, p_group = groups[f"inverter{number}_n"], groups[f"inverter{number}_p"]
        inverters.append((Device(switch, n_group["w"], n_group["l"], n_group["units"]),
                          Device(pull_up, p_group["w"], p_group["l"], p_group["units"])))
    park = groups["park"]
    converter_switch = groups["converter_switch"]
    park_junction = Device(switch, park["w"], park["l"], park["units"]).drain(0.6)
    capacitance = {
        "converter": (mirror_device.drain(balance) + converter["units"] * pfet.lookup(
            "capbd", converter["w"], converter["l"], source - three.node, source - balance, where.vdd - source)
            + common_device.gate(balance, where.vdd / 2)
            + Device(switch, converter_switch["w"], converter_switch["l"], converter_switch["units"]).drain(0.6)),
        "common": (common_device.drain(where.vdd / 2) + park_junction
                   + Device(pfet, load_group["w"], load_group["l"], load_group["units"]).drain(0.6)),
    }
    gates = [down.gate(where.vdd / 2, where.vdd / 2) + up.gate(where.vdd / 2, where.vdd / 2)
             for down, up in inverters]
    drains = [down.drain(where.vdd / 2) + up.drain(where.vdd / 2) for down, up in inverters]
    capacitance["common"] += gates[0]
    nodes = [drains[0] + gates[1], drains[1] + gates[2], drains[2] + LOAD]

    gains = [point.gain for point in points]
    swings = [point.tail_current * point.load for point in points]
    taus = [point.tau for point in points]
    high = source

    def slope(time, state, sign):
        first, second, third, output, common_node, one, two, out = state
        drive = sign * OVERDRIVE
        inputs = [drive, coupling[0] * first, coupling[1] * second]
        rates = [(swing * math.tanh(gain * value / swing) - level) / tau
                 for value, level, gain, swing, tau in zip(inputs, (first, second, third), gains, swings, taus)]
        steer = converter_current * math.tanh(converter_gm * coupling[2] * third / converter_current)
        if (output >= high and steer > 0) or (output <= 0 and steer < 0):
            steer = 0.0
        rates.append(steer / capacitance["converter"])
        pull = common_device(output, common_node)
        rates.append((load_current * min(1.0, (where.vdd - common_node) / 0.1) - pull) / capacitance["common"])
        previous = common_node
        for (down, up), node, level in zip(inverters, nodes, (one, two, out)):
            rates.append((up(where.vdd - previous, where.vdd - level) - down(previous, level)) / node)
            previous = level
        return rates

    delays, timelines = [], []
    for sign in (1, -1):
        start = [swing * math.tanh(-sign * gain * START / swing) for gain, swing in zip(gains[:1], swings[:1])]
        for index in (1, 2):
            value = coupling[index - 1] * start[-1]
            start.append(swings[index] * math.tanh(gains[index] * value / swings[index]))
        output = 0.0 if sign > 0 else high
        common_node = where.vdd if sign > 0 else 0.0
        one, two, out = (0.0, where.vdd, 0.0) if sign > 0 else (where.vdd, 0.0, where.vdd)
        state = start + [output, common_node, one, two, out]

        crossings, time, level = {}, 0.0, np.array(state)
        names = ("stage 1", "stage 2", "stage 3", "converter", "common source", "inverter 1", "inverter 2", "out")
        marks = [0.0, 0.0, 0.0, balance, where.vdd / 2, where.vdd / 2, where.vdd / 2, where.vdd / 2]
        while time < HORIZON:
            first = np.array(slope(time, level, sign))
            guess = level + STEP * first
            after = level + STEP / 2 * (first + np.array(slope(time + STEP, guess, sign)))
            for index, name in enumerate(names):
                if name not in crossings and (level[index] - marks[index]) * (after[index] - marks[index]) <= 0 \
                        and level[index] != after[index]:
                    share = (marks[index] - level[index]) / (after[index] - level[index])
                    crossings[name] = time + share * STEP
            time, level = time + STEP, after
            if "out" in crossings:
                break
        if "out" not in crossings:
            raise DelayError(f"{where.name}: the output never crossed vdd/2 within {HORIZON * 1e9:g} ns "
                             f"({'rising' if sign > 0 else 'falling'} edge)")
        delays.append(crossings["out"])
        timelines.append(crossings)
    return Delay(delays[0], delays[1], points, coupling, timelines)


@dataclass
class Points:
    groups: dict
    points: list
    coupling: list
    balance: float
    converter_source: float
    converter_current: float
    converter_gm: float
    mirror: Device
    unit: float


def path_points(where, sizes_path=stage.SIZES, folder=tables.FOLDER, extra=(0.0, 0.0, 0.0), tail_length=None,
                capacitor_scale=1.0):
    """Stages 1 to 3 of the path, each loaded by the next one's gates through its coupling capacitor,
    and the converter at balance, where the mirror diode sets the common-source stage's switching level.

    capacitor_scale multiplies Cc, Cc3 and Cc4 (the capacitor-cut fault).
    """
    if not capacitor_scale > 0:
        raise DelayError(f"capacitor scale {capacitor_scale:g} is not positive")
    groups = sizes.load(sizes_path, "ec_path")
    missing = [name for name in GROUPS if name not in groups]
    if missing:
        raise DelayError(f"{sizes_path}: no group ec_path.{missing[0]}")
    nfet = tables.load("nfet_01v8_lvt", where.process, where.temp, folder)
    pfet = tables.load("pfet_01v8_lvt", where.process, where.temp, folder)
    unit = stage.replica(where, sizes_path, folder).unit_current

    converter, mirror = groups["converter_pair"], groups["mirror"]
    converter_current = groups["converter_tail"]["units"] * unit
    mirror_device = Device(nfet, mirror["w"], mirror["l"], mirror["units"])
    balance = solve_diode(mirror_device, converter_current / 2)

    later = [("ec_path", "stage3_", groups["cc4"]), ("ec_path", "stage2_", groups["cc3"]),
             ("ec_preamp", "", groups["cc"])]
    three = stage.stage(where, cell="ec_path", prefix="stage3_", sizes_path=sizes_path, folder=folder)
    source = stage.solve_source(pfet, converter_current / 2 / converter["units"], converter["w"], converter["l"],
                                three.node, balance, where.vdd)
    bias = (converter["w"], converter["l"], source - three.node, source - balance, where.vdd - source)
    gate = converter["units"] * pfet.lookup("cgg", *bias)
    converter_gm = converter["units"] * pfet.lookup("gm", *bias)
    points, coupling = [], []
    for (cell, prefix, capacitor), wiring in zip(later, reversed(extra)):
        series = capacitor_scale * stage.mim(capacitor, where.passive)
        loaded = stage.stage(where, load_capacitance=series * gate / (series + gate) + wiring, cell=cell,
                             prefix=prefix, sizes_path=sizes_path, folder=folder,
                             tail_length=tail_length if cell == "ec_preamp" else None)
        points.insert(0, loaded)
        coupling.insert(0, series / (series + gate))
        pair = groups[f"{prefix}pair"] if prefix else sizes.load(sizes_path, "ec_preamp")["pair"]
        gate = pair["units"] * pfet.lookup("cgg", pair["w"], pair["l"], loaded.source - loaded.node,
                                           loaded.source - loaded.node, where.vdd - loaded.source)
    return Points(groups, points, coupling, balance, source, converter_current, converter_gm, mirror_device, unit)


def solve_diode(device, current):
    low, high = device.vgs[1], device.vgs[-1]
    if device(high, high) < current:
        raise DelayError(f"the diode carries less than {current * 1e9:.1f} nA at {high:g} V")
    return stage.root(lambda vgs: device(vgs, vgs) - current, low, high)
