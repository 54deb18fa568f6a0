# ------------------------------------------------------------------
# test_tables.py : gm/ID tables against independent ngspice runs
# ------------------------------------------------------------------

import os
import stat
import zipfile
from pathlib import Path

import numpy as np
import pytest

from kantri import cli, plot, spice, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "echo_comparator.limits.toml"
CORNERS = [("tt", 27.0), ("ss", -40.0), ("ss", 125.0), ("ff", -40.0), ("ff", 125.0)]
CURRENT_BAND = 0.03
CAPACITANCE_BAND = 0.05

# Off-grid in every axis: weak inversion, moderate inversion at a pair's
# body bias, strong inversion, a switch in triode, and a long device
POINTS = {
    "weak":     (1.0, 0.6, 0.305, 0.375, 0.3),
    "moderate": (4.0, 1.2, 0.515, 0.75, 0.5),
    "strong":   (10.0, 2.75, 0.905, 1.05, 0.1),
    "triode":   (0.42, 0.46, 1.155, 0.035, 0.7),
    "long":     (1.0, 3.5, 0.655, 0.5, 0.9),
}
SWITCH_TRIODE = (0.42, 0.21, 1.155, 0.035, 0.7)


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

@pytest.mark.parametrize("process, temp", CORNERS, ids=[f"{p}_{t:g}" for p, t in CORNERS])
@pytest.mark.parametrize("name", list(tables.DEVICES))
def test_lookup_agrees_with_operating_point(name, process, temp, tmp_path):
    # A swapped corner, a missing log axis or a PMOS sign would each miss by far more than 3 %
    table = built(name, process, temp)
    points = dict(POINTS)
    if name == "sky130_fd_pr__nfet_01v8":
        points["short"] = SWITCH_TRIODE
    expected = operating_points(name, process, temp, list(points.values()), tmp_path)
    misses = []
    for (label, point), reference in zip(points.items(), expected):
        for quantity, band in (("id", CURRENT_BAND), ("gm", CURRENT_BAND), ("cgg", CAPACITANCE_BAND),
                               ("cgs", CAPACITANCE_BAND), ("cgdo", CAPACITANCE_BAND), ("capbd", CAPACITANCE_BAND),
                               ("capbs", CAPACITANCE_BAND)):
            found = table.lookup(quantity, *point)
            if error(found, reference[quantity]) > band:
                misses.append(f"{label} {quantity}: table {found:.4g}, ngspice {reference[quantity]:.4g}")
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("process, temp", CORNERS, ids=[f"{p}_{t:g}" for p, t in CORNERS])
@pytest.mark.parametrize("name", list(tables.DEVICES))
def test_drain_capacitances_agree_in_triode(name, process, temp, tmp_path):
    table = built(name, process, temp)
    point = SWITCH_TRIODE if name == "sky130_fd_pr__nfet_01v8" else POINTS["triode"]
    reference = operating_points(name, process, temp, [point], tmp_path)[0]
    for quantity in ("cgd", "cdd"):
        assert error(table.lookup(quantity, *point), reference[quantity]) < CAPACITANCE_BAND, quantity


# Listed miss: cgd and cdd are intrinsic only (overlap is not in them), change sign in weak
# inversion and fall to a few aF in saturation, and lookups there miss 5 % by 30 % and more
# (tables datasheet, section 5). Those of pfet_01v8_lvt keep one sign and pass.
@pytest.mark.xfail(reason="listed miss: cgd and cdd near zero in saturation", strict=False)
@pytest.mark.parametrize("name", ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8",
                                  "sky130_fd_pr__pfet_01v8"])
def test_drain_capacitances_in_saturation(name, tmp_path):
    table = built(name, "ff", 125.0)
    point = POINTS["moderate"]
    reference = operating_points(name, "ff", 125.0, [point], tmp_path)[0]
    for quantity in ("cgd", "cdd"):
        assert error(table.lookup(quantity, *point), reference[quantity]) < CAPACITANCE_BAND, quantity


