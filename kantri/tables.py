# ------------------------------------------------------------------
# tables.py : gm/ID tables of the kit devices and load resistor
# ------------------------------------------------------------------

import io
import json
import math
import os
import shutil
import time
import tomllib
import zipfile
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from kantri import spice

FOLDER = Path("build/tables")
LIMITS = Path("signoff/echo_comparator.limits.toml")
FORMAT = 3


class TableError(Exception):
    pass


# ==================================================================
# Grid
# ==================================================================
# The kit fits each device piece by piece in W, and id per um bends
# inside a piece and jumps at its edges (by up to 42 % at ss_cold), so
# widths are never interpolated. Each device holds the per-finger widths
# that the engine may choose, one or two in each piece it uses, and a
# lookup at any other width is refused.

# Edges of the kit's width pieces (wmin and wmax of models_fet.spice)
PIECES = {
    "sky130_fd_pr__nfet_01v8_lvt": (0.42, 1.0, 3.0, 5.0, 7.0),
    "sky130_fd_pr__pfet_01v8_lvt": (0.42, 0.55, 1.0, 3.0, 5.0, 7.0),
    "sky130_fd_pr__nfet_01v8":     (0.42, 0.55, 1.0, 3.0, 5.0, 7.0),
    "sky130_fd_pr__pfet_01v8":     (0.42, 0.55, 1.0, 3.0, 5.0, 7.0),
}

# The plan's lengths (0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0 and 4.0 um) step
# too far for weak inversion at ss_cold, where the reverse short-channel
# rise of vth bends log(id) against L (12 % at L 0.6 um between 0.5 and
# 0.7 um), and the kit's bins kink at their edges. Lengths are added
# inside each bin and at the PMOS bin edge of 1.5 um.
LENGTHS = (0.35, 0.42, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.4, 1.5, 1.7, 2.0, 2.5, 3.0, 3.5, 4.0)
SHORT_LENGTHS = (0.15, 0.165, 0.18, 0.2, 0.22, 0.25, 0.3)
SWITCH_LENGTHS = SHORT_LENGTHS + LENGTHS
PULL_UP_LENGTHS = SHORT_LENGTHS + (0.35, 0.42, 0.5)
VGS = tuple(round(0.01 * step, 2) for step in range(121))
VDS = (0.01, 0.025, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)
GROUNDED_VSB = (0.0, 0.2, 0.4)
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 85.0, 125.0)

NOISE_VGS = tuple(round(0.1 * step, 1) for step in range(2, 13))
NOISE_VSB = (0.0, 0.4, 0.8)
NOISE_FREQUENCIES = (1e6, 3e6)

QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd", "cgdo", "cgso", "capbd", "capbs")
NOISE = ("thermal", "flicker_1meg", "flicker_3meg")
DERIVED = ("gm_id", "id_w", "ft", "gain")

# Diffusion area and perimeter of one finger, as the kit's xschem symbols write them
DIFFUSION = 0.29


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    widths: tuple
    lengths: tuple
    vsb: tuple = VSB
    noise: bool = False

    @property
    def columns(self):
        """Instances times body biases of one sweep, which sets a table's run time."""
        return len(self.widths) * len(self.lengths) * len(VDS) * (len(self.vsb) + (len(NOISE_VSB) if self.noise else 0))


# Every nfet_01v8_lvt and pfet_01v8 of the block has its source on a rail,
# so those two carry a short body-bias axis. Only the PMOS pairs have an
# equation that reads noise.
DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", 1, (0.42, 1.0, 2.0, 4.0), LENGTHS,
                                          GROUNDED_VSB),
    "sky130_fd_pr__pfet_01v8_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", -1, (0.42, 0.84, 1.25, 2.0, 4.0, 5.0),
                                          LENGTHS, noise=True),
    "sky130_fd_pr__nfet_01v8": Device("sky130_fd_pr__nfet_01v8", 1, (0.42, 1.0, 2.0, 5.0), SWITCH_LENGTHS),
    "sky130_fd_pr__pfet_01v8": Device("sky130_fd_pr__pfet_01v8", -1, (0.42, 0.84, 2.0, 10.0), PULL_UP_LENGTHS,
                                      GROUNDED_VSB),
}
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
RESISTOR_WIDTH = 0.35
RESISTOR_LENGTHS = (10.0, 100.0)
PASSIVES = ("nom", "low", "high")


