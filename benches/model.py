#!/usr/bin/env python3
"""The read-path model's parameters from the block benches, the model in Icarus, and the whole
macro on transistors at trim codes 0, 3 and 7."""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loads  # noqa: E402
import macro  # noqa: E402
import waves  # noqa: E402
from measure import MeasureError, crossing, read_wrdata, sample_at  # noqa: E402
from schedule import PERIOD, Schedule, parameter_lines, pwl  # noqa: E402
from simulate import BenchError, kit_cells, progress, report_usage, run_spice  # noqa: E402
from waves import show  # noqa: E402

ROOT = os.getcwd()
BLOCKS = os.path.join("benches", "model_blocks.spice")
MODEL_SOURCES = [os.path.join("model", "kalvault_model_pkg.sv"),
                 os.path.join("model", "kalvault_model_report.sv")]
COMMITTED_DATA = os.path.join("model", "kalvault_model_data.sv")
POINTS_SOURCE = os.path.join("benches", "model_points.sv")
LIMITS = os.path.join("signoff", "kalvault.limits.toml")
COMPARED_CODES = (0, 3, 7)

# the model's report: what the comparison reads, and the read window at each code for the tables
REPORTED = (["model_t_read0_ns", "model_t_leak_ns", "model_ratio"]
            + [f"model_t_access_code{code}_ns" for code in range(8)])
WINDOW_REPORTED = [f"model_{name}_code{code}{unit}" for code in range(8)
                   for name, unit in (("t_strobe", "_ns"), ("margin_read0", "_ns"), ("margin_leak", "_ns"),
                                      ("margin_edge", "_ns"), ("passes", ""))]

# quantities, in the order and units of the model's data package
QUANTITIES = ("T_WL", "T_READ0", "Q_TRIP", "I_LEAK", "T_STROBE0", "T_UNIT", "T_SETUP", "T_CQ")
UNITS = {"T_WL": "ns", "T_READ0": "ns", "Q_TRIP": "fC", "I_LEAK": "nA", "T_STROBE0": "ns",
         "T_UNIT": "ns", "T_SETUP": "ns", "T_CQ": "ns"}

# the supply and temperature points of the model's data, each process
SUPPLIES = (0.72, 0.80, 0.88)
TEMPERATURES = (0.0, 27.0, 70.0)

# the leakage case holds the RBL at vdd until RAMP_START, then ramps it to ground in RAMP_S
LEAK_WINDOW = (800e-9, 900e-9)
RAMP_START = 900e-9
RAMP_S = 20e-9
STOP = 930e-9

# read-0 at 550 ns, read-1 at 750 ns, and the master's settling at 300 ns
READ0_AT = 550e-9
READ1_AT = 750e-9
SETUP_AT = 300e-9

# The deck runs with a 0.5 ns largest step, and a source with corners every FORCE_SPACING
# forces time points through the latch's settling and the two reads, where the figures are
# taken. A 50 ps largest step everywhere took 1.6 times the CPU time for the same figures, and
# a 0.5 ns step alone read the latch's setup 10% short.
FORCE_SPACING = 50e-12
FORCED = ((SETUP_AT, 10e-9), (READ0_AT, 20e-9), (READ1_AT, 20e-9))

BLOCK_SAVES = (["v(clk)", "v(rsel)", "v(rwl0)", "v(xsense_a.sense)", "v(q_a)", "i(vrbl)", "v(rbl_trip)",
                "v(xtrip.sense)", "v(xsetup.sense)", "v(xsetup.master_b)"]
               + [f"v(start{code})" for code in range(8)] + [f"v(strobe{code})" for code in range(8)])


# block benches

def block_deck(env, vdd, temp, found):
    with open(os.path.join(ROOT, BLOCKS)) as handle:
        body = handle.read()
    return [f"* model blocks, process of corner {env['SIGNOFF_CORNER']}, {vdd:g} V, {temp:g} C",
            f".include {env['SIGNOFF_HEADER']}",
            f".temp {temp:g}",
            f".param vdd={vdd:g}",
            *parameter_lines(),
            *loads.parameter_lines(*found),
            f".include {kit_cells()}",
            f".include {env['SIGNOFF_NETLIST']}",
            ".options klu method=gear",
            body,
            "vforce force 0 " + forcing_pwl(),
            ".control",
            "save " + " ".join(BLOCK_SAVES),
            f"tran 20p {STOP:.4g} 0 0.5n",
            "wrdata blocks.dat " + " ".join(BLOCK_SAVES),
            "quit 0",
            ".endc",
            ".end"]


