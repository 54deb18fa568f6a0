# ------------------------------------------------------------------
# path.py : schematic netlist of one decision path
# ------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

from kantri import sizes

SIZES = Path("design/echo_comparator/sizes.toml")
PREAMP = Path("build/netlist/ec_preamp.spice")
CELL = "ec_path"
NAME = "ec_path_w8"
PORTS = ("vdd", "vss", "inp", "inn", "az1", "az2", "az3", "azc", "vbp", "out")
PREAMP_PORTS = ("vdd", "vss", "inp", "inn", "az", "vbp", "gp", "gn", "outp", "outn")

# Mismatch groups of the offset budget, each with the sizes groups it
# holds. Stage 1 is the whole ec_preamp cell and bias the whole ec_bias.
MISMATCH = {
    "stage1":         ("ec_preamp",),
    "stage2":         ("cc", "stage2_pair", "stage2_tail", "stage2_load", "stage2_switch"),
    "stage3":         ("cc3", "stage3_pair", "stage3_tail", "stage3_load", "stage3_switch"),
    "converter_pmos": ("cc4", "converter_pair", "converter_tail", "converter_switch", "common_source_load"),
    "converter_nmos": ("mirror", "common_source"),
    "output":         ("park", "inverter1_n", "inverter1_p", "inverter2_n", "inverter2_p", "inverter3_n",
                       "inverter3_p"),
    "bias":           ("ec_bias",),
}

# A group's mismatch is switched off by a very large mult: the kit divides
# every mismatch draw by its square root, while m keeps the current.
QUENCH = "1e12"

# Drain and source diffusion of one finger, as the kit's xschem symbols write them
DIFFUSION = ("ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' "
             "pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' "
             "nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0")


class PathError(Exception):
    pass


def preamp_ports(path):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing; 'make netlist' builds it")
    header = re.search(r"^\.subckt\s+ec_preamp\s+(.*)$", path.read_text(), re.M | re.I)
    if not header:
        raise PathError(f"{path} has no subcircuit ec_preamp")
    return tuple(header[1].split())


def quenched(text):
    """A cell's netlist text with the mismatch of every device switched off."""
    text = re.sub(r"\bmult=[0-9.eE+-]+", f"mult={QUENCH}", text)
    return re.sub(r"^(X\S+ .*sky130_fd_pr__cap_mim_m3_1 .*)$", rf"\1 mult={QUENCH}", text, flags=re.M)


class Writer:
    def __init__(self, groups, sizes_path, quench=()):
        self.groups = groups
        self.sizes_path = sizes_path
        self.lines = []
        self.placed = Counter()
        self.quench = {name for label in quench for name in MISMATCH[label]}

    def mult(self, group, units):
        return QUENCH if group in self.quench else units

    def group(self, name, kind):
        if name not in self.groups:
            raise PathError(f"{self.sizes_path}: no section [{CELL}.{name}]")
        group = self.groups[name]
        if kind not in group["model"]:
            raise PathError(f"{self.sizes_path}: {CELL}.{name} is {group['model']}, not a {kind}")
        self.placed[name] += 1
        return group

    def check(self):
        """Every group of the cell placed as many times as it has devices."""
        for name, group in self.groups.items():
            if self.placed[name] != group["devices"]:
                raise PathError(f"{self.sizes_path}: {CELL}.{name} asks for {group['devices']} devices, "
                                f"the path places {self.placed[name]}")

    def mos(self, name, group, drain, gate, source, body):
        kind = "pfet" if body == "vdd" else "nfet"
        size = self.group(group, kind)
        units = size["units"]
        self.lines.append(f"X{name} {drain} {gate} {source} {body} {size['model']} L={size['l']:g} "
                          f"W={size['w']:g} nf=1 {DIFFUSION} mult={self.mult(group, units)} m={units}")

    def capacitor(self, name, group, top, bottom):
        size = self.group(group, "cap_mim")
        units = size["units"]
        mult = f" mult={QUENCH}" if group in self.quench else ""
        self.lines.append(f"X{name} {top} {bottom} {size['model']} W={size['w']:g} L={size['l']:g} "
                          f"MF={units} m={units}{mult}")

    def resistor(self, name, group, top, bottom):
        size = self.group(group, "res_")
        strips = size["units"]
        nodes = [top] + [f"{name.lower()}_{index}" for index in range(1, strips)] + [bottom]
        for index in range(strips):
            self.lines.append(f"X{name}_{index} {nodes[index]} {nodes[index + 1]} vss {size['model']} "
                              f"L={size['l']:g} mult={self.mult(group, 1)} m=1")

    def stage(self, number, inp, inn, az, outp, outn):
        """A PMOS pair on poly loads, auto-zeroed by gate-drain switches, as ec_preamp."""
        prefix = f"stage{number}"
        source = f"s{number}"
        self.mos(f"T{number}", f"{prefix}_tail", source, "vbp", "vdd", "vdd")
        self.mos(f"P{number}A", f"{prefix}_pair", outn, inp, source, "vdd")
        self.mos(f"P{number}B", f"{prefix}_pair", outp, inn, source, "vdd")
        self.resistor(f"R{number}A", f"{prefix}_load", outn, "vss")
        self.resistor(f"R{number}B", f"{prefix}_load", outp, "vss")
        self.mos(f"S{number}A", f"{prefix}_switch", inp, az, outn, "vss")
        self.mos(f"S{number}B", f"{prefix}_switch", inn, az, outp, "vss")


