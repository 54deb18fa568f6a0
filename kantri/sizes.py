# ------------------------------------------------------------------
# sizes.py : sizes file against schematic and layout netlists
# ------------------------------------------------------------------

import tomllib
from collections import Counter
from pathlib import Path

from kantri.netlist import NetlistError, devices, number

KEYS = {"model": str, "w": (int, float), "l": (int, float), "units": int, "devices": int}

# Resistor bodies are compared by length, because the model fixes the width.
FIXED_WIDTH = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_xhigh_po_0p35": 0.35}


class SizesError(Exception):
    pass


def load(path, cell):
    """{group: {model, w, l, units, devices}} of one cell of a sizes file."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such sizes file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not readable as TOML ({error})") from None
    groups = table.get(cell)
    if not isinstance(groups, dict) or not groups:
        raise SizesError(f"{path}: no section [{cell}.*]")
    for name, group in groups.items():
        if not isinstance(group, dict):
            raise SizesError(f"{path}: {cell}.{name} is not a table")
        for key, kind in KEYS.items():
            if key not in group:
                raise SizesError(f"{path}: {cell}.{name} has no {key}")
            if not isinstance(group[key], kind) or isinstance(group[key], bool):
                raise SizesError(f"{path}: {cell}.{name}.{key} = {group[key]!r} has the wrong type")
        extra = set(group) - set(KEYS)
        if extra:
            raise SizesError(f"{path}: {cell}.{name} has unknown keys {sorted(extra)}")
        if group["w"] <= 0 or group["l"] <= 0 or group["units"] < 1 or group["devices"] < 1:
            raise SizesError(f"{path}: {cell}.{name} has a size or count that is not positive")
        fixed = FIXED_WIDTH.get(group["model"])
        if fixed is not None and abs(group["w"] - fixed) > 1e-9:
            raise SizesError(f"{path}: {cell}.{name}: {group['model']} is {fixed} um wide, not {group['w']}")
    return groups


def key(model, width, length):
    width = None if model in FIXED_WIDTH else round(width, 3)
    return (model, width, round(length, 3))


def expected(groups):
    """Counter of (model, w, l) units that the sizes file asks for."""
    units = Counter()
    for group in groups.values():
        units[key(group["model"], group["w"], group["l"])] += group["units"] * group["devices"]
    return units


def micron(value, what):
    """A width or length in um; numbers under 1e-3 are taken as metres."""
    parsed = number(value) if isinstance(value, str) else None
    if parsed is None or parsed <= 0:
        raise NetlistError(f"{what} = {value!r} is not a positive size")
    return parsed * 1e6 if parsed < 1e-3 else parsed


def found(path):
    """Counter of (model, w, l) units in a netlist, shorted dummies dropped."""
    units = Counter()
    for device in devices(path):
        if device.shorted:
            continue
        what = f"{path}:{device.line}: {device.name}"
        fixed = device.model in FIXED_WIDTH
        if "l" not in device.params or ("w" not in device.params and not fixed):
            raise NetlistError(f"{what} has no W or L")
        width = 0.0 if fixed else micron(device.params["w"], f"{what} w")
        length = micron(device.params["l"], f"{what} l")
        count = number(device.params.get("m", "1"))
        if count is None or count < 1 or count != int(count):
            raise NetlistError(f"{what} has m = {device.params.get('m')!r}")
        units[key(device.model, width, length)] += int(count)
    return units


def compare(sizes, cell, views):
    """Lines naming each size on which the sizes file and the views disagree."""
    want = expected(load(sizes, cell))
    have = {name: found(path) for name, path in views.items()}
    problems = []
    for unit in sorted(set(want).union(*have.values()), key=str):
        counts = {name: units.get(unit, 0) for name, units in have.items()}
        if any(count != want.get(unit, 0) for count in counts.values()):
            model, width, length = unit
            size = f"{model} w={width} l={length}" if width is not None else f"{model} l={length}"
            seen = ", ".join(f"{name} {count}" for name, count in counts.items())
            problems.append(f"{cell}: {size}: sizes file {want.get(unit, 0)} units, {seen}")
    return problems
