# ------------------------------------------------------------------
# spice.py : ngspice runs on the kit's combined models
# ------------------------------------------------------------------

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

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
    """The include lines of a process corner, with the passive corner swapped in when asked."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner '{process}' (one of {', '.join(PROCESSES)})")
    if passive not in PASSIVES:
        raise SpiceError(f"unknown passive corner '{passive}' (one of {', '.join(PASSIVES)})")
    library = kit_root()
    section = process + ("_mm" if mismatch else "")

    # The section is written out file by file, because ngspice loads the
    # kit that way in a fraction of a second against several through .lib.
    # The kit pairs its res and cap corners with typical devices only, so
    # the passive files are swapped in here.
    text = library.read_text()
    found = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SpiceError(f"{library} has no section {section}")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if words and words[0] == ".include":
            name = words[1].strip("\"'")
            if passive != "nom":
                name = name.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
                name = name.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
            path = library.parent / name
            if not path.is_file():
                raise SpiceError(f"corner file {path} is missing")
            lines.append(f".include {path}")
        elif words and words[0].startswith("."):
            lines.append(line)
    return "\n".join(lines) + "\n"


def deck_body(path):
    """A bench deck without its title line and .end, ready for run()."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def run(body, folder, process="tt", temp=27.0, vdd=1.2, passive="nom", includes=(), timeout=600):
    """Run one deck in its own folder. Returns {name: value} of its 'name = value' lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = models(process, passive)
    head += f".temp {temp}\n.param vdd={vdd}\n"
    head += "".join(f'.include "{Path(path).resolve()}"\n' for path in includes)
    deck = folder / "deck.sp"
    deck.write_text(f"* kantri run at {process} {temp} C\n{head}{body}\n.end\n")
    return values(execute(deck, timeout))


def execute(deck, timeout=600):
    """Run a written deck in its own folder, one thread. Returns the log; any failure raises."""
    deck = Path(deck)
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    deck.with_suffix(".out").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    return log


def read_raw(path):
    """{vector name: array} of an ngspice binary raw file holding one real plot."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"can't read raw file {path}: {error}") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    header = content[:marker].decode(errors="replace").splitlines()
    fields, names = {}, []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[index + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: the header has no variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise SpiceError(f"{path}: complex plots are not read")
    if len(names) != count:
        raise SpiceError(f"{path}: the header lists {len(names)} of {count} variables")
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise SpiceError(f"{path}: {len(data)} bytes of data, not {8 * count * points}; the file is cut short")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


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


def cores():
    """Cores this process may run on, which taskset and CI runners set below the machine's count."""
    return len(os.sched_getaffinity(0)) or 1


def parallel(tasks, jobs, tag, report, errors=()):
    """Run {label: callable} on a pool, a progress line each. Returns (results, failures)."""
    started = time.monotonic()
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs or cores()) as pool:
        futures = {pool.submit(task): label for label, task in tasks.items()}
        for done, future in enumerate(as_completed(futures), start=1):
            label = futures[future]
            try:
                results[label] = future.result()
                report(f"{tag}: [{done}/{len(tasks)}] {label} in {time.monotonic() - started:.1f} s")
            except (SpiceError,) + tuple(errors) as error:
                failures.append(f"{label}: {error}")
                report(f"{tag}: [{done}/{len(tasks)}] {label} FAILED: {error}")
    return results, failures