def device(name):
    key = name if name.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + name
    if key not in DEVICES:
        raise TableError(f"unknown device '{name}' (one of {', '.join(DEVICES)})")
    return DEVICES[key]


def corner_name(process, temp):
    return f"{process}_{temp:g}C".replace("-", "m")


def table_path(folder, name, process, temp):
    return Path(folder) / name / f"{corner_name(process, temp)}.npz"


def specification_corners(limits=LIMITS):
    """(process, temperature) of every corner of the specification."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
        found = {(corner["process"], float(corner["temp"])) for corner in corners}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"can't read the corners of {limits}: {error}") from None
    for process, temp in found:
        if process not in PROCESSES or temp not in TEMPERATURES:
            raise TableError(f"corner {process} {temp:g} C of {limits} is outside the table grid")
    return sorted(found, key=lambda corner: (PROCESSES.index(corner[0]), corner[1]))


def full_corners():
    return [(process, temp) for process in PROCESSES for temp in TEMPERATURES]


# ==================================================================
# Decks
# ==================================================================

def instance(w_index, l_index, d_index):
    return f"x{w_index}_{l_index}_{d_index}"


def inner(device_, name):
    return f"m.{name}.m{device_.name}"


def transistor_deck(device_, process, temp):
    """One deck that sweeps every width, length and drain voltage at once.

    Each (W, L, VDS) is its own instance on shared gate and bulk lines,
    so one DC sweep of the gate gives the whole VGS axis of all of them.
    The drain sources' currents are summed into the noise output, so one
    noise run gives the channel noise of every instance as its own
    contribution.
    """
    sign = device_.polarity
    lines = [f"* kantri table {device_.name} {process} {temp:g} C", spice.models(process).rstrip(),
             f".temp {temp:g}", "vg g 0 dc 0 ac 1", "vb b 0 dc 0"]
    lines += [f"vd{index} d{index} 0 {sign * vds:g}" for index, vds in enumerate(VDS)]

    saves = []
    for w_index, w in enumerate(device_.widths):
        for l_index, l in enumerate(device_.lengths):
            for d_index in range(len(VDS)):
                name = instance(w_index, l_index, d_index)
                area, perimeter = w * DIFFUSION, 2 * (w + DIFFUSION)
                lines.append(f"{name} d{d_index} g 0 b {device_.name} w={w:g} l={l:g} nf=1 "
                             f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
                saves += [f"@{inner(device_, name)}[{quantity}]" for quantity in QUANTITIES]

    # A sense source on each instance and a sum of all of them cost a fifth
    # of the sweep, so the noise output sums the ten drain sources instead
    if device_.noise:
        lines.append("bsum out 0 v=" + " + ".join(f"i(vd{index})" for index in range(len(VDS))))
        lines.append("rsum out 0 1")

    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 24]) for start in range(0, len(saves), 24)]
    for b_index, vsb in enumerate(device_.vsb):
        lines.append(f"alter vb dc={-sign * vsb:g}")
        lines.append(f"dc vg 0 {sign * VGS[-1]:g} {sign * (VGS[1] - VGS[0]):g}")
        lines.append(f"write dc{b_index}.raw")
        lines.append("destroy all")

    # The saves of the sweeps would also limit the noise plot, so they go first
    lines.append("delete all")
    low, high = NOISE_FREQUENCIES
    for b_index, vsb in enumerate(NOISE_VSB if device_.noise else ()):
        lines.append(f"alter vb dc={-sign * vsb:g}")
        for g_index, vgs in enumerate(NOISE_VGS):
            lines.append(f"alter vg dc={sign * vgs:g}")
            lines.append(f"noise v(out) vg lin 2 {low:g} {high:g} 1")
            lines.append("setplot noise1")
            lines.append(f"write noise{b_index}_{g_index}.raw")
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistor_deck(process, passive):
    lines = [f"* kantri table {RESISTOR} {process} {passive}", spice.models(process, passive).rstrip(), ".temp 27"]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"vr{index} r{index} 0 dc 1")
        lines.append(f"xr{index} r{index} 0 0 {RESISTOR} l={length:g}")
        lines.append(f"vc{index} c{index} 0 dc 0 ac 1")
        lines.append(f"xc{index} c{index} c{index} 0 {RESISTOR} l={length:g}")
    lines += [".control"]
    for temp in TEMPERATURES:
        tag = corner_name(passive, temp).lower()
        lines.append(f"option temp={temp:g}")
        lines.append("op")
        for index in range(len(RESISTOR_LENGTHS)):
            lines.append(f"let r_{tag}_{index} = 1 / abs(i(vr{index}))")
            lines.append(f"print r_{tag}_{index}")
        lines.append(f"ac lin 1 1e6 1e6")
        for index in range(len(RESISTOR_LENGTHS)):
            lines.append(f"let c_{tag}_{index} = abs(imag(i(vc{index}))) / (2 * pi * 1e6)")
            lines.append(f"print c_{tag}_{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ==================================================================
# Raw files
# ==================================================================

def read_raw(path):
    try:
        return spice.read_raw(path)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None


def operating(vectors, device_, name, quantity):
    key = f"@{inner(device_, name)}[{quantity}]"
    for form in (key, f"i({key})", f"v({key})"):
        if form in vectors:
            return vectors[form]
    raise TableError(f"vector {key} is missing from the sweep")


def parse_transistor(folder, device_):
    folder = Path(folder)
    shape = (len(QUANTITIES), len(device_.widths), len(device_.lengths), len(device_.vsb), len(VDS), len(VGS))
    data = np.empty(shape)
    for b_index in range(len(device_.vsb)):
        path = folder / f"dc{b_index}.raw"
        vectors = read_raw(path)
        sweep = next((vectors[name] for name in vectors if name.endswith("sweep)")), None)
        if sweep is None or len(sweep) != len(VGS):
            found = 0 if sweep is None else len(sweep)
            raise TableError(f"{path}: the sweep holds {found} of {len(VGS)} gate points, "
                             "so the run stopped early or did not converge")
        if not np.allclose(np.abs(sweep), VGS, atol=1e-9):
            raise TableError(f"{path}: the gate sweep is not the VGS axis of the grid")
        for w_index in range(len(device_.widths)):
            for l_index in range(len(device_.lengths)):
                for d_index in range(len(VDS)):
                    name = instance(w_index, l_index, d_index)
                    for q_index, quantity in enumerate(QUANTITIES):
                        data[q_index, w_index, l_index, b_index, d_index] = operating(
                            vectors, device_, name, quantity)

    # Currents and voltages are stored as magnitudes. The saved vectors of
    # a PMOS sweep come out positive, while its operating point reads negative.
    for quantity in ("id", "vth"):
        data[QUANTITIES.index(quantity)] = np.abs(data[QUANTITIES.index(quantity)])

    kinds = NOISE if device_.noise else ()
    shape = (len(kinds), len(device_.widths), len(device_.lengths), len(NOISE_VSB), len(VDS), len(NOISE_VGS))
    noise = np.empty(shape)
    for b_index in range(len(NOISE_VSB) if device_.noise else 0):
        for g_index in range(len(NOISE_VGS)):
            path = folder / f"noise{b_index}_{g_index}.raw"
            vectors = read_raw(path)
            if len(vectors.get("frequency", ())) != len(NOISE_FREQUENCIES):
                raise TableError(f"{path}: the noise run holds no spectrum at {NOISE_FREQUENCIES}")
            for w_index in range(len(device_.widths)):
                for l_index in range(len(device_.lengths)):
                    for d_index in range(len(VDS)):
                        base = f"onoise.{inner(device_, instance(w_index, l_index, d_index))}"
                        try:
                            thermal, flicker = vectors[base + ".id"], vectors[base + ".1overf"]
                        except KeyError:
                            raise TableError(f"{path}: no noise contribution of {base}") from None
                        where = (slice(None), w_index, l_index, b_index, d_index, g_index)
                        noise[where] = (thermal[0] ** 2, flicker[0] ** 2, flicker[1] ** 2)

    for array, what in ((data, "operating point"), (noise, "noise")):
        if not np.all(np.isfinite(array)):
            raise TableError(f"the {what} of {device_.name} holds values that are not finite")
    return data, noise


# ==================================================================
# Table files
# ==================================================================

def write_arrays(path, arrays, meta):
    """Write a table atomically and byte for byte the same on every build."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.partial")
    entries = dict(arrays)
    entries["meta"] = np.frombuffer(json.dumps(meta, sort_keys=True).encode(), dtype=np.uint8)
    try:
        with zipfile.ZipFile(temporary, "w", zipfile.ZIP_STORED) as archive:
            for name in sorted(entries):
                buffer = io.BytesIO()
                np.lib.format.write_array(buffer, np.ascontiguousarray(entries[name]), allow_pickle=False)
                info = zipfile.ZipInfo(f"{name}.npy", date_time=(1980, 1, 1, 0, 0, 0))
                archive.writestr(info, buffer.getvalue())
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def read_arrays(path, names):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}; build it with 'kantri tables'")
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in names}
            meta = json.loads(bytes(archive["meta"]).decode())
    except Exception as error:
        raise TableError(f"garbled table file {path}: {type(error).__name__}: {error}") from None
    if meta.get("format") != FORMAT:
        raise TableError(f"table {path} has format {meta.get('format')}, not {FORMAT}; rebuild it")
    return arrays, meta


