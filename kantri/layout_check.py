# ------------------------------------------------------------------
# layout_check.py : guard rings and pair dummies on cell GDS
# ------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kantri import sizes

# ==================================================================
# Layers
# ==================================================================
# GDS layer and datatype of sky130A, as in the PDK KLayout layer
# properties (libs.tech/klayout/tech/sky130A.lyp).

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "rpoly": (66, 13),
    "licon": (66, 44),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

# Poly resistor bodies (poly.res) are cut out of the poly wiring, so
# that no resistor reads as a short. The stack stops at met3 because
# via3 also lands on the MiM top plate, and without capm it would short
# every Cin. A dummy tied only through met4 therefore reads as active.
CONDUCTORS = ["poly_wire", "source_drain", "ntap", "ptap", "li1", "met1", "met2", "met3"]
CUTS = {
    "licon": ["poly_wire", "source_drain", "ntap", "ptap", "li1"],
    "mcon":  ["li1", "met1"],
    "via":   ["met1", "met2"],
    "via2":  ["met2", "met3"],
}

GDS_HEADER = b"\x00\x06\x00\x02"
CONFIG_KEYS = ("pairs", "nmos")

# Source and drain are probed in a strip this many database units wide
# along each edge of a gate.
PROBE_DEPTH = 2


class LayoutCheckError(Exception):
    pass


# ==================================================================
# Gates
# ==================================================================

@dataclass(frozen=True)
class Gate:
    box: db.Box
    along_x: bool | None
    in_nwell: bool
    dummy: bool

    @property
    def length(self):
        return self.box.width() if self.along_x else self.box.height()

    @property
    def width(self):
        return self.box.height() if self.along_x else self.box.width()

    @property
    def along(self):
        """Twice the centre along the row, so that it stays an integer."""
        return self.box.left + self.box.right if self.along_x else self.box.bottom + self.box.top

    @property
    def across(self):
        if self.along_x:
            return self.box.bottom, self.box.top
        return self.box.left, self.box.right


