# ------------------------------------------------------------------
# width_study.py : id across the kit's width pieces
# ------------------------------------------------------------------
# Run from the project root:
#   python3 benches/study/width_study.py [folder]
# The table deck of each device and corner is run on many widths in each
# piece of the kit's width fit, and just below every upper edge. It prints
# the jump at each edge and the worst error of two ways to read a width
# inside a piece: straight between the piece's own ends (in log W), and
# through its ends and middle (quadratic in 1/W on log(q/W)).

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kantri import spice, tables  # noqa: E402

CORNERS = (("tt", 27.0), ("ss", -40.0), ("ff", 125.0))
LENGTHS = {"sky130_fd_pr__nfet_01v8": (0.15, 0.5), "sky130_fd_pr__pfet_01v8": (0.15, 0.5)}
SIGNAL_LENGTHS = (0.5, 2.0)
VDS = (0.05, 0.6)
BODY = (0.0, 0.2)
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
    """{quantity: array [width, length, vds, vgs]} from the table deck on the study's widths, magnitudes.

    The deck and its reader are those of kantri tables, so the study sees
    exactly what a table would hold at these widths.
    """
    device = replace(tables.device(name), widths=tuple(widths(name)), lengths=LENGTHS.get(name, SIGNAL_LENGTHS),
                     vsb=BODY, noise=False)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(tables.transistor_deck(device, process, temp))
    spice.execute(deck, timeout=3600)
    data, _ = tables.parse_transistor(folder, device)
    drains = [tables.VDS.index(vds) for vds in VDS]
    return np.array(device.widths), {quantity: data[tables.QUANTITIES.index(quantity), :, :, 0][:, :, drains]
                                     for quantity in QUANTITIES}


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
