# ------------------------------------------------------------------
# pelgrom.py : mismatch coefficients from pair Monte Carlo
# ------------------------------------------------------------------

import json
import math
import os
import shutil
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from kantri import spice, tables

FOLDER = Path("build/pelgrom")
COEFFICIENTS = "coefficients.json"
PAIRS = 200
MINIMUM_PAIRS = 30
MINIMUM_GEOMETRIES = 3
SEED = 1000

# W and L in um: W L from 0.5 to 50 um2 at W/L of 2 and of 1/2
GEOMETRIES = ((1.0, 0.5), (2.0, 1.0), (4.0, 2.0), (10.0, 5.0),
              (0.5, 1.0), (1.0, 2.0), (2.0, 4.0), (5.0, 10.0))

# Drain current per square (W/L = 1) of each level. The pair level is the
# stage 1 pair of W8 (2.2 uA in W 10 um L 0.5 um).
LEVELS = ("weak", "pair", "strong")
DENSITY = {
    "sky130_fd_pr__nfet_01v8_lvt": {"weak": 2e-9, "pair": 1.1e-7, "strong": 20e-6},
    "sky130_fd_pr__pfet_01v8_lvt": {"weak": 1e-9, "pair": 1.1e-7, "strong": 5e-6},
}

# The kit's own figure, sw_mm_vth0 times sqrt(2) for a pair, in mV um
KIT_AVT = {"sky130_fd_pr__nfet_01v8_lvt": 7.7, "sky130_fd_pr__pfet_01v8_lvt": 15.4}


class PelgromError(Exception):
    pass


@dataclass
class Fit:
    coefficient: float
    interval: float
    sigmas: dict
    samples: int

    def record(self):
        return {"coefficient": self.coefficient, "interval_95": self.interval,
                "sigmas": {f"{w:g}x{l:g}": sigma for (w, l), sigma in sorted(self.sigmas.items())},
                "pairs": self.samples}


# ==================================================================
# Monte Carlo
# ==================================================================