def build_transistor(name, process, temp, folder=FOLDER, runs=None):
    device_ = device(name)
    runs = Path(runs or Path(folder) / "runs") / device_.name / corner_name(process, temp)
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    deck = runs / "deck.sp"
    deck.write_text(transistor_deck(device_, process, temp))
    spice.execute(deck, timeout=3600)
    data, noise = parse_transistor(runs, device_)
    meta = {"format": FORMAT, "device": device_.name, "process": process, "temp": temp,
            "quantities": list(QUANTITIES), "noise": list(NOISE) if device_.noise else []}
    arrays = {"w": np.array(device_.widths), "l": np.array(device_.lengths), "vsb": np.array(device_.vsb),
              "vds": np.array(VDS), "vgs": np.array(VGS), "data": data,
              "noise_vsb": np.array(NOISE_VSB), "noise_vgs": np.array(NOISE_VGS),
              "noise_frequency": np.array(NOISE_FREQUENCIES), "noise_data": noise}
    path = table_path(folder, device_.name, process, temp)
    write_arrays(path, arrays, meta)
    for raw in runs.glob("*.raw"):
        raw.unlink()
    return path


def build_resistor(process, folder=FOLDER, runs=None):
    """The load resistor at one process, every passive corner and temperature.

    The process matters, because the FET corner files also move the poly
    width (sw_polycd, 5.5 nm a side at ss and ff), which shifts R by 3 %.
    """
    runs = Path(runs or Path(folder) / "runs") / RESISTOR / process
    shutil.rmtree(runs, ignore_errors=True)
    shape = (len(PASSIVES), len(TEMPERATURES))
    arrays = {name: np.empty(shape) for name in ("r_square", "r_ends", "c_um", "c_ends")}
    squares = [length / RESISTOR_WIDTH for length in RESISTOR_LENGTHS]
    for p_index, passive in enumerate(PASSIVES):
        deck = runs / passive / "deck.sp"
        deck.parent.mkdir(parents=True)
        deck.write_text(resistor_deck(process, passive))
        found = spice.values(spice.execute(deck))
        for t_index, temp in enumerate(TEMPERATURES):
            tag = corner_name(passive, temp).lower()
            try:
                short, long = (found[f"r_{tag}_{index}"] for index in range(2))
                c_short, c_long = (found[f"c_{tag}_{index}"] for index in range(2))
            except KeyError as error:
                raise TableError(f"the resistor run at {process} {passive} printed no {error}") from None
            per_square = (long - short) / (squares[1] - squares[0])
            per_um = (c_long - c_short) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
            arrays["r_square"][p_index, t_index] = per_square
            arrays["r_ends"][p_index, t_index] = short - per_square * squares[0]
            arrays["c_um"][p_index, t_index] = per_um
            arrays["c_ends"][p_index, t_index] = c_short - per_um * RESISTOR_LENGTHS[0]
    for name, array in arrays.items():
        if not np.all(np.isfinite(array)) or (name != "c_ends" and np.any(array <= 0)):
            raise TableError(f"the resistor table's {name} is not finite and positive")
    arrays["temp"] = np.array(TEMPERATURES)
    meta = {"format": FORMAT, "device": RESISTOR, "process": process, "passives": list(PASSIVES),
            "width": RESISTOR_WIDTH}
    path = Path(folder) / RESISTOR / f"{process}.npz"
    write_arrays(path, arrays, meta)
    return path


