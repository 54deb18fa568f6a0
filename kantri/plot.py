# ------------------------------------------------------------------
# plot.py : gm/ID plots of the tables for the datasheet
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np

from kantri import tables

# 2 um is a tabulated width of every device, and the inverter pull-up is
# tabulated only up to L 0.5 um
WIDTH = 2.0
VDS = 0.6
LENGTHS = {"sky130_fd_pr__pfet_01v8": (0.15, 0.5)}
SIGNAL_LENGTHS = (0.5, 2.0)
STYLES = ("-", "--")
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}


class PlotError(Exception):
    pass


def footer(folder):
    return (f"made by 'kantri plot --tables {folder}' from the kit tables; "
            f"W {WIDTH:g} um per finger, VDS {VDS:g} V, VSB 0 V")


def device_figure(name, corners, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, middle, right) = pyplot.subplots(1, 3, figsize=(13, 4.2))
    vgs = np.array(tables.VGS[15:])
    for process, temp in corners:
        table = tables.load(name, process, temp, folder)
        for length, line in zip(LENGTHS.get(name, SIGNAL_LENGTHS), STYLES):
            efficiency = table.lookup("gm_id", WIDTH, length, vgs, VDS)
            label = f"{process} {temp:g} C, L {length:g} um"
            style = dict(color=COLOURS[process], linestyle=line, alpha=0.55 if temp < 0 else 1.0,
                         linewidth=1.2, label=label)
            left.semilogx(table.lookup("id_w", WIDTH, length, vgs, VDS), efficiency, **style)
            middle.semilogy(efficiency, table.lookup("ft", WIDTH, length, vgs, VDS), **style)
            right.plot(efficiency, table.lookup("gain", WIDTH, length, vgs, VDS), **style)

    left.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)")
    middle.set(xlabel="gm/ID (1/V)", ylabel="fT (Hz)", ylim=(1e5, None))
    right.set(xlabel="gm/ID (1/V)", ylabel="intrinsic gain gm/gds")
    for axes in (left, middle, right):
        axes.grid(True, which="both", alpha=0.3)
    right.legend(fontsize=6, ncol=2)
    figure.suptitle(name)
    figure.text(0.01, 0.01, footer(folder), fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure, pyplot


def resistor_figure(folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.8))
    temps = np.linspace(tables.TEMPERATURES[0], tables.TEMPERATURES[-1], 34)
    for passive, colour in zip(tables.PASSIVES, ("black", "tab:red", "tab:blue")):
        resistor = tables.Resistor("tt", passive, folder)
        axes.plot(temps, [resistor.at("r_square", temp) for temp in temps], color=colour, label=f"tt, res {passive}")
    axes.set(xlabel="temperature (C)", ylabel="ohm per drawn square")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.suptitle(tables.RESISTOR)
    figure.text(0.01, 0.01, f"made by 'kantri plot --tables {folder}' from the kit tables", fontsize=7,
                color="dimgray")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return figure, pyplot


def write(folder, out, limits=tables.LIMITS):
    corners = tables.specification_corners(limits)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    drawings = [(name, lambda name=name: device_figure(name, corners, folder)) for name in tables.DEVICES]
    drawings.append((tables.RESISTOR, lambda: resistor_figure(folder)))

    # Every table is read before anything is written
    figures = [(name, *draw()) for name, draw in drawings]
    for name, figure, pyplot in figures:
        path = out / f"{name.removeprefix('sky130_fd_pr__')}.png"
        figure.savefig(path, dpi=110, metadata={"Software": None})
        pyplot.close(figure)
        written.append(path)
    return written