def forcing_pwl():
    points = [(0.0, 0.0)]
    for start, length in FORCED:
        count = int(round(length / FORCE_SPACING))
        points += [(start + k * FORCE_SPACING, 1e-3 * (k % 2)) for k in range(count + 1)]
    points.append((STOP, 0.0))
    return pwl(points)


def run_blocks(env, folder, vdd, temp, found, name="blocks"):
    run_spice(block_deck(env, vdd, temp, found), folder, name)
    scale, columns = read_wrdata(os.path.join(folder, "blocks.dat"), len(BLOCK_SAVES))
    return measure_blocks(scale, dict(zip(BLOCK_SAVES, columns)), vdd, float(env["SIGNOFF_VDDH"]))


def first_crossing(scale, values, level, rising, start, name):
    time = crossing(scale, values, level, rising, start)
    if time is None:
        raise MeasureError(f"{name}: no {'rising' if rising else 'falling'} crossing of "
                           f"{level:.3g} V after {start * 1e9:.0f} ns")
    return time


def measure_blocks(scale, waves, vdd, vddh):
    """The model's quantities from one run of the block deck, in the data package's units."""
    def cross(name, level, rising, start):
        return first_crossing(scale, waves[name], level, rising, start, name)

    # Word-line rise and read-0, row 0 of column a. The word line and each strobe are timed
    # from the clock's falling edge, which opens rsel and rd_start through the same nor2_1 gate,
    # so the strobe start's heavier load is in the strobe delay.
    clock = cross("v(clk)", vddh / 2, False, READ0_AT - 10e-9)
    rwl = cross("v(rwl0)", vdd / 2, True, READ0_AT)
    sense = cross("v(xsense_a.sense)", vdd / 2, True, READ0_AT)

    # strobe at each code, from the read at 750 ns
    strobe = []
    strobe_clock = cross("v(clk)", vddh / 2, False, READ1_AT - 10e-9)
    for code in range(8):
        strobe.append(cross(f"v(strobe{code})", vdd / 2, True, READ1_AT) - strobe_clock)
    offset, unit, residual = line_fit(strobe)

    # latch delay, both ways, the latch on the code-7 strobe
    delays = []
    for at, rising in ((READ0_AT, False), (READ1_AT, True)):
        edge = cross("v(strobe7)", vdd / 2, True, at)
        delays.append(cross("v(q_a)", vdd / 2, rising, at) - edge)

    # latch setup, the sense stage to the node that the master's keeper holds once the strobe rises
    setup = (cross("v(xsetup.master_b)", vdd / 2, False, SETUP_AT)
             - cross("v(xsetup.sense)", vdd / 2, True, SETUP_AT))

    # leakage, and the charge from vdd down to the switching point
    leak = mean_over(scale, [-value for value in waves["i(vrbl)"]], *LEAK_WINDOW)
    trip_time = cross("v(xtrip.sense)", vdd / 2, True, 0.0)
    trip = sample(scale, waves["v(rbl_trip)"], trip_time)
    ramp_end = RAMP_START + RAMP_S * (vdd - trip) / vdd
    charge = integral(scale, [value + leak for value in waves["i(vrbl)"]], RAMP_START, ramp_end)

    values = {"T_WL": (rwl - clock) * 1e9, "T_READ0": (sense - rwl) * 1e9,
              "Q_TRIP": charge * 1e15, "I_LEAK": leak * 1e9,
              "T_STROBE0": offset * 1e9, "T_UNIT": unit * 1e9,
              "T_SETUP": setup * 1e9, "T_CQ": max(delays) * 1e9}
    for name, value in values.items():
        if not value > 0:
            raise MeasureError(f"{name} = {value:.4g} {UNITS[name]}, not positive")
    extra = {"strobe_ns": [value * 1e9 for value in strobe], "strobe_fit_residual_ns": residual * 1e9,
             "trip_v": trip, "t_cq_fall_ns": delays[0] * 1e9, "t_cq_rise_ns": delays[1] * 1e9}
    return values, extra


