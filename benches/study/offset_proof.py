#!/usr/bin/env python3
# ------------------------------------------------------------------
# offset_proof.py : offset equation against the trip Monte Carlo
# ------------------------------------------------------------------
# Predicts the input offset of the W8 path at the five corners and for
# the two offset faults, then runs the path's trip point in ngspice:
# without mismatch at every corner (the systematic term), with all
# mismatch at tt, ss_cold and ff_hot, with mismatch left on in one group
# at a time at ff_hot, and without mismatch from a disturbed start after
# auto-zeros of three lengths (the settling term).

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kantri import montecarlo, offset, path, sizes, stage  # noqa: E402

BAND = 0.35
CORNERS = ("tt", "ss_cold", "ff_hot")
GROUP_CORNER = "ff_hot"

# Disturbed start: the stored input 0.3 V off (review finding R6), t1 as
# the bench runs it, and a wider ramp for the short auto-zeros
DISTURBANCE = 0.3
AZ_TIMES = (0.25e-6, 0.4e-6, 1e-6)
SETTLE_SPAN = 8e-3


# The two offset faults run on copies of the sizes file and the stage 1
# netlist at ff_hot, where the mismatch part is greatest, and the tail
# fault also at ss_hot, where its settling term makes the greatest figure
FAULT_RUNS = (("capacitors_cut", "ff_hot"), ("tail_doubled", "ff_hot"), ("tail_doubled", "ss_hot"))
CAPACITORS = {"ec_path": ("cc", "cc3", "cc4"), "ec_preamp": ("cin",)}


