# ------------------------------------------------------------------
# test_switch.py : switch off-current against ngspice
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from kantri import sizes, spice, stage, switch, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
SIZES = ROOT / "design" / "echo_comparator" / "sizes.toml"
LIMITS = ROOT / "signoff" / "echo_comparator.limits.toml"
NAMES = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BAND = 0.20

# ngspice's default gmin, which the bench stage1 runs with, and the one of
# the device reading: at 1e-22 S the floor is gone and ngspice resolves
# about 2e-19 A, so only the cold hold currents stay out of reach.
BENCH_GMIN = 1e-12
DEVICE_GMIN = 1e-22

# Run S2 on the extracted cell, section 7 of doc/ec_preamp.rst
S2_HOLD = {"ss_hot": 7.43e-12, "ff_hot": 7.46e-12}
S2_HOLD_MOST = 7.5e-12
S2_OVERLOAD = {"ss_hot": 1.98e-9, "ff_hot": 3.88e-9}
S2_FACTOR = 1.2

# The xschem form of one finger's diffusion, as in the ec_preamp netlist
GEOMETRY = ("nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")


def levels(where):
    node = stage.REFERENCE * where.vdd
    return {"hold": (node, node - switch.HOLD_SPLIT), "over": (switch.OVERLOAD, node),
            "edge": (-switch.FORWARD_LIMIT, node)}


def simulate(where, folder, sizes_path=SIZES):
    """One deck a corner: hold, overload and forward-limit copies of the switch, each terminal on its own source.

    Returns {copy_terminal_reading: amperes into the terminal}, read at the
    bench's gmin and at the device's.
    """
    group = sizes.load(sizes_path, "ec_preamp")["switch"]
    lines = []
    for copy, (terminal, other) in levels(where).items():
        lines += [f"va_{copy} a_{copy} 0 {terminal!r}",
                  f"vb_{copy} b_{copy} 0 {other!r}",
                  f"vg_{copy} g_{copy} 0 0",
                  f"vw_{copy} w_{copy} 0 0",
                  f"x{copy} a_{copy} g_{copy} b_{copy} w_{copy} {group['model']} "
                  f"L={group['l']:g} W={group['w']:g} {GEOMETRY} m={group['units']}"]
    lines += [".control"]
    for reading, gmin in (("bench", BENCH_GMIN), ("device", DEVICE_GMIN)):
        lines += [f"option gmin={gmin:g}", "op"]
        for copy in levels(where):
            for end in "ab":
                lines += [f"let {copy}_{end}_{reading} = -i(v{end}_{copy})", f"print {copy}_{end}_{reading}"]
    lines += [".endc"]
    return spice.run("\n".join(lines), folder, process=where.process, temp=where.temp, vdd=where.vdd,
                     passive=where.passive)