def line_fit(values):
    """Least-squares line through values at codes 0, 1, ...: offset, slope and the largest
    residual."""
    count = len(values)
    if count < 2:
        raise MeasureError("a line needs two codes")
    codes = list(range(count))
    mean_code, mean_value = sum(codes) / count, sum(values) / count
    slope = (sum((c - mean_code) * (v - mean_value) for c, v in zip(codes, values))
             / sum((c - mean_code) ** 2 for c in codes))
    offset = mean_value - slope * mean_code
    residual = max(abs(v - (offset + slope * c)) for c, v in zip(codes, values))
    return offset, slope, residual


def sample(scale, values, time):
    return sample_at(scale, values, [time])[0]


def integral(scale, values, start, stop):
    if scale[0] > start or scale[-1] < stop or stop <= start:
        raise MeasureError(f"the run does not cover {start:.4g} to {stop:.4g} s")
    total = 0.0
    for index in range(1, len(scale)):
        left, right = max(scale[index - 1], start), min(scale[index], stop)
        if right <= left:
            continue
        a, b = sample(scale, values, left), sample(scale, values, right)
        total += 0.5 * (a + b) * (right - left)
    return total


def mean_over(scale, values, start, stop):
    return integral(scale, values, start, stop) / (stop - start)


# model data and the model in Icarus

def data_package(processes, supplies, temperatures, points, origin):
    """kalvault_model_data: points[(process, supply index, temperature index)] holds the
    quantities measured there."""
    lines = ["// Generated by benches/model.py from the block benches; do not edit.",
             f"// {origin}",
             "`timescale 1ns / 1ps",
             "",
             "package kalvault_model_data;",
             "",
             f"    localparam int PROCESSES = {len(processes)};",
             f"    localparam int SUPPLIES = {len(supplies)};",
             f"    localparam int TEMPERATURES = {len(temperatures)};",
             ""]
    lines += [f"    localparam int {name} = {index};" for index, name in enumerate(QUANTITIES)]
    lines += ["",
              "    function automatic string process_name(input int process);",
              "        case (process)"]
    lines += [f'            {index}: return "{name}";' for index, name in enumerate(processes)]
    lines += ['            default: return "none";', "        endcase", "    endfunction", ""]
    for function, grid in (("supply", supplies), ("temperature", temperatures)):
        lines += [f"    function automatic real {function}(input int index);", "        case (index)"]
        lines += [f"            {index}: return {value:.4f};" for index, value in enumerate(grid)]
        lines += ["            default: return 0.0;", "        endcase", "    endfunction", ""]
    lines += ["    // quantity measured at a process, supply point and temperature point",
              "    function automatic real measured(input int process, input int name, input int s, input int t);",
              f"        case (((process * {len(QUANTITIES)} + name) * {len(supplies)} + s) * {len(temperatures)} + t)"]
    for p_index in range(len(processes)):
        for q_index, name in enumerate(QUANTITIES):
            for s_index in range(len(supplies)):
                for t_index in range(len(temperatures)):
                    key = ((p_index * len(QUANTITIES) + q_index) * len(supplies) + s_index) * len(temperatures) + t_index
                    value = points[(p_index, s_index, t_index)][name]
                    lines.append(f"            {key}: return {value:.6e};")
    lines += ['            default: begin', '                $display("model: no data for %0d %0d %0d %0d", process, name, s, t);',
              "                $fatal(1);", "            end", "        endcase", "    endfunction", "", "endpackage"]
    return "\n".join(lines) + "\n"


