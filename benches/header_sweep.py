#!/usr/bin/env python3
"""The bitcell's supply header against its size: the cut-off state's current by path at tt and
ff beside a same-sized 8T cell, hold margins at the hold row's supply, and q after a write of 0."""

import argparse
import concurrent.futures
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (HOLD_CASES, HOLD_SAMPLE_S, MeasureError, crossing, margin_before_loss,  # noqa: E402
                     read_wrdata, sample_at)
from loads import charge  # noqa: E402
from simulate import BenchError, accounting, cpu_seconds, run_spice  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CELL = os.path.join(ROOT, "netlist", "qsram_cell.spice")
LIMITS = os.path.join(ROOT, "signoff", "kalvault.limits.toml")
LEAKAGE_DECK = os.path.join(ROOT, "benches", "header_sweep.sp")
MARGIN_DECK = os.path.join(ROOT, "benches", "hold_snm.sp")
RISE_DECK = os.path.join(ROOT, "benches", "header_rise.sp")
KIT = "sky130A/libs.tech/combined"

# header sizes: pfet_01v8 in series, and the width and length of each, um
SIZES = [(1, 0.84, 0.15), (1, 0.84, 0.25), (1, 0.84, 0.35), (1, 0.84, 0.5), (1, 0.84, 0.7),
         (1, 0.42, 0.15), (1, 0.42, 0.25), (1, 0.42, 0.35), (1, 0.42, 0.5), (1, 0.42, 0.7),
         (1, 0.42, 1.0), (1, 0.42, 2.0), (1, 0.42, 4.0),
         (2, 0.84, 0.15), (2, 0.84, 0.25), (2, 0.84, 0.35),
         (2, 0.42, 0.15), (2, 0.42, 0.25), (2, 0.42, 0.35), (2, 0.42, 0.5), (2, 0.42, 1.0)]

# source and drain depth, at a contact and between two gates in series, um
CONTACTED = 0.29
SHARED = 0.21

LEAKAGE_CORNERS = ("tt", "ff", "sf")
PLOTTED_CORNERS = ("tt", "ff")
MARGIN_CORNERS = ("tt", "ff", "sf")
RISE_CORNER = "ss"

# The figure is taken at the first gmin, and the second must agree with it.
GMIN = (1e-18, 1e-19)
WINDOWS = ((0.09, 0.1), (0.19, 0.2))
AGREE = 0.01

PATHS = (("header", ("vdd",)), ("access", ("bl", "blb")), ("rbl", ("rbl",)), ("total", ("vss",)))
LEAKAGE_VECTORS = [f"i(v{terminal}_{cell})" for cell in ("cell", "8t")
                   for terminal in ("vdd", "bl", "blb", "rbl", "vss")]
LEAKAGE_VECTORS += ["v(q_cell)", "v(qb_cell)", "v(xcell.vvdd)"]
WRITE_END_S = 0.50000005
RISE_SHARES = (0.95, 0.99)


# corners and model cards

def corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    found = {corner["name"]: corner for corner in limits.get("corner", [])}
    hold = [spec for spec in limits.get("spec", []) if spec.get("name") == "hold_snm"]
    if not hold or "vdd" not in hold[0].get("at", {}):
        raise BenchError(f"{LIMITS}: no supply for the hold_snm row")
    missing = [name for name in {*LEAKAGE_CORNERS, *MARGIN_CORNERS, RISE_CORNER} if name not in found]
    if missing:
        raise BenchError(f"{LIMITS}: no corner " + ", ".join(sorted(missing)))
    return found, float(hold[0]["at"]["vdd"])