# ==================================================================
# Build
# ==================================================================

def longest_first(devices):
    """Devices in the order their runs should start, so that no core idles at the end of a build."""
    return sorted(devices, key=lambda entry: (-entry.columns, entry.name))


def build(names, corners, folder=FOLDER, jobs=None, resistor=True, report=print):
    """Build every device at every corner, one ngspice process each, in parallel."""
    chosen = [device(name) for name in names]
    spice.kit_root()
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    for process, temp in corners:
        if process not in PROCESSES or temp not in TEMPERATURES:
            raise TableError(f"corner {process} {temp:g} C is outside the table grid")

    tasks = {}
    for device_ in longest_first(chosen):
        for process, temp in corners:
            tasks[f"{device_.name} {process} {temp:g} C"] = partial(build_transistor, device_.name, process, temp, folder)
    if resistor:
        for process in sorted({process for process, _ in corners}, key=PROCESSES.index):
            tasks[f"{RESISTOR} {process} at every passive corner"] = partial(build_resistor, process, folder)
    started = time.monotonic()
    _, failures = spice.parallel(tasks, jobs, "tables", report, (TableError,))
    if failures:
        raise TableError(f"{len(failures)} of {len(tasks)} tables failed; the first: {failures[0]}")
    return len(tasks), time.monotonic() - started