def test_width_is_tabulated_not_scaled(tmp_path):
    # At ss_cold the kit's corner shift grows as 1/W, so a 4 um table scaled to 0.42 um misses
    name = "sky130_fd_pr__pfet_01v8_lvt"
    point = (0.42, 1.0, 0.405, 0.6, 0.0)
    for process, temp in (("ss", -40.0), ("ff", 125.0)):
        table = built(name, process, temp)
        reference = operating_points(name, process, temp, [point], tmp_path / process)[0]["id"]
        scaled = table.lookup("id", 4.0, *point[1:]) * 0.42 / 4.0
        assert error(table.lookup("id", *point), reference) < CURRENT_BAND
        assert error(scaled, reference) > 0.15, f"{process}: scaling would have passed"


@pytest.mark.parametrize("name", list(tables.DEVICES))
@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_corner_order_at_one_temperature(name, temp):
    # tt is built at -40 C and 125 C for the signal devices only
    point = (4.0, 0.5, 0.55, 0.6, 0.0)
    processes = tables.PROCESSES if tables.device(name).signal else ("ss", "ff")
    current = {process: built(name, process, temp).lookup("id", *point) for process in processes}
    assert current["ff"] > current.get("tt", current["ss"]) >= current["ss"]
    assert current["ff"] > current["ss"]


SLOPES = [(name, process) for name in tables.DEVICES for process in tables.PROCESSES
          if tables.device(name).signal or process != "tt"]


@pytest.mark.parametrize("name, process", SLOPES)
def test_temperature_slope_changes_sign_at_zero_coefficient(name, process):
    # The NMOS devices cross near 0.8 V and 0.9 V; the PMOS devices keep rising with
    # temperature up to 1.2 V, so only their slope below the crossing is held
    cold, hot = built(name, process, -40.0), built(name, process, 125.0)
    vgs = np.array(tables.VGS[20:])
    rise = hot.lookup("id", 4.0, 1.0, vgs, 0.6) - cold.lookup("id", 4.0, 1.0, vgs, 0.6)
    assert rise[0] > 0
    if tables.device(name).polarity > 0:
        crossing = vgs[np.argmax(rise < 0)]
        assert 0.7 < crossing < 1.0 and np.all(rise[vgs > crossing] < 0)
    else:
        assert np.all(rise > 0)


def test_switch_devices_carry_no_noise():
    table = built("sky130_fd_pr__nfet_01v8", "tt", 27.0)
    with pytest.raises(tables.TableError, match="signal devices only"):
        table.noise("thermal", 0.42, 0.5, 0.6, 0.6)


def test_derived_quantities():
    table = built("sky130_fd_pr__nfet_01v8_lvt", "tt", 27.0)
    point = (4.0, 0.5, 0.6, 0.6, 0.0)
    gm, current = table.lookup("gm", *point), table.lookup("id", *point)
    assert table.lookup("gm_id", *point) == pytest.approx(gm / current)
    assert table.lookup("id_w", *point) == pytest.approx(current / 4.0)
    assert table.lookup("ft", *point) == pytest.approx(gm / (2 * np.pi * table.lookup("cgg", *point)))
    assert table.lookup("gain", *point) == pytest.approx(gm / table.lookup("gds", *point))
    assert 2 < table.lookup("gm_id", *point) < 30


def test_grid_points_are_exact():
    table = built("sky130_fd_pr__nfet_01v8_lvt", "tt", 27.0)
    stored = table.data["id"][2, 3, 1, 7, 60]
    assert table.lookup("id", tables.WIDTHS[2], tables.LENGTHS[3], tables.VGS[60], tables.VDS[7],
                        tables.VSB[1]) == pytest.approx(stored, rel=1e-12)


def test_lookup_takes_arrays():
    table = built("sky130_fd_pr__nfet_01v8_lvt", "tt", 27.0)
    found = table.lookup("id", 4.0, 0.5, np.array([0.3, 0.6, 0.9]), 0.6)
    assert found.shape == (3,) and found[0] < found[1] < found[2]


# ==================================================================
# Grid edges
# ==================================================================

