# ------------------------------------------------------------------
# spice.py : ngspice runs on the kit's combined models
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from kantri.netlist import number

LIBRARY = "libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "low", "high")
VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]@:]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"could not find a valid modelname|no such vector|unable to open|"
                     r"is not available or has zero length|\bfailed!|rhs .* invalid", re.I)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


class SpiceError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(root, "sky130A", LIBRARY)
    if not library.is_file():
        raise SpiceError(f"no model library at {library}")
    return library


def models(process, passive="nom", mismatch=False):
    """The .lib line of a process corner, with the passive corner swapped in when asked."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner '{process}' (one of {', '.join(PROCESSES)})")
    if passive not in PASSIVES:
        raise SpiceError(f"unknown passive corner '{passive}' (one of {', '.join(PASSIVES)})")
    library = kit_root()
    section = process + ("_mm" if mismatch else "")
    if passive == "nom":
        return f".lib {library} {section}\n"

    # The kit pairs its res and cap corners with typical devices only, so
    # the section is written out with the passive files replaced.
    text = library.read_text()
    body = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0] == ".include":
            name = words[1].strip("\"'")
            name = name.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
            name = name.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
            lines.append(f".include {library.parent / name}")
        elif words and words[0].startswith("."):
            lines.append(line)
    return "\n".join(lines) + "\n"


def run(body, folder, process="tt", temp=27.0, vdd=1.2, passive="nom", includes=(), timeout=600):
    """Run one deck in its own folder. Returns {name: value} of its 'name = value' lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    head = models(process, passive)
    head += f".temp {temp}\n.param vdd={vdd}\n"
    head += "".join(f'.include "{Path(path).resolve()}"\n' for path in includes)
    deck = folder / "deck.sp"
    deck.write_text(f"* kantri run at {process} {temp} C\n{head}{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "deck.out").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    return values(log)


def values(log):
    """{name: float} of every 'name = number' line; a later line wins."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            parsed = number(match[2])
            if parsed is not None:
                found[match[1].lower()] = parsed
    return found