def predict(where, floor=0.0):
    node = stage.REFERENCE * where.vdd
    options = {"sizes_path": SIZES, "folder": BUILT}
    return {"hold_a": switch.hold(where, floor=floor, **options),
            "hold_b": switch.off_current(where, node - switch.HOLD_SPLIT, node, floor=floor, **options),
            "over_a": switch.overload(where, floor=floor, **options),
            "edge_a": switch.overload(where, -switch.FORWARD_LIMIT, floor=floor, **options)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = {}
    for name in NAMES:
        where = stage.corner(name, LIMITS)
        found[name] = (predict(where), predict(where, BENCH_GMIN), simulate(where, tmp_path_factory.mktemp(name)))
    return found


def within(predicted, measured, band=BAND):
    # pytest.approx would pass anything under its 1e-12 absolute default, which is most of these
    return measured != 0 and abs(predicted - measured) <= band * abs(measured)


def cold(reason):
    return pytest.mark.xfail(strict=False, reason=reason)


# ==================================================================
# Proofs
# ==================================================================

# Both cold hold currents are 1.6e-20 A of junction leakage by the card, which
# ngspice reads as 0 A even at the device gmin
HOLD_CORNERS = ["tt", pytest.param("ss_cold", marks=cold("hold at ss_cold: predicted 1.6e-20 A, ngspice reads 0 A, "
                                                         "below its resolution of about 2e-19 A")),
                "ss_hot", pytest.param("ff_cold", marks=cold("hold at ff_cold: predicted 1.6e-20 A, ngspice reads "
                                                             "0 A, below its resolution of about 2e-19 A")),
                "ff_hot"]


@pytest.mark.parametrize("name", HOLD_CORNERS)
def test_hold_device(name, runs):
    device, _, found = runs[name]
    assert within(device["hold_a"].current, found["hold_a_device"])


@pytest.mark.parametrize("name", NAMES)
def test_hold_as_the_bench_reads_it(name, runs):
    # Below 125 C this is ngspice's floor, gmin times the node
    _, bench, found = runs[name]
    assert within(bench["hold_a"].current, found["hold_a_bench"])


@pytest.mark.parametrize("name", ["ss_hot", "ff_hot"])
def test_hold_difference_below_the_grid(name, runs):
    # The two ends' currents differ by twice the channel (VGS -0.35 V, VDS 5 mV,
    # both outside the table) and the junctions' small difference
    device, _, found = runs[name]
    predicted = device["hold_a"].current - device["hold_b"].current
    measured = found["hold_a_device"] - found["hold_b_device"]
    assert within(predicted, measured)


# Listed miss: at ss_hot the channel is 24 % of the hold difference
# (1.5e-16 A of 6.1e-16 A), so the junctions' difference decides it
# there; at ff_hot it is 33 %.
CHANNEL_SHARE = 0.3
SHARE_CORNERS = [pytest.param("ss_hot", marks=pytest.mark.xfail(
    strict=False, reason="listed miss: the channel is 24 % of the hold difference at ss_hot")), "ff_hot"]


@pytest.mark.parametrize("name", SHARE_CORNERS)
def test_channel_dominates_the_hold_difference(name, runs):
    # Without this the band above could be met by the junctions alone
    device, _, _ = runs[name]
    predicted = device["hold_a"].current - device["hold_b"].current
    assert device["hold_a"].channel >= CHANNEL_SHARE * predicted


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("reading", ["device", "bench"])
def test_overload(name, reading, runs):
    device, bench, found = runs[name]
    predicted = device if reading == "device" else bench
    assert within(predicted["over_a"].current, found[f"over_a_{reading}"])


@pytest.mark.parametrize("name", NAMES)
def test_forward_limit_still_holds(name, runs):
    # The terminal at the edge of the range that the equations accept
    device, _, found = runs[name]
    assert within(device["edge_a"].current, found["edge_a_device"])


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_cold_to_hot_moves_as_the_run(process, runs):
    cold_corner, hot_corner = runs[f"{process}_cold"], runs[f"{process}_hot"]
    for key in ("hold_a", "over_a"):
        predicted = abs(hot_corner[0][key].current) - abs(cold_corner[0][key].current)
        measured = abs(hot_corner[2][f"{key}_device"]) - abs(cold_corner[2][f"{key}_device"])
        assert predicted * measured > 0, key
    predicted = hot_corner[0]["over_a"].current / cold_corner[0]["over_a"].current
    measured = hot_corner[2]["over_a_device"] / cold_corner[2]["over_a_device"]
    assert within(predicted, measured, 0.5)


def test_worst_hold_is_ff_hot(runs):
    # The junction is the same at ss and ff, so the channel decides it
    name, value = switch.worst_leak({name: runs[name][0]["hold_a"] for name in NAMES})
    measured = max(NAMES, key=lambda entry: runs[entry][2]["hold_a_device"])
    assert name == measured == "ff_hot"
    assert value == runs["ff_hot"][0]["hold_a"].current


@pytest.mark.parametrize("name", ["ss_hot", "ff_hot"])
def test_against_run_s2(name, runs):
    # The extracted cell's diffusion is drawn by the layout script, so S2 is
    # held to a factor of 1.2 rather than to the band
    _, bench, _ = runs[name]
    hold, over = bench["hold_a"].current, abs(bench["over_a"].current)
    assert hold <= S2_HOLD_MOST
    assert 1 / S2_FACTOR < hold / S2_HOLD[name] < S2_FACTOR
    assert 1 / S2_FACTOR < over / S2_OVERLOAD[name] < S2_FACTOR


# ==================================================================
# Card
# ==================================================================

def test_card_bin_and_junction():
    card = switch.junction_card("sky130_fd_pr__nfet_01v8", 0.42, 0.5)
    assert card.bin == "nshort_model.45"
    assert (card.area_density, card.side_density, card.emission, card.exponent) == (2.75e-3, 6e-10, 1.2928, 2.0)
    assert within(card.gate_edge, 0.42e-6, 1e-9)

    # At the card's tnom: W x 0.29 um of area and 2 (W + 0.29) - W = 1.0 um of sidewall
    assert within(switch.saturation_current(card, card.nominal, 0.42), 0.42 * 0.29e-12 * 2.75e-3 + 1.0e-6 * 6e-10,
                  1e-9)
    assert switch.junction_current(card, 125.0, 0.42, -0.21) < 0 < switch.junction_current(card, 125.0, 0.42, 0.35)


def test_missing_or_foreign_card(tmp_path):
    with pytest.raises(stage.EquationError, match="can't read the kit's FET cards"):
        switch.junction_card("sky130_fd_pr__nfet_01v8", 0.42, 0.5, tmp_path / "none.spice")
    with pytest.raises(stage.EquationError, match="no bin"):
        switch.junction_card("sky130_fd_pr__nfet_01v8", 0.42, 500.0)
    with pytest.raises(stage.EquationError, match="no subcircuit"):
        switch.junction_card("sky130_fd_pr__nfet_99v9", 0.42, 0.5)


# ==================================================================
# Limits and inputs
# ==================================================================

def test_forward_bias_past_the_limit():
    where = stage.corner("ff_hot", LIMITS)
    assert switch.overload(where, -switch.FORWARD_LIMIT, sizes_path=SIZES, folder=BUILT).current < 0
    with pytest.raises(stage.EquationError, match="forward-biases its junction by 0.350 V"):
        switch.overload(where, -0.35, sizes_path=SIZES, folder=BUILT)


def test_terminals_above_the_body_grid():
    where = stage.corner("ff_hot", LIMITS)
    with pytest.raises(stage.EquationError, match="past the body effect"):
        switch.hold(where, node=1.1, sizes_path=SIZES, folder=BUILT)


def test_switch_that_is_not_off():
    where = stage.corner("ff_hot", LIMITS)
    with pytest.raises(stage.EquationError, match="not off"):
        switch.off_current(where, 0.0, 0.35, gate=0.6, sizes_path=SIZES, folder=BUILT)


def test_missing_tables(tmp_path):
    with pytest.raises(tables.TableError, match="no table at"):
        switch.hold(stage.corner("ff_hot", LIMITS), sizes_path=SIZES, folder=tmp_path)


def test_worst_leak_either_order():
    low = switch.Leak(1e-12, 0.0, 1e-12, 0.0)
    high = switch.Leak(-3e-12, -2e-12, -1e-12, 0.0)
    assert switch.worst_leak({"ss_hot": low, "ff_hot": high}) == ("ff_hot", 3e-12)
    assert switch.worst_leak({"ff_hot": high, "ss_hot": low}) == ("ff_hot", 3e-12)
    assert switch.worst_leak({"ff_hot": low, "ss_hot": high}) == ("ss_hot", 3e-12)
    assert switch.worst_leak({"ss_hot": high, "ff_hot": low}) == ("ss_hot", 3e-12)