def icarus(folder, name, sources, plusargs=()):
    """Compiles the sources and runs them, and returns what they printed."""
    program = os.path.join(folder, name + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", program, *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog failed: " + (compiled.stderr or compiled.stdout).strip())
    result = subprocess.run(["vvp", "-n", program, *plusargs], capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp failed, see {name}.log")
    return result.stdout


def run_model(folder, data_path, process, vdd, temp, name="model", expected=REPORTED):
    """Compiles the model with the data package at data_path and reports one condition."""
    sources = [data_path] + [os.path.join(ROOT, path) for path in MODEL_SOURCES]
    text = icarus(folder, name, sources, [f"+process={process}", f"+vdd={vdd}", f"+temp={temp}"])
    return parse_model(text, expected)


def parse_model(text, expected=REPORTED):
    printed = {}
    for line in text.splitlines():
        found = re.fullmatch(r"(model_\w+) = (\S+)", line.strip())
        if found:
            printed[found.group(1)] = found.group(2)
    missing = [name for name in expected if name not in printed]
    if missing:
        raise BenchError("no " + ", ".join(missing) + " in its report")
    figures = {}
    for name in expected:
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise BenchError(f"unreadable {name} = {printed[name]} in the model's report") from None
    return figures


# the committed data package

def data_points(folder, data_path, name="points"):
    """The processes, supply points and temperature points that a data package holds."""
    text = icarus(folder, name, [data_path, os.path.join(ROOT, POINTS_SOURCE)])
    return parse_points(text)


def parse_points(text):
    printed = {}
    for line in text.splitlines():
        found = re.fullmatch(r"data_(\w+) = (\S+)", line.strip())
        if found:
            printed[found.group(1)] = found.group(2)
    try:
        processes = [printed[f"process{index}"] for index in range(int(printed["processes"]))]
        supplies = [float(printed[f"supply{index}"]) for index in range(int(printed["supplies"]))]
        temperatures = [float(printed[f"temperature{index}"])
                        for index in range(int(printed["temperatures"]))]
    except (KeyError, ValueError) as problem:
        raise BenchError(f"the data package's points are not all in its report ({problem})") from None
    if not processes or not supplies or not temperatures:
        raise BenchError("the data package holds no points")
    return processes, supplies, temperatures


def held_process(points, process, vdd, temp):
    """The process's index in the package. The supply and temperature must lie within its grid,
    as the model interpolates between the points and would silently clamp beyond them."""
    processes, supplies, temperatures = points
    if process not in processes:
        raise BenchError(f"the data package holds no process {process}, only {', '.join(processes)}")
    for what, value, grid, unit in (("supply", vdd, supplies, "V"), ("temperature", temp, temperatures, "C")):
        if not min(grid) - 1e-6 <= value <= max(grid) + 1e-6:
            raise BenchError(f"the data package holds {what} from {min(grid):g} to {max(grid):g} {unit}, "
                             f"not {value:g} {unit}")
    return processes.index(process)


def committed_model(folder, process, vdd, temp, expected=REPORTED):
    """The model with the committed data package at one process, supply and temperature."""
    data_path = os.path.join(ROOT, COMMITTED_DATA)
    if not os.path.isfile(data_path):
        raise BenchError(f"{COMMITTED_DATA}: missing")
    index = held_process(data_points(folder, data_path, "committed_points"), process, vdd, temp)
    return run_model(folder, data_path, index, vdd, temp, "committed_model", expected)


def corner_process():
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise BenchError("not set: SIGNOFF_PROCESS")
    return process


# the whole macro at the compared codes

def compared_schedule(vddh):
    """Word 0 all 0s and word 1 all 1s written once, then at each compared code a read of each,
    so every latch flips both ways at every code. The trim code moves in an idle cycle."""
    schedule = Schedule(vddh, trimmed=True)
    schedule.code = COMPARED_CODES[0]
    schedule.idle()
    schedule.write(0, 0x0000)
    schedule.write(1, 0xFFFF)
    schedule.read(1, "first")
    for code in COMPARED_CODES:
        schedule.code = code
        schedule.idle()
        schedule.read(0, f"code{code}")
        schedule.read(1, f"code{code}")
    return schedule


def transistor_access(env, folder, found):
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    schedule = compared_schedule(vddh)
    run = macro.run_macro(env, folder, schedule, None, "model comparison", macro.read_saves(), found)
    results = {}
    for code in COMPARED_CODES:
        reads = [read for read in schedule.reads if read["label"] == f"code{code}"]
        errors = waves.bit_errors(run, reads, vddh)
        times = []
        for read in reads:
            times += waves.access_times(run, read, vdd)
        results[code] = (errors, waves.worst(times, max))
    return results


def error_pct(model_ns, transistor_ns):
    if model_ns is None or transistor_ns is None or transistor_ns <= 0:
        return None
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# benches

def model_loads(env, folder):
    """The extracted column's loads, and the clock pin's load that the deck's own gates leave."""
    values, width = macro.bench_loads(env, folder)
    clock = loads.clock_loads(env, folder, os.path.join(ROOT, macro.CONTROL))
    loads.report(clock)
    return dict(values, **clock), width


def point_of_corner(env):
    return float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])


