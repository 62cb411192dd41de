#!/usr/bin/env python3
"""Retention voltage of the cell: at each corner's process and temperature, the lowest vdd on a
10 mV grid at which hold_snm's mean less 3 sigma of 30 samples is at least 15 mV in both states,
found by bisection with signoff sim, and the cell's hold current at ff there."""

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from samples import SampleError, figures_of, sample_runs, statistics  # noqa: E402

CONFIG = "signoff/kalvault.toml"
CORNERS = ("tt", "ss", "ff", "fs", "sf")
GRID_MV = 10
LOWEST_MV = 100
HIGHEST_MV = 720
SAMPLES = 30
LIMIT_MV = 15.0
STATES = {1: ("hold1_parked_mv", "hold1_blb_low_mv"), 0: ("hold0_parked_mv", "hold0_bl_low_mv")}


def hold_point(corner, millivolts, out, jobs):
    """Mean, sigma and mean less 3 sigma of each state's hold margin at one supply, in mV."""
    folder = os.path.join(out, f"{corner}_{millivolts}mv")
    # signoff sim exits non-zero wherever the locked row misses, which is expected below its
    # supply; the figures are read back from each run, and a missing one fails.
    subprocess.run(["signoff", "sim", "-j", str(jobs), "--out", folder, CONFIG, "hold_snm",
                    "--corner", corner, "--samples", str(SAMPLES), "--at", f"vdd={millivolts / 1000:.2f}"],
                   stdout=subprocess.DEVNULL, check=False)
    names = [name for cases in STATES.values() for name in cases]
    runs = sample_runs(folder, "hold_snm", SAMPLES, names)
    if len(runs) != 1:
        raise SampleError(f"{folder}: runs {sorted(runs)}, expected one")
    samples = next(iter(runs.values()))
    return {state: statistics([min(figures[name] for name in cases) for figures in samples])
            for state, cases in STATES.items()}


def passes(point):
    return all(floor >= LIMIT_MV for _, _, floor in point.values())


def retention(corner, out, jobs):
    """The lowest passing supply on the grid and the points seen, {mV: statistics}."""
    seen = {}

    def judged(millivolts):
        if millivolts not in seen:
            seen[millivolts] = hold_point(corner, millivolts, out, jobs)
            verdict = "passes" if passes(seen[millivolts]) else "fails"
            print(f"{corner} {millivolts} mV {verdict}", file=sys.stderr, flush=True)
        return passes(seen[millivolts])

    if not judged(HIGHEST_MV):
        return None, seen
    if judged(LOWEST_MV):
        return LOWEST_MV, seen
    low, high = LOWEST_MV // GRID_MV, HIGHEST_MV // GRID_MV
    while high - low > 1:
        middle = (low + high) // 2
        if judged(middle * GRID_MV):
            high = middle
        else:
            low = middle
    return high * GRID_MV, seen


def cell_current(millivolts, out):
    """The cell's hold current at ff, 70 C and the given supply, without mismatch, in pA."""
    folder = os.path.join(out, f"cell_hold_ff_{millivolts}mv")
    subprocess.run(["signoff", "sim", "-j", "1", "--out", folder, CONFIG, "cell_hold", "--corner", "ff",
                    "--samples", "0", "--at", f"vdd={millivolts / 1000:.2f}"], stdout=subprocess.DEVNULL, check=False)
    root = os.path.join(folder, "spec", "cell_hold")
    runs = [entry for entry in os.listdir(root)] if os.path.isdir(root) else []
    if len(runs) != 1:
        raise SampleError(f"{root}: runs {runs}, expected one")
    with open(os.path.join(root, runs[0], "run.log")) as handle:
        figures = figures_of(handle.read())
    names = ("i_cell0_pa", "i_cell1_pa", "moved_pct", "held")
    if any(name not in figures for name in names):
        raise SampleError(f"{root}: the cell_hold run printed no {', '.join(names)}")
    return figures


def row(state, statistics_mv):
    mean, sigma, floor = statistics_mv
    return f"state {state}: mean {mean:.2f}, sigma {sigma:.2f}, mean - 3 sigma {floor:.2f} mV"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join("build", "signoff", "retention"))
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv[1:])
    results, failed = {}, False
    try:
        for corner in args.corner.split(","):
            found, seen = retention(corner, args.out, args.jobs)
            results[corner] = found
            print(f"{corner}:")
            if found is None:
                print(f"  no retention at or below {HIGHEST_MV} mV")
                failed = True
            for millivolts in sorted(seen):
                if found is not None and millivolts not in (found, found - GRID_MV):
                    continue
                label = "retention voltage" if millivolts == found else "step below"
                print(f"  {millivolts} mV ({label}):")
                for state in sorted(seen[millivolts]):
                    print(f"    {row(state, seen[millivolts][state])}")
            if found == LOWEST_MV:
                print(f"  passes at the lowest supply searched, {LOWEST_MV} mV")
        supplies = [found for found in results.values() if found is not None]
        if supplies and "ff" in results and results["ff"] is not None:
            worst = max(supplies)
            print(f"retention voltage over the corners run: {worst} mV")
            for millivolts in sorted({results["ff"], worst}):
                current = cell_current(millivolts, args.out)
                print(f"cell hold current at ff, 70 C, {millivolts} mV: {current['i_cell0_pa']:.4g} pA holding 0, "
                      f"{current['i_cell1_pa']:.4g} pA holding 1 (windows agree within {current['moved_pct']:.2g}%, "
                      f"held {int(current['held'])})")
    except SampleError as problem:
        print(f"retention: {problem}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
