# ------------------------------------------------------------------
# test_path.py : netlist writer of the W8 decision path
# ------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import pytest

from kantri import netlist, path, sizes, spice

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/echo_comparator/sizes.toml"
PREAMP = ROOT / "build/netlist/ec_preamp.spice"
BIAS = ROOT / "build/netlist/ec_bias.spice"


@pytest.fixture(scope="module")
def text():
    assert PREAMP.is_file() and BIAS.is_file(), "run make netlist first"
    return path.netlist(SIZES, PREAMP)


def drop_section(source, section):
    """The sizes text without one [section] and its keys."""
    return re.sub(rf"^\[{re.escape(section)}\]\n(?:[^\[\n].*\n|\n)*", "", source, flags=re.M)


# ==================================================================
# Netlist text
# ==================================================================

def test_stage1_is_the_included_preamp(text):
    assert f'.include "{PREAMP.resolve()}"' in text
    assert ".subckt ec_preamp" not in text
    assert re.search(r"^Xstage1 vdd vss inp inn az1 vbp \S+ \S+ \S+ \S+ ec_preamp$", text, re.M)
    assert re.search(rf"^\.subckt ec_path_w8 {' '.join(path.PORTS)}$", text, re.M)


def test_every_group_at_its_sizes(text, tmp_path):
    wanted = Counter()
    for group in sizes.load(SIZES, "ec_path").values():
        if "res_" in group["model"]:
            wanted[(group["model"], None, group["l"], 1)] += group["units"] * group["devices"]
        else:
            wanted[(group["model"], group["w"], group["l"], group["units"])] += group["devices"]

    written = tmp_path / "path.spice"
    written.write_text(text)
    found = Counter()
    for device in netlist.devices(written):
        width = None if "res_" in device.model else float(device.params["w"])
        found[(device.model, width, float(device.params["l"]), int(device.params["m"]))] += 1
    assert found == wanted


def test_only_kit_devices_inside(text):
    body = text.split(".subckt ec_path_w8", 1)[1].split(".ends", 1)[0].split("\n", 1)[1]
    for _, line in netlist.logical_lines(body):
        words = line.split()
        assert words[0][0] in "Xx", f"not a subcircuit instance: {line}"
        assert any(word.startswith("sky130_fd_pr__") or word == "ec_preamp" for word in words), line


@pytest.mark.parametrize("section", ["ec_path.cc4", "ec_path.park", "ec_path.stage2_load"])
def test_missing_group_is_named(tmp_path, section):
    cut = tmp_path / "sizes.toml"
    cut.write_text(drop_section(SIZES.read_text(), section))
    with pytest.raises(path.PathError, match=re.escape(f"[{section}]")):
        path.netlist(cut, PREAMP)


@pytest.mark.parametrize("edit", ["count", "extra"])
def test_group_the_path_does_not_place_is_named(tmp_path, edit):
    cut = tmp_path / "sizes.toml"
    source = SIZES.read_text()
    if edit == "count":
        source = source.replace("[ec_path.park]\nmodel   = \"sky130_fd_pr__nfet_01v8\"\nw       = 0.42\n"
                                "l       = 0.15\nunits   = 1\ndevices = 1",
                                "[ec_path.park]\nmodel   = \"sky130_fd_pr__nfet_01v8\"\nw       = 0.42\n"
                                "l       = 0.15\nunits   = 1\ndevices = 2")
        name = "ec_path.park"
    else:
        source += "\n[ec_path.spare]\nmodel = \"sky130_fd_pr__nfet_01v8\"\nw = 1.0\nl = 0.15\nunits = 1\ndevices = 1\n"
        name = "ec_path.spare"
    cut.write_text(source)
    with pytest.raises(path.PathError, match=re.escape(name)):
        path.netlist(cut, PREAMP)


def test_missing_cell_is_named(tmp_path):
    source = SIZES.read_text()
    for name in sizes.load(SIZES, "ec_path"):
        source = drop_section(source, f"ec_path.{name}")
    cut = tmp_path / "sizes.toml"
    cut.write_text(source)
    with pytest.raises(path.PathError, match=re.escape("[ec_path.*]")):
        path.netlist(cut, PREAMP)


def test_missing_preamp_netlist_is_named(tmp_path):
    with pytest.raises(path.PathError, match="make netlist"):
        path.netlist(SIZES, tmp_path / "ec_preamp.spice")


def test_wrong_model_is_named(tmp_path):
    cut = tmp_path / "sizes.toml"
    source = SIZES.read_text()
    cut.write_text(source.replace('[ec_path.mirror]\nmodel   = "sky130_fd_pr__nfet_01v8_lvt"',
                                  '[ec_path.mirror]\nmodel   = "sky130_fd_pr__pfet_01v8_lvt"'))
    with pytest.raises(path.PathError, match="ec_path.mirror"):
        path.netlist(cut, PREAMP)


# ==================================================================
# Decision at tt
# ==================================================================
# A short power-up, the staggered release, then +10 mV and -10 mV about
# 0 V, each held 0.2 us.

BENCH = """
vsup  vdd   0     pwl(0 0 0.5u {vdd})
iref  vdd   ibias pwl(0 0 0.5u 1u)
xbias vdd   0     ibias vbp ec_bias
vaz1  az1   0     pwl(0 0 0.5u {vdd} 1.50u {vdd} 1.501u 0)
vaz2  az2   0     pwl(0 0 0.5u {vdd} 1.55u {vdd} 1.551u 0)
vaz3  az3   0     pwl(0 0 0.5u {vdd} 1.60u {vdd} 1.601u 0)
vazc  azc   0     pwl(0 0 0.5u {vdd} 1.65u {vdd} 1.651u 0)
vinp  inp   0     pwl(0 0 0.5u 0.6 1.8u 0.6 1.80001u 0.605 2.0u 0.605 2.00001u 0.595)
vinn  inn   0     pwl(0 0 0.5u 0.6 1.8u 0.6 1.80001u 0.595 2.0u 0.595 2.00001u 0.605)
xpath vdd 0 inp inn az1 az2 az3 azc vbp out ec_path_w8
cload out   0     0.5p
.control
tran 1n 2.2u
meas tran out_plus  find v(out) at=1.999u
meas tran out_minus find v(out) at=2.199u
print out_plus out_minus
.endc
"""


def test_path_decides_at_tt(text, tmp_path):
    found = spice.run(text + BENCH, tmp_path, "tt", 27.0, 1.2, includes=[BIAS])
    assert found["out_plus"] > 0.9 * 1.2
    assert found["out_minus"] < 0.1 * 1.2
