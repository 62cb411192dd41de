#!/usr/bin/env python3
"""Read-0 to strobe margin of the read_window samples of a sign-off run, by corner and trim code."""

import argparse
import math
import os
import re
import statistics
import sys

CODES = (3, 4, 5, 6, 7)
FIGURES = ("margin", "strobe", "read0")
CELLS = 256
STROBE_SIGMAS = 4.5
# The first read of each column, one cell and one sense stage a column in every sample.
FIRST_READS = (3, 4)
SAMPLE_FOLDER = re.compile(r"(\w+?)_sample_(\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StatsError(Exception):
    pass


def printed_figures(path):
    """The figures that a bench printed as name = number."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def sample_figures(folder):
    """Per-code strobe delay, read-0 time and margin in ns, and the latched flag, of one sample."""
    for name in ("command.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            break
    else:
        raise StatsError(f"{folder}: no command.log or post.log")
    printed = printed_figures(path)
    sample = {}
    for code in CODES:
        for figure in FIGURES + ("latched",):
            name = f"{figure}_code{code}" + ("" if figure == "latched" else "_ns")
            if name not in printed:
                raise StatsError(f"{path}: {name} missing")
            sample[(figure, code)] = printed[name]
        # A delay that was not found prints as -1; no figure of this sample can be used then.
        if sample[("strobe", code)] <= 0 or sample[("read0", code)] <= 0:
            raise StatsError(f"{path}: no strobe or no read-0 transition at code {code}")
    return sample


def collect(root, bench="read_window"):
    """{corner: [sample, ...]} from the run folders under root/spec/bench."""
    top = os.path.join(root, "spec", bench)
    if not os.path.isdir(top):
        raise StatsError(f"{top}: no such folder")
    corners = {}
    for name in sorted(os.listdir(top)):
        match = SAMPLE_FOLDER.fullmatch(name)
        if not match:
            raise StatsError(f"{top}/{name}: not a mismatch sample's folder")
        corners.setdefault(match.group(1), []).append((int(match.group(2)), os.path.join(top, name)))
    if not corners:
        raise StatsError(f"{top}: no samples")
    return {corner: [sample_figures(folder) for _, folder in sorted(runs)] for corner, runs in corners.items()}


def spread(values):
    if len(values) < 2:
        raise StatsError("fewer than two samples")
    return statistics.mean(values), statistics.stdev(values)


def summary(samples):
    """Per code: mean and sigma of margin, strobe delay and read-0 time, the smallest margin and
    the count of samples that latched right."""
    rows = {}
    for code in CODES:
        row = {"samples": len(samples), "latched": sum(int(s[("latched", code)]) for s in samples)}
        for figure in FIGURES:
            values = [s[(figure, code)] for s in samples]
            row[f"{figure}_mean"], row[f"{figure}_sigma"] = spread(values)
        row["margin_least"] = min(s[("margin", code)] for s in samples)
        rows[code] = row
    return rows


def read0_fit(samples):
    """Mean and sigma of the logarithm of the read-0 time over every first read of a column."""
    logs = [math.log(s[("read0", code)]) for s in samples for code in FIRST_READS]
    return spread(logs)


def tail(samples, cells=CELLS, sigmas=STROBE_SIGMAS):
    """Margin in ns at each code between the slowest of `cells` read-0 times and a strobe drawn
    `sigmas` early, by a fit to the samples: the read-0 time log-normal, taken at the quantile
    1 - 1/cells, and the strobe delay normal."""
    log_mean, log_sigma = read0_fit(samples)
    quantile = statistics.NormalDist().inv_cdf(1 - 1 / cells)
    slowest = math.exp(log_mean + quantile * log_sigma)
    margins = {}
    for code in CODES:
        mean, sigma = spread([s[("strobe", code)] for s in samples])
        margins[code] = {"strobe_early": mean - sigmas * sigma, "slowest_read0": slowest,
                         "margin": mean - sigmas * sigma - slowest}
    return margins


def table(corners):
    lines = ["| Corner | Code | Samples | Latched right | Margin mean | Margin sigma | Least margin "
             "| Strobe mean | Strobe sigma | Read-0 mean | Read-0 sigma |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, samples in corners.items():
        for code, row in summary(samples).items():
            lines.append(f"| {corner} | {code} | {row['samples']} | {row['latched']} "
                         f"| {row['margin_mean']:.3f} | {row['margin_sigma']:.3f} | {row['margin_least']:.3f} "
                         f"| {row['strobe_mean']:.3f} | {row['strobe_sigma']:.3f} "
                         f"| {row['read0_mean']:.3f} | {row['read0_sigma']:.3f} |")
    return lines


def tail_table(corner, samples):
    log_mean, log_sigma = read0_fit(samples)
    lines = [f"{corner}: {len(samples)} samples, read-0 time log-normal over {len(FIRST_READS) * len(samples)} "
             f"first reads (median {math.exp(log_mean):.3f} ns, log-sigma {log_sigma:.4f}), taken at the "
             f"quantile 1 - 1/{CELLS}; strobe delay normal, taken {STROBE_SIGMAS} sigma early",
             "| Code | Strobe 4.5 sigma early | Slowest of 256 read-0 times | Margin |", "|---|---|---|---|"]
    for code, row in tail(samples).items():
        lines.append(f"| {code} | {row['strobe_early']:.3f} | {row['slowest_read0']:.3f} | {row['margin']:.3f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="a sign-off run's folder, for example build/signoff/kalvault")
    parser.add_argument("--samples", type=int, default=2, help="fewest samples a corner")
    parser.add_argument("--tail", action="store_true",
                        help="also the margin of the slowest of 256 cells against a strobe 4.5 sigma early, "
                             "which must be positive at every code")
    args = parser.parse_args(argv)
    try:
        corners = collect(args.root)
        short = [corner for corner, samples in corners.items() if len(samples) < args.samples]
        if short:
            raise StatsError(f"fewer than {args.samples} samples at {', '.join(short)}")
        print("Read-0 to strobe margin, strobe delay and read-0 time from the read word line, in ns")
        print("\n".join(table(corners)))
        missed = []
        if args.tail:
            for corner, samples in corners.items():
                print()
                print("\n".join(tail_table(corner, samples)))
                missed += [f"{corner} code {code}" for code, row in tail(samples).items() if row["margin"] <= 0]
    except (StatsError, OSError) as problem:
        print(f"read_window_stats: {problem}", file=sys.stderr)
        return 1
    if missed:
        print(f"read_window_stats: no margin at {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
