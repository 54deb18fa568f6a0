# ------------------------------------------------------------------
# test_tables.py : gm/ID tables against independent ngspice runs
# ------------------------------------------------------------------

import os
import re
import stat
import zipfile
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kantri import cli, plot, spice, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "echo_comparator.limits.toml"
CORNERS = [("tt", 27.0), ("ss", -40.0), ("ss", 125.0), ("ff", -40.0), ("ff", 125.0)]
EXTREMES = [("ss", -40.0), ("ff", 125.0)]
CURRENT_BAND = 0.03
CAPACITANCE_BAND = 0.05
NFET_LVT, PFET_LVT = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
SWITCH, PULL_UP = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# (W, L, VGS, VDS, VSB): a tabulated width, off-grid in every other axis.
# Weak inversion, moderate inversion at a pair's body bias, strong
# inversion, triode, and a long or a short device, each inside the
# device's own body-bias and length range.
POINTS = {
    NFET_LVT: {
        "weak":     (1.0, 0.6, 0.305, 0.375, 0.3),
        "moderate": (4.0, 1.2, 0.515, 0.75, 0.1),
        "strong":   (2.0, 2.75, 0.905, 1.05, 0.1),
        "triode":   (0.42, 0.46, 1.155, 0.035, 0.3),
        "long":     (1.0, 3.5, 0.655, 0.5, 0.3),
    },
    PFET_LVT: {
        "weak":     (0.84, 0.6, 0.305, 0.375, 0.3),
        "moderate": (4.0, 1.2, 0.515, 0.75, 0.5),
        "strong":   (5.0, 2.75, 0.905, 1.05, 0.1),
        "triode":   (0.42, 0.46, 1.155, 0.035, 0.7),
        "long":     (1.25, 3.5, 0.655, 0.5, 0.9),
    },
    SWITCH: {
        "weak":     (1.0, 0.6, 0.305, 0.375, 0.3),
        "moderate": (2.0, 1.2, 0.515, 0.75, 0.5),
        "strong":   (5.0, 2.75, 0.905, 1.05, 0.1),
        "triode":   (0.42, 0.46, 1.155, 0.035, 0.7),
        "long":     (1.0, 3.5, 0.655, 0.5, 0.9),
        "short":    (0.42, 0.21, 1.155, 0.035, 0.7),
    },
    PULL_UP: {
        "weak":     (0.84, 0.33, 0.305, 0.375, 0.3),
        "moderate": (2.0, 0.27, 0.515, 0.75, 0.1),
        "strong":   (10.0, 0.46, 0.905, 1.05, 0.1),
        "triode":   (0.42, 0.21, 1.155, 0.035, 0.3),
        "short":    (0.84, 0.16, 0.655, 0.5, 0.3),
    },
}
TRIODE = {name: points["short" if name in (SWITCH, PULL_UP) else "triode"] for name, points in POINTS.items()}

# Two biases tried at every tabulated width: moderate inversion in
# saturation, and weak inversion near triode, off-grid in L, VGS, VDS, VSB
WIDTH_BIASES = {"saturated": (0.43, 0.535, 0.52, 0.1), "weak": (0.46, 0.345, 0.075, 0.3)}


def built(name, process, temp):
    try:
        return tables.load(name, process, temp, BUILT)
    except tables.TableError as error:
        pytest.fail(f"{error}; the tables are built by 'make tables' before the tests")