def compare(env, folder):
    """model.error_pct at the corner: blocks, model and macro all at the corner's conditions. The
    committed data package is held to the same macro run, as model.committed_error_pct."""
    vdd, temp = point_of_corner(env)
    found = model_loads(env, folder)
    progress(f"model: block benches at {vdd:g} V, {temp:g} C")
    values, extra = run_blocks(env, folder, vdd, temp, found)
    for name in QUANTITIES:
        print(f"block_{name.lower()}_{UNITS[name].lower()} = {values[name]:.6g}")
    for code, value in enumerate(extra["strobe_ns"]):
        print(f"block_t_strobe_code{code}_ns = {value:.6g}")
    print(f"block_strobe_fit_residual_ns = {extra['strobe_fit_residual_ns']:.6g}")
    print(f"block_trip_v = {extra['trip_v']:.6g}")

    data_path = os.path.join(folder, "kalvault_model_data.sv")
    origin = f"block benches at corner {env['SIGNOFF_CORNER']}, {vdd:g} V, {temp:g} C, in {folder}"
    with open(data_path, "w") as handle:
        handle.write(data_package([env["SIGNOFF_CORNER"]], [vdd], [temp], {(0, 0, 0): values}, origin))
    model = run_model(folder, data_path, 0, vdd, temp)
    for name in ("model_t_read0_ns", "model_t_leak_ns", "model_ratio"):
        print(f"{name} = {model[name]:.6g}")

    process = corner_process()
    progress(f"model: the committed data package at process {process}, {vdd:g} V, {temp:g} C")
    committed = committed_model(folder, process, vdd, temp)

    progress("model: the macro at codes " + ", ".join(str(code) for code in COMPARED_CODES))
    transistors = transistor_access(env, folder, found)
    measured = {}
    for code in COMPARED_CODES:
        errors, access = transistors[code]
        measured[code] = None if errors or access is None else access * 1e9
        print(f"code{code}_errors = {errors}")
        show(f"code{code}_transistor_ns", measured[code])

    # the package built in this run, then the committed one, against the same transistor run
    for prefix, figures in (("", model), ("committed_", committed)):
        errors_pct = []
        for code in COMPARED_CODES:
            predicted = figures[f"model_t_access_code{code}_ns"]
            error = error_pct(predicted, measured[code])
            print(f"{prefix}code{code}_model_ns = {predicted:.6g}")
            show(f"{prefix}code{code}_error_pct", error)
            errors_pct.append(error)
        show(f"{prefix}error_pct", waves.worst(errors_pct, max))


def sweep(env, folder):
    """The block benches over the model's supply and temperature points at the corner's process,
    written to points.json for the model's data package."""
    points = {}
    found = model_loads(env, folder)
    for s_index, vdd in enumerate(SUPPLIES):
        for t_index, temp in enumerate(TEMPERATURES):
            progress(f"model sweep: {vdd:g} V, {temp:g} C")
            values, extra = run_blocks(env, folder, vdd, temp, found, name=f"blocks_{s_index}_{t_index}")
            points[f"{s_index},{t_index}"] = values
            for name in QUANTITIES:
                print(f"{name.lower()}_{s_index}_{t_index} = {values[name]:.6g}")
            print(f"strobe_fit_residual_ns_{s_index}_{t_index} = {extra['strobe_fit_residual_ns']:.6g}")
    with open(os.path.join(folder, "points.json"), "w") as handle:
        json.dump({"corner": env["SIGNOFF_CORNER"],
                   "supplies": SUPPLIES, "temperatures": TEMPERATURES, "points": points}, handle, indent=1)


