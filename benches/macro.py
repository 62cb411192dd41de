#!/usr/bin/env python3
"""Whole-macro benches of Kalvault: a trim step on the slice, then the macro on transistors."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loads  # noqa: E402
from measure import MeasureError, crossing, read_wrdata  # noqa: E402
from schedule import (FORCED_SPACING, PERIOD, PIN_INPUTS, ROOT, SLEEP_WAKE_S, SPEED_OPTIONS,  # noqa: E402
                      Schedule, macro_deck, parameter_lines)
from simulate import BenchError, cpu_seconds, kit_cells, progress, run_spice  # noqa: E402
from waves import (FAILED, Waves, access_times, bit_errors, dout_errors, integrate,  # noqa: E402
                   integrate_product, read_right, relative_change, settled, show, strobe_timing,
                   supply_windows, worst)

COSIM = "build/kalvault_trim_cosim.vvp"
CONTROL = "build/kalvault_ctrl.spice"
TRIM_STOP = 15.2e-6
# The slice is quiet between its edges, where a 1 ns largest step spent a quarter of its time
# points; 10 ns, as in the macro runs, kept every code's result at ss.
TRIM_MAX_STEP = 10e-9

# the code that the trim search keeps at every corner, for benches that skip the trim step
KEPT_CODE = 3


# run environment

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDH", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for path in (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], os.path.join(ROOT, CONTROL),
                 os.path.join(ROOT, COSIM), kit_cells()):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing (run make first)")
    return env


def bench_loads(env, folder):
    """The loads of one extracted column and one latch at the corner, and the column width."""
    found = loads.column_loads(env, folder)
    loads.report(found[0])
    return found


# trim step

def trim(env, folder, found):
    """Runs the trim search on the slice at the corner's process, 27 C and 0.8 V."""
    with open(os.path.join(ROOT, "benches", "trim_slice.spice")) as handle:
        slice_text = handle.read().replace("{cosim}", os.path.join(ROOT, COSIM))
    deck = [f"* trim step, process of corner {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}",
            SPEED_OPTIONS,
            ".temp 27",
            ".param vdd=0.8",
            *parameter_lines(),
            *loads.parameter_lines(*found),
            f".include {env['SIGNOFF_NETLIST']}",
            slice_text,
            ".control",
            "save v(done) v(fail) v(dout) v(trim0) v(trim1) v(trim2)",
            f"tran 1n {TRIM_STOP:.4g} 0 {TRIM_MAX_STEP:.4g}",
            "wrdata trim.dat v(done) v(fail) v(trim0) v(trim1) v(trim2)",
            "quit 0",
            ".endc",
            ".end"]
    code, fail, passed = parse_trim(run_spice(deck, folder, "trim"))
    scale, (done, failed, *pins) = read_wrdata(os.path.join(folder, "trim.dat"), 5)
    vddh = float(env["SIGNOFF_VDDH"])
    if done[-1] < 0.8 * vddh or (failed[-1] > 0.5 * vddh) != bool(fail):
        raise BenchError("trim: done and fail levels disagree with the search's report")
    pin_code = trim_pin_code(scale, done, pins, vddh)
    if pin_code != code:
        raise BenchError(f"trim: the trim pins carry {pin_code} after done, the search reported {code}")
    return code, fail, passed


def trim_pin_code(scale, done, pins, vddh):
    """Code on the trim pins from 20 ns after done rose to the end of the run, None when a pin
    is between the rails or moves."""
    rise = crossing(scale, done, 0.5 * vddh, True, 0.0, scale[-1])
    if rise is None:
        return None
    codes = set()
    for time, *levels in zip(scale, *pins):
        if time < rise + 20e-9:
            continue
        bits = [1 if level > 0.8 * vddh else 0 if level < 0.2 * vddh else None for level in levels]
        if None in bits:
            return None
        codes.add(bits[0] | bits[1] << 1 | bits[2] << 2)
    return codes.pop() if len(codes) == 1 else None


