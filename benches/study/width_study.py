# ------------------------------------------------------------------
# width_study.py : id across the kit's width pieces
# ------------------------------------------------------------------
# Run from the project root:
#   python3 benches/study/width_study.py [folder]
# One DC sweep a device and corner holds many widths in each piece of
# the kit's width fit, each just below every upper edge too. It prints
# the jump at each edge and the worst error of two ways to read a width
# inside a piece: straight between the piece's own ends (in log W), and
# through its ends and middle (quadratic in 1/W on log(q/W)).

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kantri import spice, tables  # noqa: E402

CORNERS = (("tt", 27.0), ("ss", -40.0), ("ff", 125.0))
LENGTHS = {"sky130_fd_pr__nfet_01v8": (0.15, 0.5), "sky130_fd_pr__pfet_01v8": (0.15, 0.5)}
SIGNAL_LENGTHS = (0.5, 2.0)
VDS = (0.05, 0.6)
QUANTITIES = ("id", "gm", "gds")
TOP = 10.0
STEPS = 9
BELOW = 2e-4
VGS_FROM = 0.25


def widths(name):
    edges = tables.PIECES[name] + (TOP,)
    found = set()
    for low, high in zip(edges[:-1], edges[1:]):
        found |= {round(float(low * (high / low) ** share), 5) for share in np.linspace(0, 1, STEPS)}
        found.add(round(high * (1 - BELOW), 6))
    return sorted(found)


def sweep(name, process, temp, folder):
    """{quantity: array [width, length, vds, vgs]} of one DC sweep, magnitudes."""
    device = tables.device(name)
    sign = device.polarity
    found_widths, lengths = widths(name), LENGTHS.get(name, SIGNAL_LENGTHS)
    lines = ["vg g 0 dc 0", "vb b 0 dc 0"] + [f"vd{index} d{index} 0 {sign * vds:g}" for index, vds in enumerate(VDS)]
    saves = []
    for w_index, w in enumerate(found_widths):
        for l_index, l in enumerate(lengths):
            for d_index in range(len(VDS)):
                instance = tables.instance(w_index, l_index, d_index)
                area, perimeter = w * tables.DIFFUSION, 2 * (w + tables.DIFFUSION)
                lines.append(f"{instance} d{d_index} g 0 b {name} w={w:g} l={l:g} nf=1 "
                             f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
                saves += [f"@{tables.inner(device, instance)}[{quantity}]" for quantity in QUANTITIES]
    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 24]) for start in range(0, len(saves), 24)]
    lines += [f"dc vg 0 {sign * 1.2:g} {sign * 0.01:g}", "write dc.raw", ".endc"]
    spice.run("\n".join(lines), folder, process=process, temp=temp)
    vectors = spice.read_raw(Path(folder) / "dc.raw")
    shape = (len(found_widths), len(lengths), len(VDS), len(tables.VGS))
    data = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for w_index in range(len(found_widths)):
        for l_index in range(len(lengths)):
            for d_index in range(len(VDS)):
                instance = tables.instance(w_index, l_index, d_index)
                for quantity in QUANTITIES:
                    data[quantity][w_index, l_index, d_index] = np.abs(
                        tables.operating(vectors, device, instance, quantity))
    return np.array(found_widths), data


def quadratic(x, y, at):
    return sum(y[i] * np.prod([(at - x[j]) / (x[i] - x[j]) for j in range(3) if j != i]) for i in range(3))


def study(name, process, temp, folder):
    found_widths, data = sweep(name, process, temp, folder)
    edges = tables.PIECES[name] + (TOP,)
    chosen = np.array(tables.VGS) >= VGS_FROM
    jump, straight, curved = {}, {}, {}

    def nearest(width):
        return int(np.argmin(np.abs(found_widths - width)))

    for quantity, values in data.items():
        values = values[..., chosen]
        for low, high in zip(edges[:-1], edges[1:]):
            start, end, middle = nearest(low), nearest(high * (1 - BELOW)), nearest((low * high) ** 0.5)
            if high < TOP:
                step = np.max(np.abs(values[end] / values[nearest(high)] - 1))
                jump[quantity] = max(jump.get(quantity, 0.0), step)
            ends = found_widths[[start, middle, end]]
            for index in range(start + 1, end):
                if index == middle:
                    continue
                width = found_widths[index]
                share = (np.log(width) - np.log(ends[0])) / (np.log(ends[2]) - np.log(ends[0]))
                line = np.exp((1 - share) * np.log(values[start]) + share * np.log(values[end]))
                normalised = [np.log(values[position] / found_widths[position]) for position in (start, middle, end)]
                bend = np.exp(quadratic(-1 / ends, normalised, -1 / width)) * width
                straight[quantity] = max(straight.get(quantity, 0.0), np.max(np.abs(line / values[index] - 1)))
                curved[quantity] = max(curved.get(quantity, 0.0), np.max(np.abs(bend / values[index] - 1)))
    return jump, straight, curved


def main(folder):
    tasks = [(name, process, temp) for name in tables.PIECES for process, temp in CORNERS]
    with ThreadPoolExecutor(spice.cores()) as pool:
        found = list(pool.map(lambda task: study(*task, Path(folder) / task[0] / f"{task[1]}_{task[2]:g}"), tasks))
    print(f"{'device':30} {'corner':8} {'edge jump':>26} {'two ends, log W':>26} {'three points, 1/W':>26}")
    print(f"{'':40}" + "".join(f"{'id':>8} {'gm':>8} {'gds':>8} " for _ in range(3)))
    for (name, process, temp), (jump, straight, curved) in zip(tasks, found):
        row = " ".join(f"{100 * part[quantity]:7.1f}%" for part in (jump, straight, curved) for quantity in QUANTITIES)
        print(f"{name:30} {process} {temp:>4g}  {row}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/width_study")
