# ------------------------------------------------------------------
# test_layout_check.py : guard ring and dummy check of cell GDS
# ------------------------------------------------------------------

import os
import re
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from kantri import cli, layout_check, sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/layout"
CONFIG = ROOT / "layout/check_layout.toml"

# KANTRI_GDS and KANTRI_SIZES point the tests at another build of the
# cell and at the sizes file that it was drawn from.
GDS = Path(os.environ.get("KANTRI_GDS", ROOT / "build/layout/ec_preamp.gds"))
SIZES = Path(os.environ.get("KANTRI_SIZES", ROOT / "design/echo_comparator/sizes.toml"))


def run(capsys, *gds, config=CONFIG, sizes_path=SIZES):
    arguments = ["check-layout", "--config", str(config), "--sizes", str(sizes_path), *map(str, gds)]
    status = cli.main(arguments)
    output = capsys.readouterr()
    return status, output.out.splitlines(), output.err


# ==================================================================
# Clean cell and its damaged copies
# ==================================================================

@pytest.fixture(scope="module")
def clean():
    assert GDS.is_file(), "run make layout first"
    layout, top = layout_check.read_gds(GDS)
    dbu = layout.dbu
    regions = layout_check.flat_regions(layout, top)
    gates = layout_check.find_gates(regions, layout_check.extract(regions, top.name, dbu), dbu)
    groups = sizes.load(SIZES, top.name)
    pair = layout_check.group_gates(gates, "pair", groups["pair"], dbu)
    switch = layout_check.group_gates(gates, "switch", groups["switch"], dbu)
    return SimpleNamespace(regions=regions, dbu=dbu, pair=pair, switch=switch, rows=layout_check.rows(pair))


def edited(tmp_path, change):
    layout = db.Layout()
    layout.read(str(GDS))
    change(layout, layout.top_cell())
    path = tmp_path / "ec_preamp.gds"
    layout.write(str(path))
    return path


def cut(layout, top, layer, box):
    # Flatten the one layer into the top cell first, so that the cut
    # reaches shapes of every subcell.
    index = layout.layer(*layout_check.LAYERS[layer])
    remaining = db.Region(top.begin_shapes_rec(index)) - db.Region(box)
    layout.clear_layer(index)
    top.shapes(index).insert(remaining)


def ring_around(taps, gates):
    """Outer and hole extents of the tap polygon around all the gates."""
    for polygon in taps.merged(True, 0).each():
        holes = db.Region(polygon).holes()
        if all((db.Region(gate.box) - holes).is_empty() for gate in gates):
            return polygon.bbox(), holes.bbox()
    raise AssertionError("the clean cell has no tap ring around the group")


def units_of(layout, top, gates):
    diff = layout.layer(*layout_check.LAYERS["diff"])
    units = [unit for unit in top.each_inst() if any(gate.box.inside(unit.bbox(diff)) for gate in gates)]
    assert len(units) == len(gates)
    return units


def leading_dummies(row):
    count = next(index for index, gate in enumerate(row) if not gate.dummy)
    return row[:count]


def row_name(row, dbu):
    low = min(gate.across[0] for gate in row)
    high = max(gate.across[1] for gate in row)
    axis = "y" if row[0].along_x else "x"
    return f"row at {axis}={layout_check.micron((low + high) / 2, dbu)} um"


def active_end(row, gate, dbu):
    axis = "x" if row[0].along_x else "y"
    return f"ec_preamp: pair: {row_name(row, dbu)} ends in an active gate at " \
           f"{axis}={layout_check.micron(gate.along / 2, dbu)} um"


# ==================================================================
# Clean cell
# ==================================================================

def test_clean_cell_passes(capsys, clean):
    status, lines, error = run(capsys, GDS)
    assert status == 0, (lines, error)
    assert lines == ["check-layout ec_preamp: pass"]


def test_clean_cell_has_dummy_ended_pair_rows(clean):
    assert len(clean.rows) >= 1
    for row in clean.rows:
        assert row[0].dummy and row[-1].dummy
        assert not all(gate.dummy for gate in row)


def test_turned_cell_passes(capsys, tmp_path):
    def turn(layout, top):
        top.name = "ec_preamp_core"
        wrapper = layout.create_cell("ec_preamp")
        wrapper.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90)))

    status, lines, error = run(capsys, edited(tmp_path, turn))
    assert status == 0, (lines, error)


