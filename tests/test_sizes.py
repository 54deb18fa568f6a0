# ------------------------------------------------------------------
# test_sizes.py : sizes file, schematic and layout agree
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from kantri import sizes
from kantri.cli import main
from kantri.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizes"


@pytest.fixture
def case(tmp_path):
    for name in ("sizes.toml", "schematic.spice", "layout.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def run(folder):
    views = {"schematic": folder / "schematic.spice", "layout": folder / "layout.spice"}
    return sizes.compare(folder / "sizes.toml", "pair_cell", views)


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new, count))


# ==================================================================
# The project's own cells
# ==================================================================

@pytest.mark.parametrize("cell", ["ec_preamp", "ec_bias"])
def test_own_cell_views_agree_with_sizes_file(cell):
    schematic = ROOT / f"build/netlist/{cell}.spice"
    layout = ROOT / f"build/layout/{cell}.ext.spice"
    assert schematic.is_file() and layout.is_file(), "run make netlist layout first"
    views = {"schematic": schematic, "layout": layout}
    assert sizes.compare(ROOT / "design/echo_comparator/sizes.toml", cell, views) == []


# ==================================================================
# Agreement and each kind of disagreement
# ==================================================================

def test_matching_case_passes(case):
    assert run(case) == []


@pytest.mark.parametrize("new", ["W=5.5", "W=4.5"])
def test_schematic_width_changed_either_way(case, new):
    edit(case / "schematic.spice", "W=5 nf=1 mult=2", new + " nf=1 mult=2")
    problems = run(case)
    assert problems and "schematic 2" in " ".join(problems)


@pytest.mark.parametrize("new", ["l=1.05", "l=0.95"])
def test_layout_length_changed_either_way(case, new):
    edit(case / "layout.spice", "w=5 l=1\nX1", f"w=5 {new}\nX1")
    problems = run(case)
    assert any("layout 3" in line for line in problems)


@pytest.mark.parametrize("new", ["l = 27.2", "l = 27.1"])
def test_sizes_file_changed_either_way(case, new):
    edit(case / "sizes.toml", "l       = 27.15", new.replace("l = ", "l       = "))
    problems = run(case)
    assert any("sizes file 0 units" in line for line in problems)
    assert any("sizes file 2 units" in line for line in problems)


def test_resistor_length_in_layout(case):
    edit(case / "layout.spice", "vss sky130_fd_pr__res_xhigh_po_0p35 l=27.15\nX6", "vss sky130_fd_pr__res_xhigh_po_0p35 l=27.5\nX6")
    assert run(case)


def test_missing_unit_in_layout(case):
    edit(case / "layout.spice", "X9 gp gn sky130_fd_pr__cap_mim_m3_1 l=18.45 w=18.45\n", "")
    assert any("layout 1" in line for line in run(case))


def test_shorted_dummy_is_not_counted(case):
    edit(case / "layout.spice", "X4 vdd vdd vdd vdd", "X4 vdd gp vdd vdd")
    assert run(case)


def test_units_read_from_m(case):
    edit(case / "schematic.spice", "MF=2 m=2", "MF=3 m=3")
    assert run(case)


# ==================================================================
# Missing and garbled input
# ==================================================================

def test_missing_sizes_file(case):
    (case / "sizes.toml").unlink()
    with pytest.raises(sizes.SizesError, match="no such sizes file"):
        run(case)


def test_missing_netlist(case):
    (case / "layout.spice").unlink()
    with pytest.raises(NetlistError, match="no such netlist"):
        run(case)


def test_garbled_sizes_file(case):
    edit(case / "sizes.toml", "[pair_cell.load]", "[pair_cell.load")
    with pytest.raises(sizes.SizesError, match="not readable as TOML"):
        run(case)


@pytest.mark.parametrize("old, new, message", [
    ("units   = 2\ndevices = 2", "units   = 2", "has no devices"),
    ("w       = 5.0", "w       = \"5\"", "wrong type"),
    ("w       = 5.0", "w       = -5.0", "not positive"),
    ("w       = 0.35", "w       = 0.69", "0.35 um wide"),
    ("devices = 1", "devices = 1\nfingers = 2", "unknown keys"),
])
def test_bad_sizes_entries(case, old, new, message):
    edit(case / "sizes.toml", old, new)
    with pytest.raises(sizes.SizesError, match=message):
        run(case)


def test_wrong_cell_name(case):
    views = {"schematic": case / "schematic.spice", "layout": case / "layout.spice"}
    with pytest.raises(sizes.SizesError, match="no section"):
        sizes.compare(case / "sizes.toml", "nokit_cell", views)


@pytest.mark.parametrize("old, new, message", [
    ("w=5 l=1\nX1", "w=abc l=1\nX1", "not a positive size"),
    ("w=5 l=1\nX1", "l=1\nX1", "no W or L"),
    ("w=5 l=1\nX1", "w=5 l=1 oops\nX1", "not name=value"),
    ("X8 gp gn", "X8 'gp gn", "unreadable"),
    ("l=18.45 w=18.45\nX9", "l=18.45 w=18.45 m=0\nX9", "has m"),
])
def test_garbled_netlist(case, old, new, message):
    edit(case / "layout.spice", old, new)
    with pytest.raises(NetlistError, match=message):
        run(case)


def test_command_line_exit_codes(case, capsys):
    arguments = ["check-sizes", "pair_cell", "--sizes", str(case / "sizes.toml"),
                 "--schematic", str(case / "schematic.spice"), "--layout", str(case / "layout.spice")]
    assert main(arguments) == 0
    edit(case / "layout.spice", "w=5 l=1\nX1", "w=6 l=1\nX1")
    assert main(arguments) == 1
    (case / "sizes.toml").unlink()
    assert main(arguments) == 2
