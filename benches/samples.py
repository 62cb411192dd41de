#!/usr/bin/env python3
"""Per-sample figures of a mismatch run of signoff sim, read back from each run's own log, and the
table of the end_of_write runs."""

import argparse
import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOGS = ("command.log", "post.log", "run.log")


class SampleError(Exception):
    pass


def figures_of(text):
    """Every "name = number" line of a log; a name printed twice with different values fails."""
    figures = {}
    for name, value in re.findall(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", text, re.MULTILINE):
        number = float(value)
        if name in figures and figures[name] != number:
            raise SampleError(f"{name} printed twice, {figures[name]} and {number}")
        figures[name] = number
    return figures


def sample_runs(folder, bench, count, names):
    """Figures of the mismatch runs of a bench under one signoff sim folder: {corner run: [figures
    of sample 1, 2, ...]}. Every run must have exactly samples 1 to count, each printing every name."""
    runs = {}
    root = os.path.join(folder, "spec", bench)
    if not os.path.isdir(root):
        raise SampleError(f"{root}: no such folder")
    for entry in sorted(os.listdir(root)):
        match = re.fullmatch(r"(.+)_sample_(\d+)", entry)
        if not match:
            continue
        text = ""
        for log in LOGS:
            path = os.path.join(root, entry, log)
            if os.path.isfile(path):
                with open(path) as handle:
                    text += handle.read() + "\n"
        figures = figures_of(text)
        missing = [name for name in names if name not in figures]
        if missing:
            raise SampleError(f"{entry}: no {', '.join(missing)}")
        runs.setdefault(match.group(1), {})[int(match.group(2))] = figures
    if not runs:
        raise SampleError(f"{root}: no sample runs")
    for run, found in runs.items():
        if sorted(found) != list(range(1, count + 1)):
            raise SampleError(f"{run}: samples {sorted(found)}, expected 1 to {count}")
    return {run: [found[k] for k in range(1, count + 1)] for run, found in runs.items()}


def statistics(values):
    """Mean, sample standard deviation and mean less three of them."""
    if len(values) < 2:
        raise SampleError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean - 3 * sigma


# end_of_write, 20 samples a corner
END_OF_WRITE_SAMPLES = 20
END_OF_WRITE_FIGURES = ("write0_kept", "write0_margin_mv", "write0_pulled_mv", "write0_lead_ps",
                        "write1_kept", "write1_margin_mv", "write1_pulled_mv", "write1_lead_ps")


def end_of_write_report(folder, count=END_OF_WRITE_SAMPLES):
    runs = sample_runs(folder, "end_of_write", count, END_OF_WRITE_FIGURES)
    lost = 0
    for run, samples in runs.items():
        print(f"{run}: sample, then kept, smallest difference (mV), pulled-back node (mV) and "
              "bitline lead on the word line (ps) of write 0 and of write 1")
        for number, figures in enumerate(samples, 1):
            cells = [f"{figures[f'write{bit}_{name}']:g}" for bit in (0, 1)
                     for name in ("kept", "margin_mv", "pulled_mv", "lead_ps")]
            print(f"  {number:2d}  " + "  ".join(cells))
        for bit in (0, 1):
            kept = sum(int(figures[f"write{bit}_kept"]) for figures in samples)
            margins = [figures[f"write{bit}_margin_mv"] for figures in samples]
            pulled = [figures[f"write{bit}_pulled_mv"] for figures in samples]
            mean, sigma, _ = statistics(margins)
            print(f"  write {bit}: kept in {kept} of {len(samples)}, smallest difference {min(margins):g} mV "
                  f"(mean {mean:.1f}, sigma {sigma:.1f}), pulled back to at most {max(pulled):g} mV")
            lost += len(samples) - kept
    if lost:
        print(f"END OF WRITE LOST: {lost} writes lost")
    return 1 if lost else 0


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("report", choices=["end-of-write"])
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    args = parser.parse_args(argv[1:])
    try:
        return end_of_write_report(args.folder)
    except SampleError as problem:
        print(f"samples: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