EDGES = [("w", 0), ("l", 1), ("vgs", 2), ("vds", 3), ("vsb", 4)]


@pytest.mark.parametrize("axis, position", EDGES)
@pytest.mark.parametrize("end", ["low", "high"])
def test_lookup_edges(axis, position, end):
    table = built("sky130_fd_pr__nfet_01v8_lvt", "tt", 27.0)
    values = table.axes[axis]
    edge = values[0] if end == "low" else values[-1]
    step = -1e-3 if end == "low" else 1e-3
    point = [2.0, 1.2, 0.6, 0.6, 0.3]

    point[position] = edge - step * 1e-3
    assert np.isfinite(table.lookup("gm", *point))
    point[position] = edge + step
    with pytest.raises(tables.TableError, match=rf"{axis} = {point[position]:g} is outside the grid"):
        table.lookup("gm", *point)


def test_noise_lookup_edges():
    table = built("sky130_fd_pr__nfet_01v8_lvt", "tt", 27.0)
    assert table.noise("thermal", 4.0, 0.5, tables.NOISE_VGS[0], 0.6) > 0
    with pytest.raises(tables.TableError, match="vgs = 0.19 is outside"):
        table.noise("thermal", 4.0, 0.5, 0.19, 0.6)
    with pytest.raises(tables.TableError, match="vsb = 0.81 is outside"):
        table.noise("thermal", 4.0, 0.5, 0.6, 0.6, 0.81)


def test_unknown_quantities():
    table = built("sky130_fd_pr__nfet_01v8_lvt", "tt", 27.0)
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

NOISE_POINTS = [("sky130_fd_pr__pfet_01v8_lvt", "ss", -40.0, (4.0, 0.5, 0.6, 0.6, 0.4)),
                ("sky130_fd_pr__nfet_01v8_lvt", "tt", 27.0, (1.0, 2.0, 0.5, 0.3, 0.0))]


@pytest.mark.parametrize("name, process, temp, point", NOISE_POINTS, ids=["pfet_ss_cold", "nfet_tt"])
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


def test_specification_corners():
    corners = tables.specification_corners(LIMITS)
    assert ("ss", -40.0) in corners and ("ff", 125.0) in corners and ("tt", 125.0) in corners
    assert ("ss", 27.0) not in corners and len(corners) == 7
    assert len(tables.specification_corners(LIMITS, with_typical=False)) == 5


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


def test_short_sweep_is_refused(tmp_path, monkeypatch):
    # A sweep that stops early (as a run that fails to converge does) must not become a table
    deck = tables.transistor_deck

    def cut(*arguments):
        return deck(*arguments).replace("dc vg 0 1.2 0.01", "dc vg 0 1 0.01", 1)

    monkeypatch.setattr(tables, "transistor_deck", cut)
    with pytest.raises(tables.TableError, match="holds 101 of 121 gate points"):
        tables.build_transistor("nfet_01v8_lvt", "tt", 27.0, tmp_path)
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


def test_second_build_is_identical(tmp_path):
    name, process, temp = "sky130_fd_pr__nfet_01v8_lvt", "tt", 27.0
    again = tables.build_transistor(name, process, temp, tmp_path)
    assert again.read_bytes() == tables.table_path(BUILT, name, process, temp).read_bytes()


def test_garbled_table_files(tmp_path):
    path = tmp_path / "tt_27C.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(tables.TableError, match="garbled table file"):
        tables.Table(path)

    good = tables.table_path(BUILT, "sky130_fd_pr__nfet_01v8_lvt", "tt", 27.0)
    if not good.is_file():
        pytest.fail("the tt 27 C table is not built")
    path.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    with pytest.raises(tables.TableError, match="garbled table file"):
        tables.Table(path)

    with zipfile.ZipFile(good) as archive:
        arrays = {Path(name).stem: np.load(archive.open(name)) for name in archive.namelist()}
    meta = {"format": tables.FORMAT, "device": "nokit", "process": "tt", "temp": 27.0,
            "quantities": list(tables.QUANTITIES), "noise": list(tables.NOISE)}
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