def micron(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    return f"({micron((box.left + box.right) / 2, dbu)}, {micron((box.bottom + box.top) / 2, dbu)}) um"


def side_strips(box):
    depth = PROBE_DEPTH
    return {
        "x": [db.Box(box.left - depth, box.bottom, box.left, box.top),
              db.Box(box.right, box.bottom, box.right + depth, box.top)],
        "y": [db.Box(box.left, box.bottom - depth, box.right, box.bottom),
              db.Box(box.left, box.top, box.right, box.top + depth)],
    }


def find_gates(regions, netlist, dbu):
    """Every gate of the cell, with its channel direction and whether its
    gate, source and drain are one net. A gate that is not a rectangle
    gets no direction."""
    gates = []
    for polygon in regions["gate"].each():
        box = polygon.bbox()
        in_nwell = not (db.Region(box) & regions["nwell"]).is_empty()
        if not polygon.is_box():
            gates.append(Gate(box, None, in_nwell, False))
            continue
        gate_net = netlist.probe_net(regions["poly_wire"], box.center())
        if gate_net is None:
            raise LayoutCheckError(f"no poly net found on the gate at {where(box, dbu)}")

        axes, nets = [], []
        for axis, strips in side_strips(box).items():
            pieces = [piece for strip in strips for piece in (regions["source_drain"] & db.Region(strip)).each()]
            if not pieces:
                continue
            axes.append(axis)
            for piece in pieces:
                net = netlist.probe_net(regions["source_drain"], piece.bbox().center())
                if net is None:
                    raise LayoutCheckError(f"no source or drain net found beside the gate at {where(box, dbu)}")
                nets.append(net.cluster_id)

        along_x = {("x",): True, ("y",): False}.get(tuple(axes))
        dummy = bool(nets) and all(net == gate_net.cluster_id for net in nets)
        gates.append(Gate(box, along_x, in_nwell, dummy))
    return gates


def group_gates(gates, label, group, dbu):
    """The gates drawn at the size and polarity of one sizes.toml group."""
    model = group["model"]
    if "pfet" in model:
        pmos = True
    elif "nfet" in model:
        pmos = False
    else:
        raise LayoutCheckError(f"{label}: {model} is not a transistor")
    width = round(group["w"] / dbu)
    length = round(group["l"] / dbu)

    chosen = []
    for gate in gates:
        if gate.in_nwell != pmos:
            continue
        if gate.along_x is None:
            if sorted((gate.box.width(), gate.box.height())) == sorted((width, length)):
                raise LayoutCheckError(f"{label}: the gate at {where(gate.box, dbu)} is not a rectangle with "
                                       "source and drain on two opposite sides")
            continue
        if (gate.width, gate.length) == (width, length):
            chosen.append(gate)
    if not chosen:
        polarity = "PMOS" if pmos else "NMOS"
        raise LayoutCheckError(f"{label}: no {polarity} gate of w {group['w']} l {group['l']} found in the layout")
    return chosen


# ==================================================================
# Rings
# ==================================================================

def enclosures(gates, taps):
    """For each merged tap polygon with a hole, the indices of the gates
    inside its holes."""
    # Corner-only contacts are kept apart, so that four bars that just
    # touch at their corners do not count as a closed ring.
    found = []
    for polygon in taps.merged(True, 0).each():
        if polygon.holes() == 0:
            continue
        holes = db.Region(polygon).holes()
        found.append({index for index, gate in enumerate(gates) if (db.Region(gate.box) - holes).is_empty()})
    return found


def ring_findings(gates, taps, kind, single):
    found = enclosures(gates, taps)
    held = set().union(*found)
    missing = len(gates) - len(held)
    if missing:
        return [f"no closed {kind} ring around {missing} gate" + ("s" if missing > 1 else "")]
    if single and not any(len(indices) == len(gates) for indices in found):
        return [f"no single {kind} ring holds all {len(gates)} gates"]
    return []


# ==================================================================
# Rows and dummies
# ==================================================================

def rows(gates):
    """Gates grouped into rows along their channel, each row in order
    along its length and the rows in order across."""
    found = []
    for along_x in (True, False):
        line = sorted((gate for gate in gates if gate.along_x is along_x), key=lambda gate: gate.across)
        row, reach = [], None
        for gate in line:
            low, high = gate.across
            if row and low < reach:
                row.append(gate)
                reach = max(reach, high)
                continue
            if row:
                found.append(row)
            row, reach = [gate], high
        if row:
            found.append(row)
    return [sorted(row, key=lambda gate: gate.along) for row in found]


def row_findings(row, dbu):
    across, along = ("y", "x") if row[0].along_x else ("x", "y")
    low = min(gate.across[0] for gate in row)
    high = max(gate.across[1] for gate in row)
    name = f"row at {across}={micron((low + high) / 2, dbu)} um"
    if all(gate.dummy for gate in row):
        return [f"{name} holds no active gate"]

    lines = []
    for gate in [row[0]] if len(row) == 1 else [row[0], row[-1]]:
        if not gate.dummy:
            lines.append(f"{name} ends in an active gate at {along}={micron(gate.along / 2, dbu)} um")
    return lines


# ==================================================================
# Inputs
# ==================================================================

def load_config(path):
    """{cell: {"pairs": [group], "nmos": [group]}} of a layout check file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such layout check configuration")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LayoutCheckError(f"{path}: not readable as TOML ({error})") from None
    if not table:
        raise LayoutCheckError(f"{path}: names no cell")

    config = {}
    for cell, entry in table.items():
        if not isinstance(entry, dict):
            raise LayoutCheckError(f"{path}: {cell} is not a table")
        extra = set(entry) - set(CONFIG_KEYS)
        if extra:
            raise LayoutCheckError(f"{path}: [{cell}] has unknown keys {sorted(extra)}")
        config[cell] = {}
        for key in CONFIG_KEYS:
            names = entry.get(key, [])
            if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
                raise LayoutCheckError(f"{path}: [{cell}] {key} is not a list of group names")
            config[cell][key] = names
        if not any(config[cell].values()):
            raise LayoutCheckError(f"{path}: [{cell}] names no group")
    return config


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise LayoutCheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: not readable as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutCheckError(f"{path}: needs exactly one top cell, has {len(tops)} ({names})")
    return layout, tops[0]


def flat_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    regions["poly_wire"] = regions["poly"] - regions["rpoly"]
    regions["source_drain"] = regions["diff"] - regions["poly"]
    regions["gate"] = regions["poly"] & regions["diff"]
    regions["ntap"] = regions["tap"] & regions["nsdm"]
    regions["ptap"] = regions["tap"] & regions["psdm"]
    return regions


def extract(regions, cell, dbu):
    netlist = db.LayoutToNetlist(cell, dbu)
    for name in CONDUCTORS + list(CUTS):
        netlist.register(regions[name], name)
    for name in CONDUCTORS:
        netlist.connect(regions[name])
    for cut, layers in CUTS.items():
        netlist.connect(regions[cut])
        for layer in layers:
            netlist.connect(regions[cut], regions[layer])
    netlist.extract_netlist()
    return netlist


# ==================================================================
# Check of one cell
# ==================================================================

def check(gds, config, sizes_path):
    """(cell, finding lines) of one GDS against its configuration table."""
    layout, top = read_gds(gds)
    cell = top.name
    if cell not in config:
        raise LayoutCheckError(f"{gds}: cell {cell} has no table in the layout check configuration")
    groups = sizes.load(sizes_path, cell)
    for name in config[cell]["pairs"] + config[cell]["nmos"]:
        if name not in groups:
            raise LayoutCheckError(f"{cell}: group {name} is not in {sizes_path}")

    dbu = layout.dbu
    regions = flat_regions(layout, top)
    netlist = extract(regions, cell, dbu)
    gates = find_gates(regions, netlist, dbu)

    findings = []
    for name in config[cell]["pairs"]:
        chosen = group_gates(gates, f"{cell}: {name}", groups[name], dbu)
        pmos = "pfet" in groups[name]["model"]
        kind, taps = ("n-tap", regions["ntap"]) if pmos else ("p-tap", regions["ptap"])
        lines = ring_findings(chosen, taps, kind, single=True)
        for row in rows(chosen):
            lines += row_findings(row, dbu)
        findings += [f"{cell}: {name}: {line}" for line in lines]

    for name in config[cell]["nmos"]:
        if "nfet" not in groups[name]["model"]:
            raise LayoutCheckError(f"{cell}: {name}: {groups[name]['model']} is not an NMOS device")
        chosen = group_gates(gates, f"{cell}: {name}", groups[name], dbu)
        lines = ring_findings(chosen, regions["ptap"], "p-tap", single=False)
        findings += [f"{cell}: {name}: {line}" for line in lines]
    return cell, findings