def model_lines(corner, vdd):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT)
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    process = corner["process"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{res}.spice",
             f".include {kit}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {kit}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice"]
    for path in lines:
        if path.startswith(".include") and not os.path.isfile(path.split()[1]):
            raise BenchError(f"{path.split()[1]}: missing")
    lines += [f".temp {corner['temp']}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return lines


# trial cells

def loop_devices():
    """Device lines of qsram_loop in the cell's netlist, continuations joined."""
    with open(CELL) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = re.search(r"^\.subckt\s+qsram_loop\s+(.*?)$(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError(f"{CELL}: no qsram_loop")
    devices = [line.split() for line in found.group(2).splitlines() if line.lower().startswith("x")]
    if not any(words[0].lower().startswith("xheader") for words in devices):
        raise BenchError(f"{CELL}: no header device")
    return found.group(1).split(), devices


def netlist_size():
    """The header of the cell's netlist as a size of the sweep, or None when it is none of them."""
    _, devices = loop_devices()
    sizes = set()
    for words in devices:
        if words[0].lower().startswith("xheader"):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            sizes.add((float(values["w"]), float(values["l"])))
    count = sum(1 for words in devices if words[0].lower().startswith("xheader"))
    if len(sizes) != 1:
        return None
    width, length = sizes.pop()
    return next((size for size in SIZES if size == (count, width, length)), None)


def diffusion(width, depth):
    return f"{width * depth:.4g}", f"{2 * (width + depth):.4g}"


def header_devices(count, width, length):
    end_area, end_perimeter = diffusion(width, CONTACTED)
    mid_area, mid_perimeter = diffusion(width, SHARED)
    device = f"sky130_fd_pr__pfet_01v8 w={width:g} l={length:g}"
    if count == 1:
        return [f"xheader vvdd gqb vdd vdd {device} as={end_area} ad={end_area} "
                f"ps={end_perimeter} pd={end_perimeter}"]
    nodes = ["vdd"] + [f"header_mid{k}" for k in range(1, count)] + ["vvdd"]
    lines = []
    for k in range(count):
        source = (end_area, end_perimeter) if k == 0 else (mid_area, mid_perimeter)
        drain = (end_area, end_perimeter) if k == count - 1 else (mid_area, mid_perimeter)
        lines.append(f"xheader{k} {nodes[k + 1]} gqb {nodes[k]} vdd {device} as={source[0]} ad={drain[0]} "
                     f"ps={source[1]} pd={drain[1]}")
    return lines


def cells_text(size):
    """qsram_loop with the trial header, and reference_loop, the same cell with no header."""
    ports, devices = loop_devices()
    kept = [words for words in devices if not words[0].lower().startswith("xheader")]
    trial = [".subckt qsram_loop " + " ".join(ports), *header_devices(*size),
             *(" ".join(words) for words in kept), ".ends qsram_loop"]
    reference = [".subckt reference_loop " + " ".join(ports),
                 *(" ".join("vdd" if word == "vvdd" else word for word in words) for words in kept),
                 ".ends reference_loop"]
    return "\n".join(trial + reference) + "\n"


def label(size):
    count, width, length = size
    return f"{width:.2f}/{length:.2f}" if count == 1 else f"{count}x {width:.2f}/{length:.2f}"


def folder_name(size):
    count, width, length = size
    return f"n{count}_w{width:g}_l{length:g}"


# runs

def deck_body(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{path}: no title line")
    return lines[0], lines[1:]


def run(out, size, name, deck, corner, vdd, options=()):
    folder = os.path.join(os.path.abspath(out), folder_name(size), name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells_text(size))
    title, body = deck_body(deck)
    lines = [title, f"* {label(size)} at {corner['name']}, {vdd:g} V, {corner['temp']} C",
             *model_lines(corner, vdd), *options, ".include cells.spice", *body]
    log = run_spice(lines, folder, "run")
    return folder, accounting(log)


def window_mean(time, trace, start, stop):
    return charge(time, trace, start, stop) / (stop - start)


def leakage(folder):
    """Each path's mean current over both windows in pA, cell and 8T, and the levels at the end."""
    time, columns = read_wrdata(os.path.join(folder, "header_sweep.dat"), len(LEAKAGE_VECTORS))
    traces = dict(zip(LEAKAGE_VECTORS, columns))
    figures = {}
    for cell in ("cell", "8t"):
        for path, terminals in PATHS:
            windows = []
            for start, stop in WINDOWS:
                value = 0.0
                for terminal in terminals:
                    # current out of a supply reads negative, into vss positive
                    sign = 1 if terminal == "vss" else -1
                    value += sign * window_mean(time, traces[f"i(v{terminal}_{cell})"], start, stop)
                windows.append(value * 1e12)
            figures[(cell, path)] = windows
    figures["qb"] = traces["v(qb_cell)"][-1]
    figures["rail"] = traces["v(xcell.vvdd)"][-1]
    if figures["qb"] - traces["v(q_cell)"][-1] < 0.25 * max(traces["v(qb_cell)"]):
        raise MeasureError(f"{folder}: the cell did not hold qb high")
    return figures


def margins(folder):
    """Hold margin of each case of hold_snm, V."""
    time, nodes = read_wrdata(os.path.join(folder, "hold_snm.dat"), 1 + 2 * len(HOLD_CASES))
    times = [HOLD_SAMPLE_S * k for k in range(int(time[-1] / HOLD_SAMPLE_S + 1e-9) + 1)]
    noise = sample_at(time, nodes[0], times)
    found = {}
    for index, (name, q_high) in enumerate(HOLD_CASES):
        q = sample_at(time, nodes[1 + 2 * index], times)
        qb = sample_at(time, nodes[2 + 2 * index], times)
        found[name] = margin_before_loss(noise, q, qb, q_high)
    return found


def rise(folder, vdd, vddh):
    """Time from the word line's fall to q staying above each share of vdd, s."""
    time, (wwl, q, qb, _) = read_wrdata(os.path.join(folder, "header_rise.dat"), 4)
    if sample_at(time, q, [WRITE_END_S - 100e-9])[0] > 0.1 * vdd:
        raise MeasureError(f"{folder}: the cell did not hold 1 up to the write")
    if q[-1] < RISE_SHARES[-1] * vdd or qb[-1] > 0.1 * vdd:
        raise MeasureError(f"{folder}: q did not settle high after the write of 0")
    fall = crossing(time, wwl, vddh / 2, False, WRITE_END_S - 1e-9)
    if fall is None:
        raise MeasureError(f"{folder}: no fall of the word line")
    found = []
    for share in RISE_SHARES:
        level = share * vdd
        last_low = max((index for index, value in enumerate(q) if time[index] > fall and value < level),
                       default=None)
        if last_low is None:
            found.append(0.0)
            continue
        found.append(crossing(time, q, level, True, time[last_low - 1]) - fall)
    return found


# the sweep

def tasks(points, hold_vdd):
    for size in SIZES:
        for name in LEAKAGE_CORNERS:
            corner = points[name]
            for gmin in GMIN:
                yield (size, ("leakage", name, gmin), LEAKAGE_DECK, corner, float(corner["vdd"]),
                       [f".options gmin={gmin:g} abstol={gmin:g}"])
        for name in MARGIN_CORNERS:
            yield size, ("margin", name), MARGIN_DECK, points[name], hold_vdd, []
        corner = points[RISE_CORNER]
        yield size, ("rise", RISE_CORNER), RISE_DECK, corner, float(corner["vdd"]), []


def measure_task(out, task):
    size, kind, deck, corner, vdd, options = task
    name = "_".join(str(part) for part in kind).replace("e-", "m")
    folder, counts = run(out, size, name, deck, corner, vdd, options)
    if kind[0] == "leakage":
        return leakage(folder), counts
    if kind[0] == "margin":
        return margins(folder), counts
    return rise(folder, vdd, float(corner["params"]["vddh"])), counts


def row_of(size, found, points, drawn):
    count, width, length = size
    row = {"size": label(size), "devices": count, "w_um": width, "l_um": length,
           "in_netlist": int(size == drawn)}
    settled = True
    for name in LEAKAGE_CORNERS:
        figures = found[(size, ("leakage", name, GMIN[0]))]
        lower = found[(size, ("leakage", name, GMIN[1]))]
        for path, _ in PATHS:
            row[f"{name}_{path}_pa"] = figures[("cell", path)][1]
        row[f"{name}_8t_total_pa"] = figures[("8t", "total")][1]
        total = figures[("cell", "total")]
        moved = max(abs(window[0] - window[1]) / abs(window[1])
                    for window in (total, figures[("8t", "total")]))
        gmin_moved = abs(total[1] - lower[("cell", "total")][1]) / abs(total[1])
        row[f"{name}_ratio_8t"] = figures[("8t", "total")][1] / total[1]
        row[f"{name}_qb_v"] = figures["qb"]
        row[f"{name}_rail_v"] = figures["rail"]
        row[f"{name}_windows_moved_pct"] = 100 * moved
        row[f"{name}_gmin_moved_pct"] = 100 * gmin_moved
        settled = settled and moved <= AGREE and gmin_moved <= AGREE
    for name in MARGIN_CORNERS:
        cases = found[(size, ("margin", name))]
        cut_off = [cases[case] for case, q_high in HOLD_CASES if not q_high]
        other = [cases[case] for case, q_high in HOLD_CASES if q_high]
        row[f"snm_{name}_mv"] = None if None in cut_off else round(1000 * min(cut_off), 2)
        row[f"snm_{name}_held0_mv"] = None if None in other else round(1000 * min(other), 2)
    row["q95_ss_ns"], row["q99_ss_ns"] = (1e9 * value for value in found[(size, ("rise", RISE_CORNER))])
    row["settled"] = int(settled)
    return row


def write_csv(path, rows):
    names = list(rows[0])
    with open(path, "w") as handle:
        handle.write("# generated by make header-sweep from runs of the cell's schematic; do not edit\n")
        handle.write(",".join(names) + "\n")
        for row in rows:
            cells = []
            for name in names:
                value = row[name]
                cells.append("" if value is None else value if isinstance(value, str) else f"{value:.6g}")
            handle.write(",".join(cells) + "\n")


def draw(path, rows, points):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # one line a family of sizes, a gap between families
    families, places, place = {}, [], 0
    for index, row in enumerate(rows):
        key = (row["devices"], row["w_um"])
        if families and key not in families:
            place += 1
        families.setdefault(key, []).append(index)
        places.append(place)
        place += 1

    colours = {"tt": "black", "ff": "tab:red"}
    figure, (currents, ratios) = pyplot.subplots(2, 1, figsize=(6.5, 6.0), sharex=True)
    for name in PLOTTED_CORNERS:
        corner = points[name]
        text = f"{name}, {float(corner['vdd']):.2f} V, {corner['temp']} C"
        for number, members in enumerate(families.values()):
            at = [places[index] for index in members]
            first = number == 0
            currents.plot(at, [rows[index][f"{name}_total_pa"] for index in members], marker="o",
                          color=colours[name], label=f"cell, {text}" if first else None)
            currents.plot(at, [rows[index][f"{name}_header_pa"] for index in members], marker=".",
                          linestyle=":", color=colours[name],
                          label=f"cell, from vdd, {name}" if first else None)
            currents.plot(at, [rows[index][f"{name}_8t_total_pa"] for index in members], linestyle="--",
                          color=colours[name], label=f"8T, {name}" if first else None)
            ratios.plot(at, [rows[index][f"{name}_ratio_8t"] for index in members], marker="o",
                        color=colours[name], label=text if first else None)
    for index, row in enumerate(rows):
        if row["in_netlist"]:
            for name in PLOTTED_CORNERS:
                ratios.plot(places[index], row[f"{name}_ratio_8t"], marker="o", markersize=12,
                            markerfacecolor="none", color="tab:blue", linestyle="none",
                            label="in the netlist" if name == PLOTTED_CORNERS[0] else None)
    ratios.axhline(1.5, color="grey", linewidth=0.8, linestyle=":")
    ratios.text(places[-1], 1.49, "target 1.5", color="grey", fontsize=7, va="top", ha="right")
    currents.set_yscale("log")
    currents.set_ylabel("current, qb high (pA)")
    currents.set_title("Cell header against size, cut-off state (schematic)")
    currents.legend(fontsize=6, ncol=2)
    ratios.set_ylabel("8T current over cell current")
    ratios.set_xticks(places, [row["size"] for row in rows], rotation=60, fontsize=7)
    ratios.set_xlabel("header W/L (um), 2x for two in series")
    ratios.legend(fontsize=7)
    figure.text(0.01, 0.005, "generated by make header-sweep", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": "make header-sweep"})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "header_sweep"))
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("csv")
    parser.add_argument("png")
    args = parser.parse_args()
    try:
        points, hold_vdd = corners()
        for name in points:
            points[name] = dict(points[name], params=points[name].get("params", {}))
        work = list(tasks(points, hold_vdd))
        found, iterations = {}, 0
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            futures = {pool.submit(measure_task, args.out, task): task for task in work}
            for future in concurrent.futures.as_completed(futures):
                size, kind = futures[future][:2]
                found[(size, kind)], counts = future.result()
                iterations += counts["iterations"]
        drawn = netlist_size()
        rows = [row_of(size, found, points, drawn) for size in SIZES]
        write_csv(args.csv, rows)
        draw(args.png, rows, points)
        for row in rows:
            print(f"{row['size']:>13}  tt {row['tt_total_pa']:.4g} pA ratio {row['tt_ratio_8t']:.3f}"
                  f"  ff {row['ff_total_pa']:.4g} pA ratio {row['ff_ratio_8t']:.3f}"
                  f"  snm sf {row['snm_sf_mv']} mV  q99 ss {row['q99_ss_ns']:.0f} ns"
                  f"  settled {row['settled']}")
        unsettled = [row["size"] for row in rows if not row["settled"]]
        if unsettled:
            raise MeasureError("not settled or moved by gmin: " + ", ".join(unsettled))
        undecided = [row["size"] for row in rows
                     if any(row[f"snm_{name}_mv"] is None for name in MARGIN_CORNERS)]
        if undecided:
            raise MeasureError("hold margin undecided: " + ", ".join(undecided))
    except (BenchError, MeasureError) as problem:
        print(f"header_sweep: {problem}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"ngspice_iterations = {iterations}")
    print(f"runs = {len(work)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