def fault_files(case, passive, folder):
    """(sizes file, stage 1 netlist) of a fault case, written into folder.

    The capacitors are cut to a tenth of their value at the run's cap
    corner, MiM fringe included; the tail is drawn at twice its length.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / stage.SIZES).read_text()
    preamp = (ROOT / path.PREAMP).read_text()
    if case == "capacitors_cut":
        growth = stage.MIM[passive][1]
        for cell, names in CAPACITORS.items():
            for name in names:
                group = sizes.load(ROOT / stage.SIZES, cell)[name]
                side = math.sqrt(0.1 * (group["w"] + growth) * (group["l"] + growth)) - growth
                section = re.search(rf"^\[{cell}\.{name}\]\n(?:[^\[\n].*\n)*", text, re.M)
                block = re.sub(r"^(w|l)(\s*)= .*$", rf"\1\2= {side:.4f}", section[0], flags=re.M)
                text = text[:section.start()] + block + text[section.end():]
                if cell == "ec_preamp":
                    preamp = re.sub(rf"W={group['w']:g} L={group['l']:g}", f"W={side:.4f} L={side:.4f}", preamp)
    elif case == "tail_doubled":
        tail = sizes.load(ROOT / stage.SIZES, "ec_preamp")["tail"]
        preamp, count = re.subn(rf"^(XMT .* L=){tail['l']:g} ", rf"\g<1>{2 * tail['l']:g} ", preamp, flags=re.M)
        if count != 1:
            raise SystemExit("the stage 1 netlist has no tail XMT to lengthen")
    (folder / "sizes.toml").write_text(text)
    (folder / "ec_preamp.spice").write_text(preamp)
    return folder / "sizes.toml", folder / "ec_preamp.spice"


def predict(corners, jobs):
    tail = sizes.load(ROOT / stage.SIZES, "ec_preamp")["tail"]["l"]
    cases = {"path": {}, "capacitors_cut": {"capacitor_scale": 0.1}, "tail_doubled": {"tail_length": 2 * tail}}
    tasks = [(case, where) for case in cases for where in corners]
    with ThreadPoolExecutor(jobs) as pool:
        found = list(pool.map(lambda task: offset.offset(task[1], **cases[task[0]]), tasks))
    table = {}
    for (case, where), entry in zip(tasks, found):
        table.setdefault(case, {})[where.name] = entry
    return table


def main():
    parser = argparse.ArgumentParser(prog="offset_proof")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/study/offset_proof"))
    parser.add_argument("--samples", type=int, default=120, help="samples at each corner of the full run")
    parser.add_argument("--group-samples", type=int, default=40, help="samples of each one-group run")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--fault-samples", type=int, default=120, help="samples of each fault case")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    corners = stage.corners(ROOT / "signoff/echo_comparator.limits.toml")
    by_name = {where.name: where for where in corners}
    started = time.monotonic()

    predicted = predict(corners, arguments.jobs)
    predict_seconds = time.monotonic() - started
    with ThreadPoolExecutor(arguments.jobs) as pool:
        nominal = dict(zip(by_name, pool.map(lambda where: montecarlo.nominal(where, folder / "nominal" / where.name),
                                             corners)))
    settle_cases = [(name, disturb, az_time) for name in CORNERS for disturb in (0.0, DISTURBANCE)
                    for az_time in AZ_TIMES]

    def settle_run(case):
        name, disturb, az_time = case
        return montecarlo.nominal(by_name[name], folder / "settle" / f"{name}_{disturb:g}_{az_time * 1e9:.0f}ns",
                                  span=SETTLE_SPAN, disturb=disturb, az_time=az_time)

    def settle_predict(case):
        name, _, az_time = case
        return offset.offset(by_name[name], t1=montecarlo.T1, az_time=az_time, disturbance=DISTURBANCE).settling

    with ThreadPoolExecutor(arguments.jobs) as pool:
        settled = dict(zip(settle_cases, pool.map(settle_run, settle_cases)))
        settle_cases = [case for case in settle_cases if case[1]]
        settle_predicted = dict(zip(settle_cases, pool.map(settle_predict, settle_cases)))
    # Every Monte Carlo loops its samples in one ngspice process; the runs
    # share the cores
    runs = {("full", name): (by_name[name], arguments.samples, folder / "full" / name, {})
            for name in CORNERS}
    for group in path.MISMATCH:
        quench = tuple(other for other in path.MISMATCH if other != group)
        runs[("group", group)] = (by_name[GROUP_CORNER], arguments.group_samples, folder / "groups" / group,
                                  {"quench": quench})
    for case, name in FAULT_RUNS:
        files = folder / "faults" / f"{case}_{name}"
        sizes_path, preamp = fault_files(case, by_name[name].passive, files)
        runs[("fault", case, name)] = (by_name[name], arguments.fault_samples, files / "runs",
                                       {"span": 4 * montecarlo.SPAN, "sizes_path": sizes_path, "preamp": preamp})
    with ThreadPoolExecutor(arguments.jobs) as pool:
        done = dict(zip(runs, pool.map(lambda key: montecarlo.run(runs[key][0], runs[key][1], runs[key][2],
                                                                  **runs[key][3]), runs)))
    full = {key[1]: value for key, value in done.items() if key[0] == "full"}
    groups = {key[1]: value for key, value in done.items() if key[0] == "group"}
    faults = {key[1:]: value for key, value in done.items() if key[0] == "fault"}

    # ==================================================================
    # Report
    # ==================================================================
    path_case = predicted["path"]
    print(f"{'corner':<10}{'sys mV':>9}{'trip mV':>9}{'ratio':>7}{'sigma mV':>10}{'MC sigma':>10}{'ratio':>7}"
          f"{'MC mean':>9}{'n':>5}")
    record = {"corners": {}, "groups": {}, "faults": {}, "samples": arguments.samples,
              "group_samples": arguments.group_samples, "seed": montecarlo.SEED}
    misses = []
    for name in by_name:
        entry = path_case[name]
        ratio = entry.systematic / nominal[name]
        line = f"{name:<10}{entry.systematic * 1e3:>9.3f}{nominal[name] * 1e3:>9.3f}{ratio:>7.2f}" \
               f"{entry.sigma * 1e3:>10.4f}"
        row = {"systematic_mv": entry.systematic * 1e3, "nominal_trip_mv": nominal[name] * 1e3,
               "sigma_mv": entry.sigma * 1e3, "sampled_mv": entry.sampled_sigma * 1e3,
               "settling_mv": entry.settling * 1e3, "design_mv": entry.design * 1e3, "gain": entry.gain,
               "terms_mv": {key: value * 1e3 for key, value in entry.terms.items()}}
        if abs(ratio - 1) > BAND:
            misses.append(f"{name}: systematic {ratio:.2f} of the nominal trip")
        if name in full:
            trips = full[name]
            sigma_ratio = entry.sigma / trips.sigma
            line += f"{trips.sigma * 1e3:>10.4f}{sigma_ratio:>7.2f}{trips.mean * 1e3:>9.3f}{len(trips.trips):>5}"
            row.update({"mc_sigma_mv": trips.sigma * 1e3, "mc_mean_mv": trips.mean * 1e3,
                        "mc_design_mv": trips.design * 1e3, "mc_samples": len(trips.trips)})
            if abs(sigma_ratio - 1) > BAND:
                misses.append(f"{name}: sigma {sigma_ratio:.2f} of the Monte Carlo")
        record["corners"][name] = row
        print(line)

    print(f"\n{'group at ' + GROUP_CORNER:<22}{'predicted mV':>14}{'MC sigma mV':>13}{'MC mean mV':>12}")
    for group, trips in groups.items():
        value = path_case[GROUP_CORNER].terms[group]
        print(f"{group:<22}{value * 1e3:>14.4f}{trips.sigma * 1e3:>13.4f}{trips.mean * 1e3:>12.3f}")
        record["groups"][group] = {"predicted_mv": value * 1e3, "mc_sigma_mv": trips.sigma * 1e3,
                                   "mc_mean_mv": trips.mean * 1e3}

    print(f"\n{'case':<16}{'worst':>9}{'|mean| mV':>11}{'sigma mV':>10}{'kT/C mV':>9}{'design mV':>11}")
    for case, entries in predicted.items():
        name, _ = stage.worst({key: value.design for key, value in entries.items()}, "design", least=False)
        entry = entries[name]
        print(f"{case:<16}{name:>9}{abs(entry.systematic) * 1e3:>11.3f}{entry.sigma * 1e3:>10.4f}"
              f"{entry.sampled_sigma * 1e3:>9.4f}{entry.design * 1e3:>11.3f}")
        for (fault, where), run in faults.items():
            if fault != case:
                continue
            there = entries[where]
            mismatch_only = abs(there.systematic) + 3 * there.sigma
            print(f"{'':<16}at {where}: |mean| + 3 sigma {mismatch_only * 1e3:.3f} mV predicted without kT/C "
                  f"and settling, {run.design * 1e3:.3f} mV in {len(run.trips)} samples "
                  f"(mean {run.mean * 1e3:.3f} mV against {there.systematic * 1e3:.3f} mV, "
                  f"sigma {run.sigma * 1e3:.4f} mV against {there.sigma * 1e3:.4f} mV)")
        record["faults"][case] = {"worst": name, "design_mv": entry.design * 1e3,
                                  "systematic_mv": entry.systematic * 1e3, "sigma_mv": entry.sigma * 1e3,
                                  "sampled_mv": entry.sampled_sigma * 1e3,
                                  "by_corner_mv": {key: value.design * 1e3 for key, value in entries.items()}}
        record["faults"][case]["runs"] = {}
        for (fault, where), run in faults.items():
            if fault == case:
                there = entries[where]
                record["faults"][case]["runs"][where] = {
                    "mc_mean_mv": run.mean * 1e3, "mc_sigma_mv": run.sigma * 1e3, "mc_design_mv": run.design * 1e3,
                    "mc_samples": len(run.trips), "predicted_mismatch_mv": (abs(there.systematic) + 3 * there.sigma) * 1e3,
                    "predicted_systematic_mv": there.systematic * 1e3, "predicted_sigma_mv": there.sigma * 1e3,
                    "predicted_design_mv": there.design * 1e3}

    print(f"\n{'injection mV':<14}" + "".join(f"{name:>10}" for name in path_case[GROUP_CORNER].injection))
    record["injection_mv"] = {}
    for name, entry in path_case.items():
        print(f"{name:<14}" + "".join(f"{value * 1e3:>10.3f}" for value in entry.injection.values()))
        record["injection_mv"][name] = {key: value * 1e3 for key, value in entry.injection.items()}

    print(f"\n{'settling':<22}{'az us':>7}{'predicted mV':>14}{'run mV':>9}{'ratio':>7}")
    record["settling"] = {}
    for case in settle_cases:
        name, disturb, az_time = case
        measured = settled[case] - settled[(name, 0.0, az_time)]
        value = settle_predicted[case]
        ratio = value / measured if abs(measured) > 1e-6 else float("nan")
        print(f"{name:<22}{az_time * 1e6:>7.2f}{value * 1e3:>14.4f}{measured * 1e3:>9.4f}{ratio:>7.2f}")
        record["settling"][f"{name}_{az_time * 1e9:.0f}ns"] = {"predicted_mv": value * 1e3,
                                                               "measured_mv": measured * 1e3}

    record["predict_seconds"] = predict_seconds
    record["seconds"] = time.monotonic() - started
    record["cores"] = arguments.jobs
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    print(f"\npredictions {predict_seconds:.0f} s, whole run {record['seconds']:.0f} s on {arguments.jobs} cores")
    print("outside the 35 % band: " + ("; ".join(misses) if misses else "none"))


if __name__ == "__main__":
    main()