def operating_points(name, process, temp, points, folder):
    """Each point on its own instance and nodes, read from one .op run."""
    device = tables.device(name)
    sign = device.polarity
    quantities = ("id", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cdd", "cgdo", "cgso", "capbd", "capbs")
    lines = []
    for index, (w, l, vgs, vds, vsb) in enumerate(points):
        area, perimeter = w * 0.29, 2 * (w + 0.29)
        lines += [f"vg{index} g{index} 0 {sign * vgs:g}", f"vd{index} d{index} 0 {sign * vds:g}",
                  f"vb{index} b{index} 0 {-sign * vsb:g}",
                  f"xp{index} d{index} g{index} 0 b{index} {device.name} w={w:g} l={l:g} nf=1 "
                  f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"]
    lines += [".control", "op"]
    for index in range(len(points)):
        for quantity in quantities:
            lines += [f"let p{index}_{quantity} = @m.xp{index}.m{device.name}[{quantity}]",
                      f"print p{index}_{quantity}"]
    lines.append(".endc")
    found = spice.run("\n".join(lines), folder, process=process, temp=temp)
    results = []
    for index in range(len(points)):
        values = {quantity: found[f"p{index}_{quantity}"] for quantity in quantities}
        for quantity in ("id", "vth"):
            values[quantity] = abs(values[quantity])
        results.append(values)
    return results


def error(found, expected):
    return abs(found / expected - 1)


# ==================================================================
# Proof against independent operating points
# ==================================================================

BANDS = (("id", CURRENT_BAND), ("gm", CURRENT_BAND), ("cgg", CAPACITANCE_BAND), ("cgs", CAPACITANCE_BAND),
         ("cgdo", CAPACITANCE_BAND), ("capbd", CAPACITANCE_BAND), ("capbs", CAPACITANCE_BAND))

# Listed misses, each run by its own expected-to-fail test below (run
# G6). The pull-up just above its 0.25 um length bin edge is read with a
# slope taken across the edge, where the kit's fit jumps: +4.2 % to
# +10.8 % on id and gm at four corners, and +3.2 % at L 0.16 um at
# ss_cold. In
# weak inversion within a few kT/q of triode at ff_hot, log(id) bends
# between the drain points 0.05 V and 0.1 V, and L 0.46 um is read across
# the 0.5 um bin edge: -3.6 % (nfet_01v8_lvt), -5.8 % (nfet_01v8) and
# -3.7 % (pfet_01v8) on gm.
LISTED = {(PULL_UP, "moderate", corner) for corner in (("tt", 27.0), ("ss", -40.0), ("ff", -40.0), ("ff", 125.0))}
LISTED |= {(PULL_UP, "short", ("ss", -40.0))}
LISTED_WIDTHS = {(NFET_LVT, "weak", "ff"), (SWITCH, "weak", "ff"), (PULL_UP, "weak", "ff")}


def misses_of(name, process, temp, points, bands, folder):
    """Lines naming each quantity of each point outside its band."""
    table = built(name, process, temp)
    expected = operating_points(name, process, temp, list(points.values()), folder)
    misses = []
    for (label, point), reference in zip(points.items(), expected):
        for quantity, band in bands:
            found = table.lookup(quantity, *point)
            if error(found, reference[quantity]) > band:
                misses.append(f"{label} {quantity} at {process} {temp:g} C: table {found:.4g}, "
                              f"ngspice {reference[quantity]:.4g} ({100 * (found / reference[quantity] - 1):+.1f} %)")
    return misses


@pytest.mark.parametrize("process, temp", CORNERS, ids=[f"{p}_{t:g}" for p, t in CORNERS])
@pytest.mark.parametrize("name", list(tables.DEVICES))
def test_lookup_agrees_with_operating_point(name, process, temp, tmp_path):
    # A swapped corner, a missing log axis or a PMOS sign would each miss by far more than 3 %
    points = {label: point for label, point in POINTS[name].items() if (name, label, (process, temp)) not in LISTED}
    misses = misses_of(name, process, temp, points, BANDS, tmp_path)
    assert not misses, "; ".join(misses)


@pytest.mark.xfail(strict=False, reason="listed misses of the table grid in length and drain voltage")
@pytest.mark.parametrize("name, label, corner", sorted(LISTED),
                         ids=[f"{name[14:]}-{label}-{p}_{t:g}" for name, label, (p, t) in sorted(LISTED)])
def test_listed_lookup_misses(name, label, corner, tmp_path):
    misses = misses_of(name, *corner, {label: POINTS[name][label]}, BANDS, tmp_path)
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("process, temp", CORNERS, ids=[f"{p}_{t:g}" for p, t in CORNERS])
@pytest.mark.parametrize("name", list(tables.DEVICES))
def test_drain_capacitances_agree_in_triode(name, process, temp, tmp_path):
    table = built(name, process, temp)
    point = TRIODE[name]
    reference = operating_points(name, process, temp, [point], tmp_path)[0]
    for quantity in ("cgd", "cdd"):
        assert error(table.lookup(quantity, *point), reference[quantity]) < CAPACITANCE_BAND, quantity


# Listed miss: cgd and cdd are intrinsic only (overlap is not in them), change sign in weak
# inversion and fall to a few aF in saturation, and lookups there miss 5 % by 30 % and more
# (tables datasheet, section 5). Those of pfet_01v8_lvt keep one sign and pass.
@pytest.mark.xfail(reason="listed miss: cgd and cdd near zero in saturation", strict=False)
@pytest.mark.parametrize("name", [NFET_LVT, SWITCH, PULL_UP])
def test_drain_capacitances_in_saturation(name, tmp_path):
    table = built(name, "ff", 125.0)
    point = POINTS[name]["moderate"]
    reference = operating_points(name, "ff", 125.0, [point], tmp_path)[0]
    for quantity in ("cgd", "cdd"):
        assert error(table.lookup(quantity, *point), reference[quantity]) < CAPACITANCE_BAND, quantity


def test_width_is_tabulated_not_scaled(tmp_path):
    # At ss_cold the kit's corner shift grows as 1/W, so a 4 um table scaled to 0.42 um misses
    point = (0.42, 1.0, 0.405, 0.6, 0.0)
    for process, temp in EXTREMES:
        table = built(PFET_LVT, process, temp)
        reference = operating_points(PFET_LVT, process, temp, [point], tmp_path / process)[0]["id"]
        scaled = table.lookup("id", 4.0, *point[1:]) * 0.42 / 4.0
        assert error(table.lookup("id", *point), reference) < CURRENT_BAND
        assert error(scaled, reference) > 0.15, f"{process}: scaling would have passed"


def width_points(name):
    device = tables.device(name)
    return {f"W {width:g} {label}": (width, min(length, device.lengths[-1]), vgs, vds, min(vsb, device.vsb[-1] - 0.1))
            for width in device.widths for label, (length, vgs, vds, vsb) in WIDTH_BIASES.items()}


CURRENT_BANDS = (("id", CURRENT_BAND), ("gm", CURRENT_BAND))


@pytest.mark.parametrize("process, temp", EXTREMES, ids=[f"{p}_{t:g}" for p, t in EXTREMES])
@pytest.mark.parametrize("name", list(tables.DEVICES))
def test_every_width_agrees_with_operating_point(name, process, temp, tmp_path):
    # Each per-finger width that the engine may choose, in both inversion levels
    points = {label: point for label, point in width_points(name).items()
              if (name, label.split()[-1], process) not in LISTED_WIDTHS}
    misses = misses_of(name, process, temp, points, CURRENT_BANDS, tmp_path)
    assert not misses, "; ".join(misses)


@pytest.mark.xfail(strict=False, reason="listed misses of the table grid in length and drain voltage")
@pytest.mark.parametrize("name, bias, process", sorted(LISTED_WIDTHS),
                         ids=[f"{name[14:]}-{bias}-{process}" for name, bias, process in sorted(LISTED_WIDTHS)])
def test_listed_width_misses(name, bias, process, tmp_path):
    points = {label: point for label, point in width_points(name).items() if label.endswith(bias)}
    temp = dict(EXTREMES)[process]
    misses = misses_of(name, process, temp, points, CURRENT_BANDS, tmp_path)
    assert not misses, "; ".join(misses)


def covered_pieces(name):
    """(low, high) of each piece of the kit's width fit that holds a tabulated width."""
    edges = tables.PIECES[name] + (float("inf"),)
    widths = tables.device(name).widths
    return [(low, high) for low, high in zip(edges[:-1], edges[1:]) if any(low <= width < high for width in widths)]


def widths_inside(name, low, high):
    """Untabulated widths inside one piece: below, between and above its tabulated widths."""
    inside = [width for width in tables.device(name).widths if low <= width < high]
    found = [(first + second) / 2 for first, second in zip(inside[:-1], inside[1:])]
    if inside[0] > 1.01 * low:
        found.append((low * inside[0]) ** 0.5)
    found.append((inside[-1] + min(high, 2 * inside[-1])) / 2)
    return found


@pytest.mark.parametrize("process, temp", EXTREMES, ids=[f"{p}_{t:g}" for p, t in EXTREMES])
@pytest.mark.parametrize("name", list(tables.DEVICES))
def test_width_between_tabulated_widths_is_refused(name, process, temp):
    # Inside each covered piece a width off the grid must not be read; past
    # the largest width the range check refuses it first
    table = built(name, process, temp)
    widths = tables.device(name).widths
    for low, high in covered_pieces(name):
        for width in widths_inside(name, low, high):
            with pytest.raises(tables.TableError, match=rf"w = {width:g} (is not a tabulated width|is outside)"):
                table.lookup("id", width, 1.0 if name != PULL_UP else 0.5, 0.6, 0.6)
    for width in widths:
        assert np.isfinite(table.lookup("id", width, 0.5, 0.6, 0.6))


KIT_MODEL = re.compile(r"^\.subckt\s+(\S+)\s.*?^M\1\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", re.M | re.S)


def test_width_pieces_are_the_kits():
    # The edges are the wmin and wmax of the kit's binned models
    kit = spice.kit_root().parent / "continuous" / "models_fet.spice"
    text = kit.read_text()
    models = {name: model for name, model in KIT_MODEL.findall(text) if name in tables.PIECES}
    assert set(models) == set(tables.PIECES)
    for name, model in models.items():
        edges = set()
        for low, high in re.findall(rf"^\.model\s+{re.escape(model)}\.\d+\s+\w+.*?wmin\s*=\s*(\S+)\s.*?"
                                    r"wmax\s*=\s*(\S+)", text, re.M | re.S):
            edges |= {round(float(low) * 1e6, 3), round(float(high) * 1e6, 3)}
        expected = {edge for edge in edges if edge <= 7.0}
        assert tuple(sorted(expected)) == tables.PIECES[name], name


@pytest.mark.parametrize("name", list(tables.DEVICES))
@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_corner_order_at_one_temperature(name, temp, tmp_path):
    # ss and ff tables bracket an independent tt run at each temperature
    point = (2.0, 0.5, 0.55, 0.6, 0.0)
    typical = operating_points(name, "tt", temp, [point], tmp_path)[0]["id"]
    slow, fast = (built(name, process, temp).lookup("id", *point) for process in ("ss", "ff"))
    assert fast > typical > slow


SLOPES = [(name, process) for name in tables.DEVICES for process in ("ss", "ff")]


@pytest.mark.parametrize("name, process", SLOPES)
def test_temperature_slope_changes_sign_at_zero_coefficient(name, process):
    # The NMOS devices cross near 0.8 V and 0.9 V; the PMOS devices keep rising with
    # temperature up to 1.2 V, so only their slope below the crossing is held
    cold, hot = built(name, process, -40.0), built(name, process, 125.0)
    length = min(1.0, tables.device(name).lengths[-1])
    vgs = np.array(tables.VGS[20:])
    rise = hot.lookup("id", 2.0, length, vgs, 0.6) - cold.lookup("id", 2.0, length, vgs, 0.6)
    assert rise[0] > 0
    if tables.device(name).polarity > 0:
        crossing = vgs[np.argmax(rise < 0)]
        assert 0.7 < crossing < 1.0 and np.all(rise[vgs > crossing] < 0)
    else:
        assert np.all(rise > 0)


@pytest.mark.parametrize("name", [NFET_LVT, SWITCH, PULL_UP])
def test_noise_only_where_an_equation_reads_it(name):
    table = built(name, "tt", 27.0)
    with pytest.raises(tables.TableError, match=f"no noise densities; they are tabulated for {PFET_LVT} only"):
        table.noise("thermal", 0.42, 0.5, 0.6, 0.6)


def test_derived_quantities():
    table = built(NFET_LVT, "tt", 27.0)
    point = (4.0, 0.5, 0.6, 0.6, 0.0)
    gm, current = table.lookup("gm", *point), table.lookup("id", *point)
    assert table.lookup("gm_id", *point) == pytest.approx(gm / current)
    assert table.lookup("id_w", *point) == pytest.approx(current / 4.0)
    assert table.lookup("ft", *point) == pytest.approx(gm / (2 * np.pi * table.lookup("cgg", *point)))
    assert table.lookup("gain", *point) == pytest.approx(gm / table.lookup("gds", *point))
    assert 2 < table.lookup("gm_id", *point) < 30


def test_grid_points_are_exact():
    table = built(NFET_LVT, "tt", 27.0)
    device = tables.device(NFET_LVT)
    stored = table.data["id"][2, 3, 1, 7, 60]
    assert table.lookup("id", device.widths[2], device.lengths[3], tables.VGS[60], tables.VDS[7],
                        device.vsb[1]) == pytest.approx(stored, rel=1e-12)


def test_lookup_takes_arrays():
    table = built(NFET_LVT, "tt", 27.0)
    found = table.lookup("id", 4.0, 0.5, np.array([0.3, 0.6, 0.9]), 0.6)
    assert found.shape == (3,) and found[0] < found[1] < found[2]


# ==================================================================
# Grid edges
# ==================================================================

EDGES = [("w", 0), ("l", 1), ("vgs", 2), ("vds", 3), ("vsb", 4)]


@pytest.mark.parametrize("axis, position", EDGES)
@pytest.mark.parametrize("end", ["low", "high"])
def test_lookup_edges(axis, position, end):
    table = built(NFET_LVT, "tt", 27.0)
    values = table.axes[axis]
    edge = values[0] if end == "low" else values[-1]
    step = -1e-3 if end == "low" else 1e-3
    point = [2.0, 1.2, 0.6, 0.6, 0.3]

    # Widths are read only on the grid, so the edge itself is the point just inside
    point[position] = edge if axis == "w" else edge - step * 1e-3
    assert np.isfinite(table.lookup("gm", *point))
    point[position] = edge + step
    with pytest.raises(tables.TableError, match=rf"{axis} = {point[position]:g} is outside the grid"):
        table.lookup("gm", *point)


def test_noise_lookup_edges():
    table = built(PFET_LVT, "tt", 27.0)
    assert table.noise("thermal", 4.0, 0.5, tables.NOISE_VGS[0], 0.6) > 0
    with pytest.raises(tables.TableError, match="vgs = 0.19 is outside"):
        table.noise("thermal", 4.0, 0.5, 0.19, 0.6)
    with pytest.raises(tables.TableError, match="vsb = 0.81 is outside"):
        table.noise("thermal", 4.0, 0.5, 0.6, 0.6, 0.81)


def test_unknown_quantities():
    table = built(PFET_LVT, "tt", 27.0)
    with pytest.raises(tables.TableError, match="unknown quantity 'nokit'"):
        table.lookup("nokit", 4.0, 0.5, 0.6, 0.6)
    with pytest.raises(tables.TableError, match="unknown noise quantity"):
        table.noise("nokit", 4.0, 0.5, 0.6, 0.6)
    with pytest.raises(tables.TableError, match="not a number"):
        table.lookup("id", 4.0, 0.5, float("nan"), 0.6)


def test_table_not_built(tmp_path):
    with pytest.raises(tables.TableError, match="no table at .*kantri tables"):
        tables.load("nfet_01v8_lvt", "tt", 85, tmp_path)


# ==================================================================
# Noise densities
# ==================================================================

NOISE_POINTS = [(PFET_LVT, "ss", -40.0, (4.0, 0.5, 0.6, 0.6, 0.4)),
                (PFET_LVT, "ff", 125.0, (1.25, 0.7, 0.45, 0.35, 0.2))]


@pytest.mark.parametrize("name, process, temp, point", NOISE_POINTS, ids=["ss_cold", "ff_hot"])
def test_noise_agrees_with_single_device_run(name, process, temp, point, tmp_path):
    # A density left in A/sqrt(Hz), or the 1 and 3 MHz points swapped, would miss by far more
    w, l, vgs, vds, vsb = point
    sign = tables.device(name).polarity
    body = (f"vg g 0 dc {sign * vgs} ac 1\nvb b 0 {-sign * vsb}\nvd d 0 {sign * vds}\nvs d n 0\n"
            f"xm n g 0 b {name} w={w} l={l} nf=1 ad={w * 0.29:g} as={w * 0.29:g} "
            f"pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g}\n"
            "hs out 0 vs 1\nrs out 0 1\n"
            ".control\nnoise v(out) vg lin 2 1e6 3e6 1\nsetplot noise1\n"
            f"let thermal = onoise.m.xm.m{name}.id[0]^2\nlet low = onoise.m.xm.m{name}.1overf[0]^2\n"
            f"let high = onoise.m.xm.m{name}.1overf[1]^2\nprint thermal low high\n.endc")
    found = spice.run(body, tmp_path, process=process, temp=temp)
    table = built(name, process, temp)
    assert table.noise("thermal", *point) == pytest.approx(found["thermal"], rel=0.02)
    assert table.noise("flicker_1meg", *point) == pytest.approx(found["low"], rel=0.02)
    assert table.noise("flicker_3meg", *point) == pytest.approx(found["high"], rel=0.02)
    assert found["low"] > 2 * found["high"]


# ==================================================================
# Load resistor
# ==================================================================

def test_resistor_agrees_with_direct_run(tmp_path):
    # ss sits 3 % under tt through the poly width of the FET corner files, so a table built at
    # tt alone would miss it
    length = 25.2
    body = (f"xr a 0 0 {tables.RESISTOR} l={length}\nva a 0 1\n"
            f"xc c c 0 {tables.RESISTOR} l={length}\nvc c 0 dc 0 ac 1\n"
            ".control\nop\nlet r = 1 / abs(i(va))\nprint r\nac lin 1 1e6 1e6\n"
            "let c = abs(imag(i(vc))) / (2 * pi * 1e6)\nprint c\n.endc")
    for process, passive, temp in (("tt", "nom", 27.0), ("ss", "high", -40.0), ("ff", "low", 125.0),
                                   ("tt", "nom", 60.0)):
        found = spice.run(body, tmp_path / f"{process}{passive}{temp:g}", process=process, temp=temp,
                          passive=passive)
        resistor = tables.Resistor(process, passive, BUILT)
        tolerance = 0.001 if temp in tables.TEMPERATURES else 0.005
        assert resistor.resistance(length, temp) == pytest.approx(found["r"], rel=tolerance)
        assert resistor.capacitance(length, temp) == pytest.approx(found["c"], rel=0.01)
    typical, slow = (tables.Resistor(process, "high", BUILT).resistance(length, -40.0) for process in ("tt", "ss"))
    assert 0.95 < slow / typical < 0.99


def test_resistor_corners_and_coefficient():
    nominal, low, high = (tables.Resistor("tt", passive, BUILT) for passive in ("nom", "low", "high"))
    assert high.resistance(100, 27) > nominal.resistance(100, 27) > low.resistance(100, 27)
    assert nominal.resistance(100, -40) < nominal.resistance(100, 27) < nominal.resistance(100, 125)
    assert nominal.resistance(100, 27) == pytest.approx(100.5e3, rel=0.005)
    with pytest.raises(tables.TableError, match="temp = 126 is outside"):
        nominal.resistance(100, 126)
    with pytest.raises(tables.TableError, match="unknown passive corner 'nokit'"):
        tables.Resistor("tt", "nokit", BUILT)
    with pytest.raises(tables.TableError, match="unknown process 'nokit'"):
        tables.Resistor("nokit", "nom", BUILT)


# ==================================================================
# Build: bad inputs, failures and repeatability
# ==================================================================

def test_unknown_device_writes_nothing(tmp_path, capsys):
    out = tmp_path / "tables"
    assert cli.main(["tables", "--device", "nokit", "--out", str(out), "--limits", str(LIMITS)]) == 2
    assert "unknown device 'nokit'" in capsys.readouterr().err
    assert not out.exists()


def test_missing_pdk_root_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "tables"
    assert cli.main(["tables", "--out", str(out), "--limits", str(LIMITS)]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not out.exists()


def test_longest_runs_start_first():
    small, large = small_device_of(PFET_LVT), tables.device(PFET_LVT)
    other = replace(small, name="nokit")
    assert tables.longest_first([small, large]) == [large, small]
    assert tables.longest_first([large, small]) == [large, small]
    assert tables.longest_first([other, small]) == tables.longest_first([small, other]) == [other, small]
    assert large.columns == 6 * 16 * 10 * (6 + 3)


def test_specification_corners():
    corners = tables.specification_corners(LIMITS)
    assert ("ss", -40.0) in corners and ("ff", 125.0) in corners and ("tt", 27.0) in corners
    assert ("tt", 125.0) not in corners and len(corners) == 5


def test_garbled_or_off_grid_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(tables.TableError, match="can't read the corners"):
        tables.specification_corners(limits)
    limits.write_text("[[corner]]\nname = 'warm'\nprocess = 'tt'\ntemp = 100\n")
    with pytest.raises(tables.TableError, match="outside the table grid"):
        tables.specification_corners(limits)


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_failed_run_leaves_no_table(tmp_path, monkeypatch):
    # The fake writes a partial sweep, then fails as an interrupted ngspice would
    fake_ngspice(tmp_path, monkeypatch, "printf 'Binary:\\n1234' > dc0.raw\necho 'fatal: killed'\nexit 1\n")
    out = tmp_path / "tables"
    with pytest.raises(tables.TableError, match="1 of 1 tables failed"):
        tables.build(["nfet_01v8_lvt"], [("tt", 27.0)], out, jobs=1, resistor=False, report=lambda line: None)
    assert not list(out.glob("*/*.npz"))


def small_device_of(name):
    # Two widths and three lengths keep the build runs of these tests to a few seconds
    return replace(tables.device(name), widths=(0.42, 1.25), lengths=(0.5, 0.7, 1.0))


def small_device(monkeypatch):
    small = small_device_of(PFET_LVT)
    monkeypatch.setitem(tables.DEVICES, PFET_LVT, small)
    return small


def test_short_sweep_is_refused(tmp_path, monkeypatch):
    # A sweep that stops early (as a run that fails to converge does) must not become a table
    small_device(monkeypatch)
    deck = tables.transistor_deck

    def cut(*arguments):
        return deck(*arguments).replace("dc vg 0 -1.2 -0.01", "dc vg 0 -1 -0.01", 1)

    monkeypatch.setattr(tables, "transistor_deck", cut)
    with pytest.raises(tables.TableError, match="holds 101 of 121 gate points"):
        tables.build_transistor(PFET_LVT, "tt", 27.0, tmp_path)
    assert not list(tmp_path.glob("*/*.npz"))


def test_interrupted_write_leaves_no_table(tmp_path, monkeypatch):
    calls = []

    def interrupted(*arguments, **keywords):
        calls.append(1)
        if len(calls) > 2:
            raise KeyboardInterrupt
        return original(*arguments, **keywords)

    original = np.lib.format.write_array
    monkeypatch.setattr(np.lib.format, "write_array", interrupted)
    path = tmp_path / "device" / "tt_27C.npz"
    with pytest.raises(KeyboardInterrupt):
        tables.write_arrays(path, {"a": np.zeros(3), "b": np.ones(3), "c": np.ones(2)}, {"format": 1})
    assert not path.exists() and not list(path.parent.iterdir())


def test_second_build_is_identical(tmp_path, monkeypatch):
    small_device(monkeypatch)
    first = tables.build_transistor(PFET_LVT, "tt", 27.0, tmp_path / "first")
    second = tables.build_transistor(PFET_LVT, "tt", 27.0, tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()
    assert tables.Table(first).noise("thermal", 1.25, 0.7, 0.6, 0.6) > 0


def test_garbled_table_files(tmp_path):
    path = tmp_path / "tt_27C.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(tables.TableError, match="garbled table file"):
        tables.Table(path)

    good = tables.table_path(BUILT, NFET_LVT, "tt", 27.0)
    if not good.is_file():
        pytest.fail("the tt 27 C table is not built")
    path.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    with pytest.raises(tables.TableError, match="garbled table file"):
        tables.Table(path)

    with zipfile.ZipFile(good) as archive:
        arrays = {Path(name).stem: np.load(archive.open(name)) for name in archive.namelist()}
    meta = {"format": tables.FORMAT, "device": "nokit", "process": "tt", "temp": 27.0,
            "quantities": list(tables.QUANTITIES), "noise": []}
    arrays.pop("meta")
    arrays["data"] = arrays["data"][:, :, :-1]
    tables.write_arrays(path, arrays, meta)
    with pytest.raises(tables.TableError, match="do not match the axes"):
        tables.Table(path)


def test_raw_reader_refuses_cut_files(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ta\tv\n\t1\tb\tv\nBinary:\n"
                     + np.zeros(5).tobytes())
    with pytest.raises(spice.SpiceError, match="cut short"):
        spice.read_raw(path)
    path.write_bytes(b"Title: x\nNo. Points: 3\n")
    with pytest.raises(spice.SpiceError, match="not a binary raw file"):
        spice.read_raw(path)


# ==================================================================
# Plots
# ==================================================================

def test_plots_are_written(tmp_path):
    written = plot.write(BUILT, tmp_path, LIMITS)
    assert len(written) == len(tables.DEVICES) + 1
    assert all(path.stat().st_size > 10000 for path in written)


def test_plots_need_every_table(tmp_path):
    with pytest.raises(tables.TableError, match="no table at"):
        plot.write(tmp_path / "nokit", tmp_path / "plots", LIMITS)
    assert not (tmp_path / "plots").exists() or not list((tmp_path / "plots").iterdir())