def collect(folders, output):
    """Writes the model's data package from the sweep's points.json of each corner."""
    processes, points = [], {}
    for p_index, folder in enumerate(folders):
        with open(os.path.join(folder, "points.json")) as handle:
            found = json.load(handle)
        if tuple(found["supplies"]) != SUPPLIES or tuple(found["temperatures"]) != TEMPERATURES:
            raise BenchError(f"{folder}: another grid of points")
        processes.append(found["corner"])
        for key, values in found["points"].items():
            s_index, t_index = (int(part) for part in key.split(","))
            points[(p_index, s_index, t_index)] = values
    expected = len(folders) * len(SUPPLIES) * len(TEMPERATURES)
    if len(points) != expected:
        raise BenchError(f"{len(points)} points of {expected}")
    origin = "make model-data: the model_sweep bench at " + ", ".join(processes)
    with open(output, "w") as handle:
        handle.write(data_package(processes, SUPPLIES, TEMPERATURES, points, origin))


# the datasheet's model tables

def sign_off_corners(path):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise BenchError(f"{path}: no corners")
    return [(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]))
            for corner in corners]


def table(title, header, rows):
    lines = ["", title, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def tables(folder):
    """Read access, strobe delay and read window at each sign-off corner, before trim (code 0)
    and after it (the kept code), from the committed data package."""
    os.makedirs(folder, exist_ok=True)
    before, after = 0, macro.KEPT_CODE
    access, strobe, read0, window = [], [], [], []
    for name, process, vdd, temp in sign_off_corners(os.path.join(ROOT, LIMITS)):
        figures = committed_model(folder, process, vdd, temp, REPORTED + WINDOW_REPORTED)
        corner = f"{name}, {vdd:.2f} V, {temp:g} C"

        def ns(quantity, code):
            return f"{figures[f'model_{quantity}_code{code}_ns']:.2f}"

        def smallest(code):
            return min(figures[f"model_margin_{kind}_code{code}_ns"] for kind in ("read0", "leak", "edge"))

        passing = [str(code) for code in range(8) if figures[f"model_passes_code{code}"]]
        access.append([corner, ns("t_access", before), ns("t_access", after), ns("t_access", 7)])
        strobe.append([corner] + [ns("t_strobe", code) for code in range(8)])
        read0.append([corner] + [ns("margin_read0", code) for code in range(8)])
        window.append([corner, f"{figures['model_t_read0_ns']:.2f}", f"{figures['model_t_leak_ns']:.0f}",
                       f"{figures['model_ratio']:.0f}", f"{smallest(before):.2f}", f"{smallest(after):.2f}",
                       ", ".join(passing) or "none"])

    lines = [f"Model figures from the committed data package, {COMMITTED_DATA}"]
    lines += table("Read access, RWL to q, ns", ["Corner", f"Code {before}, before trim",
                                                  f"Code {after}, after trim", "Code 7"], access)
    lines += table("Strobe delay from clk falling, ns", ["Corner"] + [str(code) for code in range(8)], strobe)
    lines += table("Read-0 margin, ns", ["Corner"] + [str(code) for code in range(8)], read0)
    lines += table("Read window", ["Corner", "Read-0 time, ns", "Leakage time, ns", "Ratio",
                                   f"Smallest margin, code {before}, ns", f"Smallest margin, code {after}, ns",
                                   "Codes that pass"], window)
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["compare", "sweep", "collect", "tables"])
    parser.add_argument("paths", nargs="*",
                        help="collect: the sweep's run folders, then the output; tables: the work folder")
    args = parser.parse_args()
    simulated = args.bench in ("compare", "sweep")
    try:
        if args.bench == "collect":
            if len(args.paths) < 2:
                raise BenchError("collect: give the run folders and the output file")
            collect(args.paths[:-1], args.paths[-1])
            return 0
        if args.bench == "tables":
            if len(args.paths) != 1:
                raise BenchError("tables: give the work folder")
            tables(args.paths[0])
            return 0
        env = macro.environment()
        {"compare": compare, "sweep": sweep}[args.bench](env, env["SIGNOFF_DIR"])
    except (BenchError, MeasureError, OSError, ValueError, KeyError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    finally:
        if simulated:
            report_usage()
    return 0


if __name__ == "__main__":
    sys.exit(main())