# ==================================================================
# Guard rings
# ==================================================================

@pytest.mark.parametrize("left_dbu, passes", [(10, True), (-10, False)])
def test_ntap_ring_opens_only_when_cut_through(capsys, tmp_path, clean, left_dbu, passes):
    # A notch that leaves 10 nm of the bar keeps the ring closed, a slit
    # 10 nm past the inner edge opens it.
    outer, hole = ring_around(clean.regions["ntap"], clean.pair)
    middle = (hole.bottom + hole.top) // 2
    slit = db.Box(outer.left - 10, middle, hole.left - left_dbu, middle + 10)
    status, lines, error = run(capsys, edited(tmp_path, lambda layout, top: cut(layout, top, "tap", slit)))
    if passes:
        assert status == 0, (lines, error)
        return
    assert status == 1
    assert f"ec_preamp: pair: no closed n-tap ring around {len(clean.pair)} gates" in lines
    assert lines[-1] == "check-layout ec_preamp: FAIL"


def test_ntap_ring_removed_fails(capsys, tmp_path, clean):
    outer, _ = ring_around(clean.regions["ntap"], clean.pair)
    status, lines, _ = run(capsys, edited(tmp_path, lambda layout, top: cut(layout, top, "tap", outer)))
    assert status == 1
    assert f"ec_preamp: pair: no closed n-tap ring around {len(clean.pair)} gates" in lines


def test_switch_ptap_ring_removed_fails(capsys, tmp_path, clean):
    outer, _ = ring_around(clean.regions["ptap"], clean.switch)
    status, lines, _ = run(capsys, edited(tmp_path, lambda layout, top: cut(layout, top, "tap", outer)))
    assert status == 1
    assert f"ec_preamp: switch: no closed p-tap ring around {len(clean.switch)} gates" in lines
    assert lines[-1] == "check-layout ec_preamp: FAIL"


def ring(x1, y1, x2, y2, width=410):
    return db.Region(db.Box(x1, y1, x2, y2)) - db.Region(db.Box(x1 + width, y1 + width, x2 - width, y2 - width))


def finger(x, y, dummy=False, along_x=True):
    box = db.Box(x, y, x + 500, y + 5000) if along_x else db.Box(x, y, x + 5000, y + 500)
    return layout_check.Gate(box, along_x, True, dummy)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_split_over_two_rings_fails(order):
    # Two rings that share a bar merge into one polygon with two holes,
    # which counts as one ring.
    gates = [finger(1000, 1000), finger(12000, 1000)][::order]
    apart = ring(0, 0, 10000, 7000) + ring(11000, 0, 21000, 7000)
    joined = ring(0, 0, 11000, 7000) + ring(10590, 0, 21000, 7000)
    assert layout_check.ring_findings(gates, apart, "n-tap", single=True) == ["no single n-tap ring holds all 2 gates"]
    assert layout_check.ring_findings(gates, apart, "p-tap", single=False) == []
    assert layout_check.ring_findings(gates, joined, "n-tap", single=True) == []


@pytest.mark.parametrize("overlap, closed", [(1, True), (0, False)])
def test_ring_bars_meeting_at_corners_are_open(overlap, closed):
    bars = db.Region()
    for box in [db.Box(0, 410 - overlap, 410, 9590 + overlap), db.Box(9590, 410 - overlap, 10000, 9590 + overlap),
                db.Box(410, 0, 9590, 410), db.Box(410, 9590, 9590, 10000)]:
        bars.insert(box)
    found = layout_check.ring_findings([finger(3000, 3000)], bars, "p-tap", single=False)
    assert found == ([] if closed else ["no closed p-tap ring around 1 gate"])


# ==================================================================
# Gates
# ==================================================================