# ==================================================================
# Lookup
# ==================================================================

class Table:
    """One device at one process and temperature.

    Widths are read only at the tabulated widths. Lookups are linear on
    VSB, log VDS and VGS, and monotone cubic (PCHIP) along log L. Each
    quantity that keeps one sign over the whole table is interpolated on
    its logarithm, so that weak inversion and body effect interpolate as
    the exponentials they are.
    """

    def __init__(self, path):
        names = ("w", "l", "vsb", "vds", "vgs", "data", "noise_vsb", "noise_vgs", "noise_data")
        arrays, meta = read_arrays(path, names)
        self.path = Path(path)
        self.device = meta["device"]
        self.process = meta["process"]
        self.temp = meta["temp"]
        self.axes = {name: arrays[name] for name in ("w", "l", "vsb", "vds", "vgs")}
        self.noise_axes = {"w": arrays["w"], "l": arrays["l"], "vsb": arrays["noise_vsb"],
                           "vds": arrays["vds"], "vgs": arrays["noise_vgs"]}
        shape = tuple(len(axis) for axis in self.axes.values())
        noise_shape = tuple(len(axis) for axis in self.noise_axes.values())
        data, noise = arrays["data"], arrays["noise_data"]
        if data.shape != (len(meta["quantities"]),) + shape or noise.shape != (len(meta["noise"]),) + noise_shape:
            raise TableError(f"garbled table file {path}: the data do not match the axes")
        if not (np.all(np.isfinite(data)) and np.all(np.isfinite(noise))):
            raise TableError(f"garbled table file {path}: values that are not finite")
        self.data = dict(zip(meta["quantities"], data))
        self.noise_data = dict(zip(meta["noise"], noise))
        self.interpolators = {}

    def __repr__(self):
        return f"Table({self.device} {self.process} {self.temp:g} C)"

    def check(self, axes, point):
        for name, value in zip(axes, point):
            axis = axes[name]
            if not np.all(np.isfinite(value)):
                raise TableError(f"{self}: {name} = {value} is not a number")
            outside = value[(value < axis[0] - 1e-12) | (value > axis[-1] + 1e-12)]
            if outside.size:
                raise TableError(f"{self}: {name} = {outside.flat[0]:g} is outside the grid "
                                 f"({axis[0]:g} to {axis[-1]:g}); nothing is extrapolated")
        widths = axes["w"]
        off = point[0][np.min(np.abs(point[0][..., None] - widths), axis=-1) > 1e-9]
        if off.size:
            raise TableError(f"{self}: w = {off.flat[0]:g} is not a tabulated width "
                             f"({', '.join(f'{width:g}' for width in widths)} um); widths are never "
                             "interpolated, because the kit's fit bends inside its width pieces and jumps "
                             "between them")

    def interpolator(self, key, values, axes):
        from scipy.interpolate import RegularGridInterpolator

        if key not in self.interpolators:
            positive, negative = np.all(values > 0), np.all(values < 0)
            sign = 1.0 if positive else -1.0 if negative else 0.0
            stored = np.log(sign * values) if sign else values
            grid = (np.log(axes["w"]), np.log(axes["l"]), axes["vsb"], np.log(axes["vds"]), axes["vgs"])
            self.interpolators[key] = (RegularGridInterpolator(grid, stored), sign)
        return self.interpolators[key]

    def evaluate(self, key, values, axes, w, l, vgs, vds, vsb):
        """At a tabulated W, linear in VSB, VDS and VGS at every L of the grid, then PCHIP along log L."""
        point = [np.asarray(value, dtype=float) for value in (w, l, vsb, vds, vgs)]
        self.check(axes, point)
        point = np.broadcast_arrays(*point)
        shape = point[0].shape
        flat = [np.clip(value.ravel(), axis[0], axis[-1]) for value, axis in zip(point, axes.values())]
        interpolator, sign = self.interpolator(key, values, axes)

        nodes = np.log(axes["l"])
        where = np.empty((flat[0].size, nodes.size, 5))
        where[..., 0] = np.log(flat[0])[:, None]
        where[..., 1] = nodes[None, :]
        where[..., 2] = flat[2][:, None]
        where[..., 3] = np.log(flat[3])[:, None]
        where[..., 4] = flat[4][:, None]
        found = hermite(nodes, interpolator(where), np.log(flat[1]))
        found = (sign * np.exp(found) if sign else found).reshape(shape)
        return float(found) if found.ndim == 0 else found

    def lookup(self, quantity, w, l, vgs, vds, vsb=0.0):
        """A stored or derived quantity at a tabulated W per finger and any L in um, voltages in V (magnitudes)."""
        def get(name):
            if name not in self.data:
                raise TableError(f"unknown quantity '{quantity}' (one of {', '.join(QUANTITIES + DERIVED)})")
            return self.evaluate(name, self.data[name], self.axes, w, l, vgs, vds, vsb)

        if quantity == "gm_id":
            return get("gm") / get("id")
        if quantity == "id_w":
            return get("id") / np.asarray(w, dtype=float)
        if quantity == "ft":
            return get("gm") / (2 * math.pi * get("cgg"))
        if quantity == "gain":
            return get("gm") / get("gds")
        return get(quantity)

    def noise(self, quantity, w, l, vgs, vds, vsb=0.0):
        """Drain current noise density in A^2/Hz: thermal, or flicker at 1 or 3 MHz."""
        if not self.noise_data:
            raise TableError(f"{self}: no noise densities; they are tabulated for "
                             f"{', '.join(name for name, entry in DEVICES.items() if entry.noise)} only")
        if quantity not in self.noise_data:
            raise TableError(f"unknown noise quantity '{quantity}' (one of {', '.join(NOISE)})")
        return self.evaluate("noise:" + quantity, self.noise_data[quantity], self.noise_axes, w, l, vgs, vds, vsb)


