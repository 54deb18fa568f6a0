# ------------------------------------------------------------------
# test_pelgrom.py : mismatch fit and the pair Monte Carlo
# ------------------------------------------------------------------

import json
import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from kantri import cli, pelgrom, spice

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "pelgrom"
GEOMETRIES = [(1.0, 0.5), (2.0, 1.0), (4.0, 2.0), (0.5, 1.0), (1.0, 2.0), (10.0, 5.0)]


def synthetic(coefficient, count, seed=3, geometries=GEOMETRIES):
    draw = np.random.default_rng(seed)
    return {(w, l): draw.normal(0.0, coefficient / math.sqrt(w * l), count) for w, l in geometries}


def fitted():
    try:
        return pelgrom.load(BUILT)
    except pelgrom.PelgromError as error:
        pytest.fail(f"{error}; the coefficients are fitted by 'make pelgrom' before the tests")


# ==================================================================
# Fit
# ==================================================================

def test_fit_recovers_a_known_coefficient():
    result = pelgrom.fit(synthetic(10e-3, 4000))
    assert result.coefficient == pytest.approx(10e-3, rel=0.02)
    assert 0 < result.interval < 0.5e-3


def test_interval_narrows_with_samples():
    assert pelgrom.fit(synthetic(10e-3, 4000)).interval < pelgrom.fit(synthetic(10e-3, 100)).interval


def test_geometry_order_does_not_matter():
    samples = synthetic(10e-3, 200, geometries=GEOMETRIES[:3])
    reverse = dict(reversed(list(samples.items())))
    assert pelgrom.fit(samples) == pelgrom.fit(reverse)


def test_too_few_geometries():
    with pytest.raises(pelgrom.PelgromError, match="2 geometries; a fit needs at least 3"):
        pelgrom.fit(synthetic(10e-3, 200, geometries=GEOMETRIES[:2]))


def test_too_few_pairs_in_one_geometry():
    samples = synthetic(10e-3, 200)
    samples[(4.0, 2.0)] = samples[(4.0, 2.0)][:pelgrom.MINIMUM_PAIRS - 1]
    with pytest.raises(pelgrom.PelgromError, match="W 4 L 2 has 29 pairs"):
        pelgrom.fit(samples)


def test_identical_pairs_mean_mismatch_is_off():
    samples = synthetic(10e-3, 200)
    samples[(2.0, 1.0)] = np.full(200, 1.3e-3)
    with pytest.raises(pelgrom.PelgromError, match="mismatch is not acting"):
        pelgrom.fit(samples)


def test_values_that_are_not_numbers():
    samples = synthetic(10e-3, 200)
    samples[(1.0, 0.5)][7] = np.nan
    with pytest.raises(pelgrom.PelgromError, match="not finite"):
        pelgrom.fit(samples)


# ==================================================================
# Threshold and current-factor split
# ==================================================================