def netlist(sizes_path=SIZES, preamp=PREAMP, quench=()):
    """SPICE text of subcircuit ec_path_w8, with the include of the stage 1 netlist ahead of it.

    quench names the mismatch groups whose mismatch is switched off; a
    quenched stage 1 is written out in full instead of included.
    """
    unknown = [label for label in quench if label not in MISMATCH]
    if unknown:
        raise PathError(f"unknown mismatch group '{unknown[0]}' (one of {', '.join(MISMATCH)})")
    try:
        groups = sizes.load(sizes_path, CELL)
    except sizes.SizesError as error:
        raise PathError(str(error)) from None
    found = preamp_ports(preamp)
    if found != PREAMP_PORTS:
        raise PathError(f"{preamp}: ec_preamp has ports {' '.join(found)}, not {' '.join(PREAMP_PORTS)}")
    writer = Writer(groups, sizes_path, quench)
    lines = writer.lines

    # Stage 1 and Cc
    lines.append("* stage 1")
    lines.append("Xstage1 vdd vss inp inn az1 vbp g1p g1n o1p o1n ec_preamp")
    writer.capacitor("CC_A", "cc", "g2p", "o1p")
    writer.capacitor("CC_B", "cc", "g2n", "o1n")

    # Stages 2 and 3
    lines.append("* stage 2")
    writer.stage(2, "g2p", "g2n", "az2", "o2p", "o2n")
    writer.capacitor("CC3_A", "cc3", "g3p", "o2p")
    writer.capacitor("CC3_B", "cc3", "g3n", "o2n")
    lines.append("* stage 3")
    writer.stage(3, "g3p", "g3n", "az3", "o3p", "o3n")
    writer.capacitor("CC4_A", "cc4", "g4p", "o3p")
    writer.capacitor("CC4_B", "cc4", "g4n", "o3n")

    # Converter. The output co rises with g4p. In auto-zero g4n follows co,
    # the inverting input, and g4p sits at o3p, so both gates rest at the
    # stage 3 level and Cc4 stores stage 3's offset with the converter's.
    lines.append("* converter")
    writer.mos("TC", "converter_tail", "sc", "vbp", "vdd", "vdd")
    writer.mos("PCA", "converter_pair", "dc", "g4p", "sc", "vdd")
    writer.mos("PCB", "converter_pair", "co", "g4n", "sc", "vdd")
    writer.mos("MDA", "mirror", "dc", "dc", "vss", "vss")
    writer.mos("MDB", "mirror", "co", "dc", "vss", "vss")
    writer.mos("SCA", "converter_switch", "g4p", "azc", "o3p", "vss")
    writer.mos("SCB", "converter_switch", "g4n", "azc", "co", "vss")

    # Common-source stage and park
    lines.append("* common source")
    writer.mos("MCS", "common_source", "cs", "co", "vss", "vss")
    writer.mos("TCS", "common_source_load", "cs", "vbp", "vdd", "vdd")
    writer.mos("SPARK", "park", "cs", "az3", "vss", "vss")

    # Output inverters
    lines.append("* output")
    for number, (node_in, node_out) in enumerate((("cs", "b1"), ("b1", "b2"), ("b2", "out")), start=1):
        writer.mos(f"IN{number}", f"inverter{number}_n", node_out, node_in, "vss", "vss")
        writer.mos(f"IP{number}", f"inverter{number}_p", node_out, node_in, "vdd", "vdd")

    writer.check()
    body = "\n".join(fold(line) for line in lines)
    stage1 = (quenched(Path(preamp).read_text()).rstrip() + "\n" if "stage1" in quench
              else f'.include "{Path(preamp).resolve()}"\n')
    return f"{stage1}.subckt {NAME} {' '.join(PORTS)}\n{body}\n.ends {NAME}\n"


def fold(line, width=100):
    """A long instance line split into '+' continuations at word breaks."""
    out, current = [], ""
    for word in line.split(" "):
        if current and len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)