def deck(name, geometry, pairs, seed):
    """Diode-connected pairs fed from one reference, so every level is one alter.

    The mismatch is drawn while the netlist is read, so the seed is an
    option of the deck; 'set rndseed' in .spiceinit does not reach it.
    """
    device = tables.device(name)
    if device.name not in DENSITY:
        raise PelgromError(f"no current levels for {device.name} (one of {', '.join(DENSITY)})")
    w, l = geometry
    sign = device.polarity
    area, perimeter = w * tables.DIFFUSION, 2 * (w + tables.DIFFUSION)
    lines = [f"* kantri pelgrom {device.name} W {w:g} L {l:g}", spice.models("tt", mismatch=True).rstrip(),
             ".temp 27", f".option seed={int(seed)}", "iref 0 r dc 1u", "vsense r 0 0"]
    for index in range(2 * pairs):
        lines.append(f"f{index} 0 g{index} vsense {sign * w / l:g}")
        lines.append(f"x{index} g{index} g{index} 0 0 {device.name} w={w:g} l={l:g} nf=1 "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    saves = [f"v(g{index})" for index in range(2 * pairs)]
    saves += [f"@m.x{index}.m{device.name}[{quantity}]" for index in range(2 * pairs) for quantity in ("vth", "gm")]
    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 24]) for start in range(0, len(saves), 24)]
    for level in LEVELS:
        lines += [f"alter iref dc={DENSITY[device.name][level]:g}", "op", f"write {level}.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(folder, name, geometry, pairs):
    """Per pair: gate-source difference at each level, vth difference and the two-level split."""
    device = tables.device(name)
    found = {}
    for level in LEVELS:
        vectors = spice.read_raw(Path(folder) / f"{level}.raw")
        try:
            gate = np.array([vectors[f"v(g{index})"][0] for index in range(2 * pairs)])
            threshold, gm = (np.array([pick(vectors, f"@m.x{index}.m{device.name}[{quantity}]")
                                       for index in range(2 * pairs)]) for quantity in ("vth", "gm"))
        except (KeyError, IndexError) as error:
            raise PelgromError(f"{folder}/{level}.raw has no {error}") from None
        gate, threshold = np.abs(gate), np.abs(threshold)
        found[f"vgs_{level}"] = gate[0::2] - gate[1::2]
        found[f"vth_{level}"] = threshold[0::2] - threshold[1::2]
        found[f"over_{level}"] = DENSITY[device.name][level] * geometry[0] / geometry[1] / gm
    for key, value in found.items():
        if not np.all(np.isfinite(value)):
            raise PelgromError(f"{folder}: {key} holds values that are not finite")

    # VGS moves with -I/gm per unit of d(beta)/beta, so the weak and strong
    # levels split the threshold and current-factor parts of each pair.
    weak, strong = found["vgs_weak"], found["vgs_strong"]
    lever_weak = np.mean(found["over_weak"].reshape(-1, 2), axis=1)
    lever_strong = np.mean(found["over_strong"].reshape(-1, 2), axis=1)
    found["beta"] = (weak - strong) / (lever_strong - lever_weak)
    found["vt"] = weak + lever_weak * found["beta"]
    return {key: value for key, value in found.items() if not key.startswith("over_")}


def pick(vectors, key):
    for form in (key, f"v({key})", f"i({key})"):
        if form in vectors:
            return vectors[form][0]
    raise KeyError(key)


def run_geometry(name, geometry, pairs, seed, folder):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    path = folder / "deck.sp"
    path.write_text(deck(name, geometry, pairs, seed))
    spice.execute(path, timeout=3600)
    samples = parse(folder, name, geometry, pairs)
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return samples


# ==================================================================
# Fit
# ==================================================================

def fit(samples):
    """A of sigma = A / sqrt(W L) by weighted least squares, with its 95 % interval.

    samples maps (W, L) in um to the per-pair differences of one kind.
    Each sigma is weighted by its own standard error, sigma / sqrt(2 (n - 1)).
    """
    if len(samples) < MINIMUM_GEOMETRIES:
        raise PelgromError(f"{len(samples)} geometries; a fit needs at least {MINIMUM_GEOMETRIES}")
    sigmas, rows = {}, []
    for geometry in sorted(samples):
        values = np.asarray(samples[geometry], dtype=float)
        w, l = geometry
        if values.ndim != 1 or values.size < MINIMUM_PAIRS:
            raise PelgromError(f"geometry W {w:g} L {l:g} has {values.size} pairs; at least {MINIMUM_PAIRS} are needed")
        if not np.all(np.isfinite(values)):
            raise PelgromError(f"geometry W {w:g} L {l:g} holds values that are not finite")
        sigma = float(np.std(values, ddof=1))
        if sigma <= 1e-9 * max(1.0, float(np.max(np.abs(values)))):
            raise PelgromError(f"geometry W {w:g} L {l:g}: every pair is the same, so mismatch is not acting")
        sigmas[geometry] = sigma
        rows.append((1 / math.sqrt(w * l), sigma, sigma / math.sqrt(2 * (values.size - 1))))
    x, y, error = (np.array(column) for column in zip(*rows))
    weight = 1 / error**2
    coefficient = float(np.sum(weight * x * y) / np.sum(weight * x**2))
    interval = float(1.96 / math.sqrt(np.sum(weight * x**2)))
    return Fit(coefficient, interval, sigmas, min(np.asarray(value).size for value in samples.values()))


# ==================================================================
# Build
# ==================================================================

def build(names=tuple(DENSITY), pairs=PAIRS, folder=FOLDER, jobs=None, report=print):
    devices = [tables.device(name).name for name in names]
    for name in devices:
        if name not in DENSITY:
            raise PelgromError(f"no current levels for {name} (one of {', '.join(DENSITY)})")
    if pairs < MINIMUM_PAIRS:
        raise PelgromError(f"{pairs} pairs a geometry; at least {MINIMUM_PAIRS} are needed")
    spice.kit_root()
    if shutil.which("ngspice") is None:
        raise PelgromError("ngspice is not on PATH")

    folder = Path(folder)
    tasks, keys = {}, {}
    for name in devices:
        for index, geometry in enumerate(GEOMETRIES):
            seed = SEED + 100 * list(DENSITY).index(name) + index
            run = folder / "runs" / name / f"w{geometry[0]:g}_l{geometry[1]:g}"
            label = f"{name} W {geometry[0]:g} L {geometry[1]:g}"
            tasks[label] = partial(run_geometry, name, geometry, pairs, seed, run)
            keys[label] = (name, geometry)
    started = time.monotonic()
    found, failures = spice.parallel(tasks, jobs, "pelgrom", report, (PelgromError,))
    if failures:
        raise PelgromError(f"{len(failures)} of {len(tasks)} runs failed; the first: {failures[0]}")
    results = {name: {} for name in devices}
    for label, samples in found.items():
        name, geometry = keys[label]
        results[name][geometry] = samples

    record = {"pairs": pairs, "seed": SEED, "corner": "tt_mm, 27 C", "devices": {}}
    for name in devices:
        kinds = {kind: fit({geometry: samples[kind] for geometry, samples in results[name].items()})
                 for kind in ("vth_pair", "vgs_weak", "vgs_pair", "vgs_strong", "vt", "beta")}
        entry = {kind: value.record() for kind, value in kinds.items()}
        for kind in entry:
            scale = 100 if kind == "beta" else 1e3
            entry[kind]["coefficient"] *= scale
            entry[kind]["interval_95"] *= scale
            entry[kind]["sigmas"] = {key: sigma * scale for key, sigma in entry[kind]["sigmas"].items()}
            entry[kind]["unit"] = "% um" if kind == "beta" else "mV um"
        entry["avt"] = entry["vth_pair"]["coefficient"]
        entry["offset"] = entry["vgs_pair"]["coefficient"]
        entry["kit_avt"] = KIT_AVT[name]
        record["devices"][name] = entry
    write(folder / COEFFICIENTS, record)
    return record, time.monotonic() - started


def write(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.partial")
    temporary.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    os.replace(temporary, path)


def load(folder=FOLDER):
    """The fitted coefficients, as the offset equations read them."""
    path = Path(folder) / COEFFICIENTS
    if not path.is_file():
        raise PelgromError(f"no coefficients at {path}; fit them with 'kantri pelgrom'")
    try:
        record = json.loads(path.read_text())
        for name, entry in record["devices"].items():
            if not (entry["avt"] > 0 and entry["offset"] > 0):
                raise ValueError(f"{name} has a coefficient that is not positive")
    except (ValueError, KeyError, TypeError) as error:
        raise PelgromError(f"garbled coefficients file {path}: {error}") from None
    return record