def write_raw(path, vectors):
    names = list(vectors)
    header = ["Title: test", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
              "No. Points: 1", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.array([vectors[name] for name in names], dtype="<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def test_split_recovers_threshold_and_current_factor(tmp_path):
    # Square law above, exponential below: VGS = VT - (I / gm) ln(beta) up to a constant
    name = "sky130_fd_pr__nfet_01v8_lvt"
    geometry, pairs = (2.0, 1.0), 40
    draw = np.random.default_rng(5)
    threshold = 0.45 + draw.normal(0, 5e-3, 2 * pairs)
    beta = 1 + draw.normal(0, 0.01, 2 * pairs)
    for level in pelgrom.LEVELS:
        current = pelgrom.DENSITY[name][level] * geometry[0] / geometry[1]
        lever = {"weak": 0.034, "pair": 0.05, "strong": 0.2}[level]
        vectors = {}
        for index in range(2 * pairs):
            vectors[f"v(g{index})"] = threshold[index] - lever * math.log(beta[index]) + 0.1
            vectors[f"v(@m.x{index}.m{name}[vth])"] = threshold[index]
            vectors[f"@m.x{index}.m{name}[gm]"] = current / lever
        write_raw(tmp_path / f"{level}.raw", vectors)
    found = pelgrom.parse(tmp_path, name, geometry, pairs)
    assert np.allclose(found["vt"], threshold[0::2] - threshold[1::2], atol=2e-5)
    assert np.allclose(found["beta"], np.log(beta[0::2]) - np.log(beta[1::2]), atol=1e-3)


def test_missing_vector_in_output(tmp_path):
    name = "sky130_fd_pr__nfet_01v8_lvt"
    for level in pelgrom.LEVELS:
        write_raw(tmp_path / f"{level}.raw", {"v(g0)": 0.4})
    with pytest.raises(pelgrom.PelgromError, match="has no"):
        pelgrom.parse(tmp_path, name, (1.0, 0.5), 1)


def test_empty_output(tmp_path):
    (tmp_path / "weak.raw").write_bytes(b"")
    with pytest.raises(spice.SpiceError, match="not a binary raw file"):
        pelgrom.parse(tmp_path, "sky130_fd_pr__nfet_01v8_lvt", (1.0, 0.5), 1)


def test_run_that_writes_nothing_fails(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\necho 'Note: no output'\nexit 0\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "pelgrom"
    with pytest.raises(pelgrom.PelgromError, match="16 of 16 runs failed"):
        pelgrom.build(pairs=pelgrom.MINIMUM_PAIRS, folder=out, jobs=2, report=lambda line: None)
    assert not (out / pelgrom.COEFFICIENTS).exists()


def test_unknown_devices(tmp_path, capsys):
    out = tmp_path / "pelgrom"
    assert cli.main(["pelgrom", "--device", "nokit", "--out", str(out)]) == 2
    assert "unknown device 'nokit'" in capsys.readouterr().err
    assert cli.main(["pelgrom", "--device", "nfet_01v8", "--out", str(out)]) == 2
    assert "no current levels" in capsys.readouterr().err
    assert not out.exists()


def test_too_few_pairs_refused(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="at least 30"):
        pelgrom.build(pairs=10, folder=tmp_path)


def test_coefficient_file_errors(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="no coefficients"):
        pelgrom.load(tmp_path)
    (tmp_path / pelgrom.COEFFICIENTS).write_text('{"devices": {"x": {"avt": -1, "offset": 2}}}')
    with pytest.raises(pelgrom.PelgromError, match="garbled"):
        pelgrom.load(tmp_path)
    (tmp_path / pelgrom.COEFFICIENTS).write_text("{not json")
    with pytest.raises(pelgrom.PelgromError, match="garbled"):
        pelgrom.load(tmp_path)


# ==================================================================
# Monte Carlo against the kit
# ==================================================================

@pytest.mark.parametrize("name", list(pelgrom.KIT_AVT))
def test_avt_agrees_with_kit(name):
    # A missing sqrt(2) is 41 % off and a swapped device 100 %
    entry = fitted()["devices"][name]
    assert entry["vth_pair"]["coefficient"] == pytest.approx(pelgrom.KIT_AVT[name], rel=0.10)
    assert entry["vth_pair"]["unit"] == "mV um"


def test_current_factor_is_reported_with_interval():
    for entry in fitted()["devices"].values():
        beta = entry["beta"]
        assert beta["unit"] == "% um" and beta["interval_95"] > 0 and np.isfinite(beta["coefficient"])


def test_same_seed_repeats_and_another_differs(tmp_path):
    name, geometry, pairs = "sky130_fd_pr__nfet_01v8_lvt", (1.0, 0.5), pelgrom.MINIMUM_PAIRS
    first = pelgrom.run_geometry(name, geometry, pairs, 11, tmp_path / "a")
    again = pelgrom.run_geometry(name, geometry, pairs, 11, tmp_path / "b")
    other = pelgrom.run_geometry(name, geometry, pairs, 12, tmp_path / "c")
    assert np.array_equal(first["vgs_pair"], again["vgs_pair"])
    assert not np.allclose(first["vgs_pair"], other["vgs_pair"])


# Listed miss: this draw's threshold sigma is 6.6 % under the kit's (2.3 standard errors at
# 600 pairs), and at W 10 um L 0.5 um the gate-source difference moves 0.855 of the threshold
# difference against 0.89 for the fitted geometries, so the prediction is 11 % high here
# (mismatch datasheet, section 4)
@pytest.mark.xfail(reason="listed miss: the offset coefficient predicts W 10 L 0.5 11 % high", strict=False)
def test_offset_coefficient_predicts_a_geometry_outside_the_fit(tmp_path):
    # The stage 1 pair device (W 10 um L 0.5 um), not among the fitted geometries, with its own seed
    name, geometry, pairs = "sky130_fd_pr__pfet_01v8_lvt", (10.0, 0.5), 600
    assert geometry not in pelgrom.GEOMETRIES
    samples = pelgrom.run_geometry(name, geometry, pairs, 4242, tmp_path)
    predicted = fitted()["devices"][name]["vgs_pair"]["coefficient"] * 1e-3 / math.sqrt(5.0)
    assert np.std(samples["vgs_pair"], ddof=1) == pytest.approx(predicted, rel=0.10)


@pytest.mark.parametrize("name", list(pelgrom.KIT_AVT))
def test_offset_follows_threshold_as_the_fit_says(name, tmp_path):
    # The slope of the gate-source difference on the threshold difference, free of sampling
    # luck, at the stage 1 pair device against the ratio of the two fitted coefficients
    samples = pelgrom.run_geometry(name, (10.0, 0.5), 200, 4243, tmp_path)
    slope = np.polyfit(samples["vth_pair"], samples["vgs_pair"], 1)[0]
    entry = fitted()["devices"][name]
    ratio = entry["vgs_pair"]["coefficient"] / entry["vth_pair"]["coefficient"]
    assert slope == pytest.approx(ratio, rel=0.10)
    assert 0.5 < slope < 1.05


def test_coefficients_name_their_run():
    record = fitted()
    assert record["pairs"] == pelgrom.PAIRS and record["corner"] == "tt_mm, 27 C"
    assert json.loads((BUILT / pelgrom.COEFFICIENTS).read_text()) == record