def parse_trim(log):
    """Code, fail flag and pass marks from the search's one report line."""
    found = re.findall(r"trim: code = (\d) fail = (\d) passed = ([01]{8})$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("trim: the search did not report exactly once")
    code, fail, passed = int(found[0][0]), int(found[0][1]), found[0][2]
    return code, bool(fail), passed


# macro runs

def run_macro(env, folder, schedule, code, title, saves, found, step="10n", options=SPEED_OPTIONS,
              spacing=FORCED_SPACING, netlist=None, name="macro"):
    """Runs the macro through the schedule and returns its waves."""
    deck = macro_deck(env, schedule, code, title, saves, found, step=step, data=name, options=options,
                      spacing=spacing, netlist=netlist)
    run_spice(deck, folder, name)
    return Waves(os.path.join(folder, name + ".dat"), saves)


def read_saves():
    saves = ["v(clk)", "v(xmacro.strobe)"]
    saves += [f"v(xmacro.rwl{row})" for row in range(16)]
    saves += [f"v(xmacro.xsense{bit}.sense)" for bit in range(16)]
    saves += [f"v(xmacro.q{bit})" for bit in range(16)]
    saves += [f"v(dout{bit})" for bit in range(16)]
    return saves


def unswitched_netlist(folder):
    """The macro with every switched rail joined to its supply, for the switches' cost."""
    with open(os.path.join(ROOT, "netlist", "kalvault.spice")) as handle:
        text = handle.read()
    text = text.replace(".include array.spice", f".include {os.path.join(ROOT, 'netlist', 'array.spice')}")
    lines = [line for line in text.splitlines() if not line.startswith("xswitch_")]
    text = "\n".join(lines) + "\n"
    for rail, supply in (("vdd_sw", "vdd"), ("vddh_sw", "vddh"), ("vddh_ctrl", "vddh")):
        text = re.sub(rf"\b{rail}\b", supply, text)
    path = os.path.join(folder, "kalvault_unswitched.spice")
    with open(path, "w") as handle:
        handle.write("* kalvault with its deep-sleep switches shorted, a comparison only\n" + text)
    return path


# checkerboard

def checkerboard_word(address, inverse):
    value = 0x5555 if address % 2 == 0 else 0xAAAA
    return value ^ 0xFFFF if inverse else value


STANDBY_S = 1e-6
SLEEP_S = 1e-6
SLEEP_STANDBY_S = 1.5e-6


def checkerboard_schedule(vddh):
    """The checkerboard written and one word read, then 1 us of standby and a deep sleep of 1 us,
    with ibias stopped through both. Every word read after it, the first compared with the last,
    then for each address a write of the inverse and a read back in the next cycle, which flips
    every cell."""
    schedule = Schedule(vddh)
    schedule.idle()
    for address in range(16):
        schedule.write(address, checkerboard_word(address, False))
    schedule.read(15, "before standby")
    schedule.idle()
    schedule.standby(STANDBY_S + SLEEP_STANDBY_S, sleep_s=SLEEP_S)
    for address in range(16):
        schedule.read(address, "first" if address == 0 else "pattern")
    for address in range(16):
        schedule.write(address, checkerboard_word(address, True))
        schedule.read(address, "after write")
    schedule.reads[-1]["label"] = "last"
    return schedule


def labelled(schedule, label):
    return next(read for read in schedule.reads if read["label"] == label)


def standby_dout_errors(waves, schedule, vddh):
    """Bits of dout that changed over the standby before the deep sleep, from the word read
    before it."""
    before = labelled(schedule, "before standby")
    rise, _ = schedule.sleeps[0]
    return dout_errors(waves, rise - 10e-9, before["expect"], vddh)


def sleep_dout_errors(waves, schedule, vddh):
    """Bits of dout not clamped low at the end of each deep sleep."""
    return sum(dout_errors(waves, fall - 10e-9, 0x0000, vddh) for _, fall in schedule.sleeps)


# The fine setting resolves every read and strobe edge, so that it can judge the CI setting.
FINE = {"step": "1n", "spacing": 0.1e-9}


def checkerboard(env, folder, step="10n", spacing=FORCED_SPACING):
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    schedule = checkerboard_schedule(vddh)
    found = bench_loads(env, folder)
    progress("checkerboard: trim step at 27 C and 0.8 V")
    code, fail, passed = trim(env, folder, found)
    progress(f"checkerboard: trim code {code}, fail {int(fail)}; macro run of {len(schedule.edges)} cycles")
    waves = run_macro(env, folder, schedule, code, "checkerboard", read_saves(), found, step=step,
                      spacing=spacing)

    read_errors = bit_errors(waves, schedule.reads, vddh)
    held = standby_dout_errors(waves, schedule, vddh)
    clamped = sleep_dout_errors(waves, schedule, vddh)
    timing = strobe_timing(waves, schedule.reads, vdd)
    labels = [read["label"] for read in schedule.reads]
    last = timing[labels.index("last")]["delay"]

    print(f"trim_code = {code}")
    print(f"trim_fail = {int(fail)}")
    print(f"trim_passed = {passed}")
    print(f"read_errors = {read_errors}")
    print(f"standby_dout_errors = {held}")
    print(f"sleep_dout_errors = {clamped}")
    print(f"errors = {read_errors + held + clamped if not fail else FAILED:.6g}")
    print(f"reads = {len(schedule.reads)}")
    show("read0_to_strobe_ns", worst([entry["read0_margin"] for entry in timing], min), 1e9, -FAILED)
    show("read0_ratio", worst([entry["read0_ratio"] for entry in timing], min), 1, -FAILED)
    show("strobe_to_edge_ns", worst([entry["edge_margin"] for entry in timing], min), 1e9, -FAILED)
    show("strobe_delay_ns", worst([entry["delay"] for entry in timing], max), 1e9)
    show("first_strobe_pct", relative_change(timing[labels.index("first")]["delay"], last))


# read access, and the switches' share of it

def access_schedule(vddh):
    """Reads that flip every bit both ways, the first of each pair in the cycle after its write."""
    schedule = Schedule(vddh)
    schedule.idle()
    schedule.write(0, 0x0000)
    schedule.read(0, "after write")
    schedule.write(1, 0xFFFF)
    schedule.read(1, "after write")
    schedule.write(2, 0x0000)
    schedule.read(2, "after write")
    schedule.read(1)
    schedule.read(0)
    schedule.read(1)
    return schedule


def access_time(waves, schedule, vdd, vddh):
    """Worst access over the reads after the first, None when any read is wrong."""
    if bit_errors(waves, schedule.reads, vddh):
        return None
    times = []
    for read in schedule.reads[1:]:
        times += access_times(waves, read, vdd)
    return worst(times, max)


def read_access(env, folder):
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    found = bench_loads(env, folder)
    code, fail, _ = trim(env, folder, found)
    schedule = access_schedule(vddh)
    waves = run_macro(env, folder, schedule, code, "read access", read_saves(), found)
    print(f"trim_code = {code}")
    print(f"trim_fail = {int(fail)}")
    print(f"errors = {bit_errors(waves, schedule.reads, vddh)}")
    access = None if fail else access_time(waves, schedule, vdd, vddh)
    show("t_access_ns", access, 1e9)

    # the same reads with every switched rail joined to its supply
    bare = run_macro(env, folder, schedule, code, "read access, switches shorted", read_saves(), found,
                     netlist=unswitched_netlist(folder), name="unswitched")
    unswitched = access_time(bare, schedule, vdd, vddh)
    show("t_access_unswitched_ns", unswitched, 1e9)
    growth = None if access is None or unswitched is None else 100 * (access - unswitched) / unswitched
    show("switch_growth_pct", growth)


# wake-up from deep sleep

WAKE_WORDS = (0x5555, 0xAAAA, 0x0F0F, 0xF0F0)
WAKE_READS = 12
WAKE_FIRST_EDGE_S = 100e-9
WAKE_AGREE = 0.10


def wake_schedule(vddh):
    """Four words written, then a deep sleep of 1 us with ibias stopped, from which sleep falls
    WAKE_FIRST_EDGE_S before the first rising edge. Every cycle after it reads a word."""
    schedule = Schedule(vddh)
    schedule.idle()
    for address, word in enumerate(WAKE_WORDS):
        schedule.write(address, word)
    schedule.idle()
    _, sleep_start = schedule.standby(SLEEP_STANDBY_S, sleep_s=SLEEP_S)
    # sleep falls later than the schedule's usual wake, so that the first edge comes soon after
    schedule.sleeps[-1] = (sleep_start, schedule.time - WAKE_FIRST_EDGE_S)
    for index in range(WAKE_READS):
        schedule.read(index % len(WAKE_WORDS))
    return schedule


def first_good_read(reads, good):
    """Edge of the first read from which every read is good, None when there is none or when it
    needs more than half of the reads, since the last ones set the reference."""
    for index in range(len(good)):
        if all(good[index:]):
            return reads[index]["edge"] if index <= len(good) // 2 else None
    return None


def wake_up(env, folder):
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    found = bench_loads(env, folder)
    schedule = wake_schedule(vddh)
    rails = ["v(xmacro.vdd_sw)", "v(xmacro.vddh_sw)", "v(xmacro.vddh_ctrl)"]
    waves = run_macro(env, folder, schedule, KEPT_CODE, "wake-up", read_saves() + rails, found)
    fall = schedule.sleeps[-1][1]

    # rails back within 1% of their supplies
    for name, supply in zip(rails, (vdd, vddh, vddh)):
        back = waves.crossing(name, 0.99 * supply, True, fall, schedule.stop())
        label = name[len("v(xmacro."):-1]
        show(f"{label}_back_ns", None if back is None else back - fall, 1e9)

    # the first read from which every read is right and strobes within 10% of the last
    timing = strobe_timing(waves, schedule.reads, vdd)
    last = timing[-1]["delay"]
    good = [read_right(waves, read, vddh) and relative_change(entry["delay"], last) is not None
            and relative_change(entry["delay"], last) <= 100 * WAKE_AGREE
            for read, entry in zip(schedule.reads, timing)]
    print(f"reads_right = {sum(good)}")
    first = first_good_read(schedule.reads, good)
    show("t_wake_ns", None if first is None else first - fall, 1e9)
    show("first_wake_strobe_pct", relative_change(timing[0]["delay"], last))


# read energy

def energy_schedule(vddh):
    schedule = Schedule(vddh)
    schedule.idle()
    schedule.write(0, 0x0000)
    schedule.write(1, 0xFFFF)
    schedule.read(0)
    for _ in range(4):
        schedule.read(1)
        schedule.read(0)
    return schedule


def read_energy(env, folder, code=KEPT_CODE):
    vddh = float(env["SIGNOFF_VDDH"])
    vdd = float(env["SIGNOFF_VDD"])
    schedule = energy_schedule(vddh)
    supplies = {"vdd": ("i(vdd)", vdd), "vddh": ("i(vddh)", vddh), "bias": ("i(vibias_supply)", vddh)}
    # Each input pin costs what its source delivers through the source resistance: charging the
    # pin's capacitance takes C V^2 a cycle from the driver, though only half of it reaches the pin.
    pins = {pin: (f"v({pin}_source)", f"i(v{pin})") for pin in PIN_INPUTS}
    saves = [probe for probe, _ in supplies.values()] + [f"v(dout{bit})" for bit in range(16)]
    saves += [probe for pair in pins.values() for probe in pair]
    found = bench_loads(env, folder)
    waves = run_macro(env, folder, schedule, code, "read energy", saves, found)
    errors = bit_errors(waves, schedule.reads, vddh)

    # whole read cycles after the first, every one toggling all 16 outputs
    measured = schedule.reads[1:]
    start, stop = measured[0]["edge"], measured[-1]["edge"] + PERIOD
    parts = {}
    for name, (probe, volts) in supplies.items():
        parts[name] = -volts * integrate(waves, probe, start, stop)
    for pin, (voltage, current) in pins.items():
        parts[pin] = -integrate_product(waves, voltage, current, start, stop)
    inputs = sum(value for name, value in parts.items() if name not in supplies and name != "clk")
    print(f"errors = {errors}")
    print(f"reads = {len(measured)}")
    for name in ("vdd", "vddh", "bias", "clk"):
        show(f"e_{name}_pj", parts[name] / len(measured), 1e12)
    show("e_inputs_pj", inputs / len(measured), 1e12)
    show("e_access_pj", None if errors else sum(parts.values()) / len(measured), 1e12)


# standby and deep sleep

# 3 us to settle, then two windows of 0.5 us that must agree, ended before the mode ends. Deep
# sleep follows the standby, by when the cells have settled, and its switched rails are held at
# vss within a few ns, so its windows start sooner.
STANDBY = 4.5e-6
WINDOWS = ((3.0e-6, 3.5e-6), (3.5e-6, 4.0e-6))
SLEEP_HOLD = 3.0e-6
SLEEP_WINDOWS = ((1.5e-6, 2.0e-6), (2.0e-6, 2.5e-6))
AGREE = 0.05

# gmin and abstol far below the femtoamps that hold a cell, so that they do not set the figure
# Device bypass stays off here, so that no device's current is carried over from an earlier step.
LEAKAGE_OPTIONS = ".options klu method=gear gmin=1e-16 abstol=1e-16"
CELL_GMIN = (1e-18, 1e-19)
CELL_SETTLE_S = 2e-3
CELL_WINDOW_S = 0.2e-3


def leakage_schedule(vddh, bias_off=True):
    """All 0s entered after a read, then all 1s entered after a write that follows a read of 1s,
    so the latches hold each value too. Each standby begins with an idle edge and ends in a deep
    sleep. Returns the schedule and, per state, the times at which standby and deep sleep began."""
    schedule = Schedule(vddh)
    marks = []
    for word, end_on_read in ((0x0000, True), (0xFFFF, False)):
        schedule.idle()
        for address in range(16):
            schedule.write(address, word)
        schedule.read(15)
        if not end_on_read:
            schedule.write(15, word)
        schedule.idle()
        marks.append(schedule.standby(STANDBY + SLEEP_HOLD + SLEEP_WAKE_S, bias_off, sleep_s=SLEEP_HOLD))
    return schedule, marks


def hold_leakage(env, folder, bias_off=True, code=KEPT_CODE):
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    schedule, marks = leakage_schedule(vddh, bias_off)
    supplies = {"vdd": ("i(vdd)", vdd), "vddh": ("i(vddh)", vddh), "bias": ("i(vibias_supply)", vddh)}
    saves = [probe for probe, _ in supplies.values()] + [f"v(dout{bit})" for bit in range(16)]
    found = bench_loads(env, folder)
    waves = run_macro(env, folder, schedule, code, "hold leakage", saves, found, options=LEAKAGE_OPTIONS)

    light = {name: [] for name in supplies}
    sleeping = {name: [] for name in supplies}
    powers, sleep_totals, sleep_powers = [], [], []
    for state, (mark, sleep_mark) in zip(("zeros", "ones"), marks):
        word = 0x0000 if state == "zeros" else 0xFFFF
        power, sleep_power, sleep_windows = 0.0, 0.0, [0.0, 0.0]
        for name, (probe, volts) in supplies.items():
            tag = "" if name == "vdd" else f"_{name}"
            windows = supply_windows(waves, mark, WINDOWS, probe)
            print(f"i{tag}_bit_{state}_window1_na = {windows[0]:.6g}")
            print(f"i{tag}_bit_{state}_window2_na = {windows[1]:.6g}")
            # A stopped ibias reads zero in both windows and needs no agreement.
            value = windows[1] if name == "bias" and bias_off else settled(windows, AGREE)
            light[name].append(value)
            power = None if value is None or power is None else power + value * volts

            # In deep sleep what remains of vddh and ibias is a small part of the total, so the
            # settling test is on the total, every supply and ibias together.
            windows = supply_windows(waves, sleep_mark, SLEEP_WINDOWS, probe, scale=1e12)
            print(f"i_sleep_{name}_bit_{state}_window1_pa = {windows[0]:.6g}")
            print(f"i_sleep_{name}_bit_{state}_window2_pa = {windows[1]:.6g}")
            sleeping[name].append(windows[1])
            sleep_windows = [part + window for part, window in zip(sleep_windows, windows)]
            sleep_power += windows[1] * volts
        total = settled(sleep_windows, AGREE)
        if total is None:
            sleep_power = None
        held = dout_errors(waves, mark + WINDOWS[1][1], word, vddh) == 0
        clamped = dout_errors(waves, sleep_mark + SLEEP_WINDOWS[1][1], 0x0000, vddh) == 0
        print(f"dout_kept_{state} = {int(held)}")
        print(f"dout_clamped_{state} = {int(clamped)}")
        # A deep sleep that leaves dout unclamped is no deep sleep, whatever it draws.
        if not clamped:
            total = sleep_power = None
        show(f"p_bit_{state}_nw", power)
        show(f"i_sleep_bit_{state}_pa", total)
        show(f"p_sleep_bit_{state}_pw", sleep_power)
        powers.append(power)
        sleep_totals.append(total)
        sleep_powers.append(sleep_power)
    show("i_bit_na", worst(light["vdd"], max))
    show("i_vddh_bit_na", worst(light["vddh"], max))
    show("i_bias_bit_na", worst(light["bias"], max))
    show("p_bit_nw", worst(powers, max))
    for name in supplies:
        show(f"i_sleep_{name}_bit_pa", worst(sleeping[name], max))
    show("i_sleep_bit_pa", worst(sleep_totals, max))
    show("p_sleep_bit_pw", worst(sleep_powers, max))
    if not bias_off or code != KEPT_CODE:
        return
    ratio = cell_leakage(env, folder)
    show("ratio_8t", ratio, missing=-FAILED)


# cell comparison: one terminal a source, so each path's current is read apart
CELL_PATHS = (("header", ("vdd",)), ("access", ("bl", "blb")), ("read", ("rbl",)), ("total", ("vss",)))


def cell_deck(env, gmin):
    vdd = float(env["SIGNOFF_VDD"])
    deck = [f"* QSRAM cell against a same-sized 8T cell, standby bias, gmin {gmin:g}",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {os.path.join(ROOT, 'benches', 'reference_8t.spice')}",
            f".options gmin={gmin:g} abstol={gmin:g}"]
    currents, starts = [], []
    for state in (0, 1):
        q, qb = (vdd, 0) if state == 0 else (0, vdd)
        for kind, cell in (("qsram", "qsram_cell"), ("reference", "reference_8t")):
            name = f"{kind}{state}"
            levels = {"vdd": "{vdd}", "bl": "{vdd}", "blb": "{vdd}", "rbl": "0", "vss": "0"}
            for terminal, level in levels.items():
                deck.append(f"v{terminal}_{name} {terminal}_{name} 0 {level}")
                currents.append(f"i(v{terminal}_{name})")
            deck.append(f"x{name} 0 0 bl_{name} blb_{name} rbl_{name} vdd_{name} vss_{name} {cell}")
            starts.append(f"v(x{name}.q)={q} v(x{name}.qb)={qb}")
    deck += [".ic " + " ".join(starts),
             ".control",
             "save " + " ".join(currents),
             f"tran {CELL_WINDOW_S / 100:.4g} {CELL_SETTLE_S:.4g}",
             "wrdata cells.dat " + " ".join(currents),
             "quit 0",
             ".endc",
             ".end"]
    return deck, currents


def cell_currents(waves, name, end):
    """Mean current of one terminal over the last two windows, each in pA."""
    windows = []
    for start, stop in ((end - 2 * CELL_WINDOW_S, end - CELL_WINDOW_S), (end - CELL_WINDOW_S, end)):
        windows.append(integrate(waves, name, start, stop) / CELL_WINDOW_S * 1e12)
    return windows


def cell_leakage(env, folder):
    """Cell hold current by state and path, and a same-sized 8T cell's over the QSRAM cell's,
    the worse state. Run at two values of gmin, so that gmin is seen not to set it."""
    totals = {}
    for gmin in CELL_GMIN:
        name = f"cells_gmin{gmin:.0e}".replace("-", "m")
        deck, currents = cell_deck(env, gmin)
        run_spice(deck, folder, name)
        waves = Waves(os.path.join(folder, "cells.dat"), currents)
        end = waves.time[-1]
        for state in (0, 1):
            for kind in ("qsram", "reference"):
                cell = f"{kind}{state}"
                for path, terminals in CELL_PATHS:
                    windows = [0.0, 0.0]
                    for terminal in terminals:
                        part = cell_currents(waves, f"i(v{terminal}_{cell})", end)
                        # current out of a supply terminal reads negative, into vss positive
                        sign = 1 if terminal == "vss" else -1
                        windows = [w + sign * p for w, p in zip(windows, part)]
                    if gmin == CELL_GMIN[0]:
                        print(f"i_cell{state}_{kind}_{path}_pa = {windows[1]:.6g}")
                    if path == "total":
                        totals[(gmin, cell)] = settled(windows, AGREE)
    ratios = []
    for state in (0, 1):
        low, lower = (totals[(gmin, f"qsram{state}")] for gmin in CELL_GMIN)
        reference = totals[(CELL_GMIN[0], f"reference{state}")]
        moved = None if low is None or lower is None else 100 * abs(low - lower) / lower
        show(f"i_cell{state}_gmin_moved_pct", moved)
        if low is None or reference is None or moved is None or moved > 5:
            ratios.append(None)
        else:
            ratios.append(reference / low)
    return worst(ratios, min)


BENCHES = {"checkerboard": checkerboard, "read_access": read_access, "read_energy": read_energy,
           "hold_leakage": hold_leakage, "wake_up": wake_up}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--fine", action="store_true",
                        help="checkerboard with time points every 0.1 ns through each read")
    parser.add_argument("--bias-on", action="store_true",
                        help="hold_leakage with ibias left running through standby")
    parser.add_argument("--code", type=int, choices=range(8),
                        help="read_energy or hold_leakage at this trim code, before trim")
    args = parser.parse_args()
    try:
        env = environment()
        if args.fine and args.bench != "checkerboard":
            raise BenchError("--fine is for the checkerboard only")
        if args.bias_on and args.bench != "hold_leakage":
            raise BenchError("--bias-on is for hold_leakage only")
        if args.code is not None and args.bench not in ("read_energy", "hold_leakage"):
            raise BenchError("--code is for read_energy and hold_leakage only")
        settings = FINE if args.fine else {}
        if args.bias_on:
            settings = {"bias_off": False}
        if args.code is not None:
            settings = dict(settings, code=args.code)
        BENCHES[args.bench](env, env["SIGNOFF_DIR"], **settings)
    except (BenchError, MeasureError) as problem:
        print(f"{args.bench}: {problem}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
