# ------------------------------------------------------------------
# netlist.py : device records from flat SPICE netlists
# ------------------------------------------------------------------

import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)
    line: int = 0

    @property
    def shorted(self):
        return len(set(self.nets)) == 1


def number(text):
    """A SPICE number with an optional scale suffix, or None."""
    match = NUMBER.match(text.strip().strip("'\""))
    if not match:
        return None
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """(line number, text) with '+' continuations joined and comments dropped."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number_}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number_, line))
    return joined


def devices(path, prefix="sky130_fd_pr__"):
    """Every instance of a kit device in a flat netlist (subcircuit bodies included)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    found = []
    for line_number, line in logical_lines(path.read_text(errors="replace")):
        if not line[0].lower() == "x":
            continue
        try:
            words = shlex.split(line, posix=True)
        except ValueError as error:
            raise NetlistError(f"{path}:{line_number}: unreadable instance ({error})") from None
        models = [index for index, word in enumerate(words) if word.startswith(prefix)]
        if not models:
            continue
        at = models[0]
        params = {}
        for word in words[at + 1:]:
            if "=" not in word:
                raise NetlistError(f"{path}:{line_number}: '{word}' after the model is not name=value")
            key, value = word.split("=", 1)
            params[key.lower()] = value
        if "=" in "".join(words[1:at]) or at < 3:
            raise NetlistError(f"{path}:{line_number}: instance {words[0]} has no terminal list")
        found.append(Device(words[0], words[at], words[1:at], params, line_number))
    return found


# ==================================================================
# Loop break
# ==================================================================

def break_gate(text, cell, net, model, port):
    """The netlist with the gate of one device moved from net to a new port.

    The device is the one instance of model inside subcircuit cell whose
    gate is on net and whose drain and source are not shorted to it.
    The new port is added at the end of the subcircuit's port list, after
    net itself where net was an inner node, so a bench can drive that
    gate apart from net and read the loop gain round the break. None or
    several such devices is an error.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    header = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if header is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            header = index
        elif header is not None and words[0].lower() == ".ends":
            end = index
            break
    if header is None or end is None:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    ports = lines[header].split()[2:]
    if port in ports:
        raise NetlistError(f"subcircuit {cell} already has a port {port}")

    chosen = []
    for index in range(header + 1, end):
        words = lines[index].split()
        if not words or words[0][0].lower() != "x" or model not in words:
            continue
        at = words.index(model)
        terminals = words[1:at]
        if len(terminals) != 4:
            raise NetlistError(f"instance {words[0]} of {model} has {len(terminals)} terminals, not 4")
        drain, gate, source, _ = terminals
        if gate == net and net not in (drain, source) and drain != source:
            chosen.append(index)
    if len(chosen) != 1:
        raise NetlistError(f"{len(chosen)} instances of {model} in {cell} have their gate on {net}; one is needed")

    words = lines[chosen[0]].split()
    words[2] = port
    lines[chosen[0]] = " ".join(words)
    lines[header] += f" {port}" if net in ports else f" {net} {port}"
    return "\n".join(lines) + "\n"
