# ------------------------------------------------------------------
# test_symbol.py : symbols against their schematics' subcircuits
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design/echo_comparator"
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")


def pins(symbol):
    """[(name, x, y)] of a symbol's pins, in the order that it netlists them."""
    found = []
    for line in symbol.read_text().splitlines():
        if match := PIN.match(line):
            x = (float(match[1]) + float(match[3])) / 2
            y = (float(match[2]) + float(match[4])) / 2
            found.append((match[5], x, y))
    return found


def bench_netlist(symbol, folder):
    """Netlist of a schematic that places the symbol once, each pin on a net of its own name."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=xdut}}"]
    for index, (name, x, y) in enumerate(pins(symbol)):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab=net_{name}}}")
    (folder / "bench.sch").write_text("\n".join(lines) + "\n")
    (folder / "home" / ".xschem").mkdir(parents=True)
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem/xschemrc")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile", str(rc),
                    "-o", str(folder), "-N", "bench.spice", str(folder / "bench.sch")],
                   cwd=folder, env={**os.environ, "HOME": str(folder / "home")}, capture_output=True, timeout=120)
    # xschem exits non-zero when a net has one pin, as every net here has,
    # so the netlist itself is what is judged.
    return (folder / "bench.spice").read_text()


def instance_nets(cell, symbol, folder):
    assert shutil.which("xschem"), "xschem is not on PATH"
    netlist = ROOT / f"build/netlist/{cell}.spice"
    assert netlist.is_file(), "run make netlist first"
    ports = re.search(rf"^\.subckt {cell} (.*)$", netlist.read_text(), re.M)[1].split()
    instance = re.search(rf"^xdut (.*) {cell}\s*$", bench_netlist(symbol, folder), re.M | re.I)
    assert instance, "the bench netlist has no instance of the symbol"
    return instance[1].split(), [f"net_{port}" for port in ports]


@pytest.mark.parametrize("cell", ["ec_preamp", "ec_bias"])
def test_symbol_pins_follow_the_subcircuit(cell, tmp_path):
    found, wanted = instance_nets(cell, DESIGN / f"{cell}.sym", tmp_path)
    assert found == wanted


def test_swapped_symbol_pins_are_seen(tmp_path):
    text = (DESIGN / "ec_preamp.sym").read_text()
    text = text.replace("{name=outp dir=out}", "{name=swap dir=out}")
    text = text.replace("{name=outn dir=out}", "{name=outp dir=out}").replace("{name=swap dir=out}", "{name=outn dir=out}")
    (tmp_path / "ec_preamp.sym").write_text(text)
    found, wanted = instance_nets("ec_preamp", tmp_path / "ec_preamp.sym", tmp_path)
    assert found != wanted