def hermite(nodes, values, where):
    """Monotone cubic through values[i, :] at nodes, at where[i], with the end slopes of scipy's PCHIP."""
    steps = np.diff(nodes)
    slopes = np.diff(values, axis=1) / steps
    derivative = np.zeros_like(values)
    left, right = slopes[:, :-1], slopes[:, 1:]
    weight_left, weight_right = 2 * steps[1:] + steps[:-1], steps[1:] + 2 * steps[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        harmonic = (weight_left + weight_right) / (weight_left / left + weight_right / right)
    derivative[:, 1:-1] = np.where(left * right > 0, harmonic, 0.0)
    for end, (h0, h1, m0, m1) in ((0, (steps[0], steps[1], slopes[:, 0], slopes[:, 1])),
                                  (-1, (steps[-1], steps[-2], slopes[:, -1], slopes[:, -2]))):
        edge = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        edge = np.where(np.sign(edge) != np.sign(m0), 0.0, edge)
        edge = np.where((np.sign(m0) != np.sign(m1)) & (np.abs(edge) > 3 * np.abs(m0)), 3 * m0, edge)
        derivative[:, end] = edge

    index = np.clip(np.searchsorted(nodes, where, side="right") - 1, 0, nodes.size - 2)
    rows = np.arange(values.shape[0])
    step = steps[index]
    t = (where - nodes[index]) / step
    start, stop = values[rows, index], values[rows, index + 1]
    rise, fall = derivative[rows, index] * step, derivative[rows, index + 1] * step
    return ((2 * t**3 - 3 * t**2 + 1) * start + (t**3 - 2 * t**2 + t) * rise
            + (-2 * t**3 + 3 * t**2) * stop + (t**3 - t**2) * fall)


def load(name, process, temp, folder=FOLDER):
    device_ = device(name)
    if process not in PROCESSES:
        raise TableError(f"unknown process '{process}' (one of {', '.join(PROCESSES)})")
    return Table(table_path(folder, device_.name, process, float(temp)))


class Resistor:
    """res_high_po_0p35 per square and per um against temperature, at one process and passive corner."""

    def __init__(self, process, passive, folder=FOLDER):
        if process not in PROCESSES:
            raise TableError(f"unknown process '{process}' (one of {', '.join(PROCESSES)})")
        if passive not in PASSIVES:
            raise TableError(f"unknown passive corner '{passive}' (one of {', '.join(PASSIVES)})")
        path = Path(folder) / RESISTOR / f"{process}.npz"
        arrays, meta = read_arrays(path, ("temp", "r_square", "r_ends", "c_um", "c_ends"))
        index = meta["passives"].index(passive)
        self.process = process
        self.passive = passive
        self.temps = arrays["temp"]
        self.values = {name: arrays[name][index] for name in ("r_square", "r_ends", "c_um", "c_ends")}
        if not all(np.all(np.isfinite(value)) for value in self.values.values()):
            raise TableError(f"garbled table file {path}: values that are not finite")

    def at(self, name, temp):
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise TableError(f"{RESISTOR}: temp = {temp:g} is outside the grid "
                             f"({self.temps[0]:g} to {self.temps[-1]:g}); nothing is extrapolated")
        return float(np.interp(temp, self.temps, self.values[name]))

    def resistance(self, length, temp):
        """Ohms of one strip of drawn length in um, heads included."""
        return self.at("r_ends", temp) + self.at("r_square", temp) * length / RESISTOR_WIDTH

    def capacitance(self, length, temp):
        """Farads from both ends of one strip to the substrate together."""
        return self.at("c_ends", temp) + self.at("c_um", temp) * length