def tied_through_resistor(marked):
    """One transistor whose gate poly runs on as a resistor body and then
    through li1 to both its source and drain."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tie")
    shapes = {
        "diff":  [(0, 0, 1500, 5000)],
        "poly":  [(500, -500, 1000, 12000)],
        "rpoly": [(500, 6000, 1000, 11000)] if marked else [],
        "licon": [(165, 2000, 335, 2170), (1165, 2000, 1335, 2170), (665, 11500, 835, 11670)],
        "li1":   [(80, 1900, 420, 13000), (1080, 1900, 1420, 13000), (80, 11400, 1420, 13000)],
    }
    for layer, boxes in shapes.items():
        index = layout.layer(*layout_check.LAYERS[layer])
        for box in boxes:
            top.shapes(index).insert(db.Box(*box))
    regions = layout_check.flat_regions(layout, top)
    return layout_check.find_gates(regions, layout_check.extract(regions, "tie", 0.001), 0.001)


@pytest.mark.parametrize("marked", [False, True])
def test_poly_resistor_is_no_short(marked):
    [gate] = tied_through_resistor(marked)
    assert (gate.along_x, gate.width, gate.length) == (True, 5000, 500)
    assert gate.dummy is not marked


GROUP = {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 5.0, "l": 0.5, "units": 1, "devices": 1}


@pytest.mark.parametrize("along_x", [True, False])
def test_gate_size_follows_the_channel(along_x):
    gate = finger(0, 0, along_x=along_x)
    crossed = layout_check.Gate(db.Box(0, 0, 5000, 500), True, True, False)
    assert layout_check.group_gates([crossed, gate], "pair", GROUP, 0.001) == [gate]


def test_gate_of_the_other_polarity_is_left_out():
    nmos = layout_check.Gate(db.Box(0, 0, 500, 5000), True, False, False)
    with pytest.raises(layout_check.LayoutCheckError, match="no PMOS gate of w 5.0 l 0.5"):
        layout_check.group_gates([nmos], "pair", GROUP, 0.001)


def test_gate_without_a_channel_direction_fails():
    shapeless = layout_check.Gate(db.Box(0, 0, 5000, 500), None, True, False)
    with pytest.raises(layout_check.LayoutCheckError, match="not a rectangle with source and drain"):
        layout_check.group_gates([finger(0, 0), shapeless], "pair", GROUP, 0.001)


# ==================================================================
# Pair row dummies
# ==================================================================

def test_dummies_removed_at_the_start_of_a_row_fail(capsys, tmp_path, clean):
    row = clean.rows[0]
    doomed = leading_dummies(row)

    def remove(layout, top):
        for unit in units_of(layout, top, doomed):
            unit.delete()

    status, lines, _ = run(capsys, edited(tmp_path, remove))
    assert status == 1
    remaining = row[len(doomed):]
    assert lines == [active_end(remaining, remaining[0], clean.dbu), "check-layout ec_preamp: FAIL"]


def test_dummy_unshorted_at_the_end_of_a_row_fails(capsys, tmp_path, clean):
    # Clearing li1 over the last unit leaves its gate on the poly and its
    # strips on the diffusion contacts, three nets, so it reads as active.
    row = clean.rows[-1]
    last = row[-1]

    def unshort(layout, top):
        cut(layout, top, "li1", units_of(layout, top, [last])[0].bbox())

    status, lines, _ = run(capsys, edited(tmp_path, unshort))
    assert status == 1
    assert lines == [active_end(row, last, clean.dbu), "check-layout ec_preamp: FAIL"]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("active, x", [(0, "0.250"), (2, "2.250")])
def test_active_end_found_in_either_order(order, active, x):
    row = [finger(step * 1000, 0, dummy=step != active) for step in range(3)][::order]
    found = layout_check.rows(row)
    assert [[gate.box.left for gate in each] for each in found] == [[0, 1000, 2000]]
    assert layout_check.row_findings(found[0], 0.001) == [f"row at y=2.500 um ends in an active gate at x={x} um"]


@pytest.mark.parametrize("order", [1, -1])
def test_rows_split_across_in_either_order(order):
    gates = [finger(x, y, dummy=x != 1000) for y in (0, 6000) for x in (0, 1000, 2000)]
    gates = gates[::order]
    found = layout_check.rows(gates)
    assert [[(gate.box.left, gate.box.bottom) for gate in row] for row in found] == [
        [(0, 0), (1000, 0), (2000, 0)], [(0, 6000), (1000, 6000), (2000, 6000)]]
    assert all(layout_check.row_findings(row, 0.001) == [] for row in found)


def test_staggered_gates_share_a_row():
    found = layout_check.rows([finger(0, 0, True), finger(1000, 4999), finger(2000, 0, True)])
    assert len(found) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_row_running_along_y(order):
    row = [finger(0, step * 1000, dummy=step > 0, along_x=False) for step in range(3)][::order]
    found = layout_check.rows(row)
    assert layout_check.row_findings(found[0], 0.001) == ["row at x=2.500 um ends in an active gate at y=0.250 um"]


def test_row_of_dummies_only_fails():
    row = layout_check.rows([finger(0, 0, True), finger(1000, 0, True)])[0]
    assert layout_check.row_findings(row, 0.001) == ["row at y=2.500 um holds no active gate"]


def test_lone_active_gate_is_named_once():
    row = layout_check.rows([finger(0, 0)])[0]
    assert layout_check.row_findings(row, 0.001) == ["row at y=2.500 um ends in an active gate at x=0.250 um"]


# ==================================================================
# Inputs that can't be checked
# ==================================================================

def test_missing_gds_fails(capsys, tmp_path):
    status, lines, error = run(capsys, tmp_path / "ec_preamp.gds")
    assert status == 2
    assert "ec_preamp.gds: no such GDS file" in error
    assert lines[-1].endswith("FAIL, not checked")


def test_text_file_fails(capsys, tmp_path):
    path = tmp_path / "ec_preamp.gds"
    path.write_text("ec_preamp bounding box 0 0 88.44 44.08\n")
    status, _, error = run(capsys, path)
    assert status == 2
    assert "not a GDS file" in error


def test_truncated_gds_fails(capsys, tmp_path):
    path = tmp_path / "ec_preamp.gds"
    path.write_bytes(GDS.read_bytes()[: GDS.stat().st_size // 2])
    status, _, error = run(capsys, path)
    assert status == 2
    assert "not readable as GDS" in error


@pytest.mark.parametrize("spares, count", [(0, 0), (1, 2)])
def test_gds_needs_one_top_cell(capsys, tmp_path, spares, count):
    layout = db.Layout()
    if spares:
        layout.read(str(GDS))
        layout.create_cell("spare")
    path = tmp_path / "ec_preamp.gds"
    layout.write(str(path))
    status, _, error = run(capsys, path)
    assert status == 2
    assert f"needs exactly one top cell, has {count}" in error


def test_one_bad_gds_fails_the_run(capsys, tmp_path):
    status, lines, _ = run(capsys, GDS, tmp_path / "ec_bias.gds")
    assert status == 2
    assert "check-layout ec_preamp: pass" in lines
    assert lines[-1].endswith("ec_bias.gds: FAIL, not checked")


@pytest.mark.parametrize("case, message", [
    ("absent_group.toml",   "group keeper is not in"),
    ("not_transistor.toml", "cin: sky130_fd_pr__cap_mim_m3_1 is not a transistor"),
    ("pmos_as_nmos.toml",   "pair: sky130_fd_pr__pfet_01v8_lvt is not an NMOS device"),
    ("no_group.toml",       "[ec_preamp] names no group"),
    ("unknown_key.toml",    "[ec_preamp] has unknown keys ['pair']"),
    ("other_cell.toml",     "cell ec_preamp has no table"),
    ("absent.toml",         "no such layout check configuration"),
    ("garbled.toml",        "not readable as TOML"),
])
def test_bad_configuration_fails(capsys, case, message):
    status, _, error = run(capsys, GDS, config=CASES / case)
    assert status == 2
    assert message in error


def test_size_one_nanometre_off_finds_no_gates(capsys, tmp_path):
    text = SIZES.read_text()
    section = text.index("[ec_preamp.pair]")
    match = re.compile(r"^w\s*=\s*([0-9.]+)", re.MULTILINE).search(text, section)
    wider = f"{float(match.group(1)) + 0.001:.3f}"
    path = tmp_path / "sizes.toml"
    path.write_text(text[: match.start(1)] + wider + text[match.end(1):])
    status, _, error = run(capsys, GDS, sizes_path=path)
    assert status == 2
    assert f"ec_preamp: pair: no PMOS gate of w {float(wider)}" in error


def test_missing_sizes_file_fails(capsys, tmp_path):
    status, _, error = run(capsys, GDS, sizes_path=tmp_path / "sizes.toml")
    assert status == 2
    assert "no such sizes file" in error
