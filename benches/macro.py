#!/usr/bin/env python3
"""Whole-macro benches of Kalvault: a trim step on the slice, then the macro on transistors."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loads  # noqa: E402
from measure import MeasureError, crossing, read_wrdata  # noqa: E402
from schedule import (FORCED_SPACING, PERIOD, PIN_INPUTS, ROOT, SLEEP_ENTRY_S, SLEEP_WAKE_S,  # noqa: E402
                      SPEED_OPTIONS, WAKE_S, Schedule, macro_deck, parameter_lines)
from simulate import BenchError, cpu_seconds, kit_cells, progress, run_spice  # noqa: E402
from waves import (FAILED, Waves, access_times, bit_errors, dout_errors, integrate,  # noqa: E402
                   pull_up_charge, read_right, relative_change, settled, show, strobe_timing,
                   supply_windows, worst)

COSIM = "build/kalvault_trim_cosim.vvp"
CONTROL = "build/kalvault_ctrl.spice"
# the control's cells extracted from the kit's layouts
DRAWN_CELLS = "build/drawn_cells.spice"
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
              spacing=FORCED_SPACING, netlist=None, name="macro", **settings):
    """Runs the macro through the schedule and returns its waves. settings go to macro_deck."""
    deck = macro_deck(env, schedule, code, title, saves, found, step=step, data=name, options=options,
                      spacing=spacing, netlist=netlist, **settings)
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
    # Q rises through the header and a pull-up in series after a write of 0, so the reads in the
    # cycle after a write are shown apart.
    after = [entry["read0_margin"] for entry, label in zip(timing, labels) if label in ("after write", "last")]
    others = [entry["read0_margin"] for entry, label in zip(timing, labels) if label not in ("after write", "last")]
    show("read0_to_strobe_after_write_ns", worst(after, min), 1e9, -FAILED)
    show("read0_to_strobe_other_ns", worst(others, min), 1e9, -FAILED)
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

    # the same reads with every switched rail joined to its supply, which has no use when the
    # switched macro already read wrong or was not trimmed
    if access is None:
        progress("read_access: no access time, so the run with the switches shorted is left out")
        show("t_access_unswitched_ns", None, 1e9)
        show("switch_growth_pct", None)
        return
    bare = run_macro(env, folder, schedule, code, "read access, switches shorted", read_saves(), found,
                     netlist=unswitched_netlist(folder), name="unswitched")
    unswitched = access_time(bare, schedule, vdd, vddh)
    show("t_access_unswitched_ns", unswitched, 1e9)
    growth = None if access is None or unswitched is None else 100 * (access - unswitched) / unswitched
    show("switch_growth_pct", growth)


# wake-up from deep sleep

WAKE_WORDS = (0x5555, 0xAAAA)
# sleep falling to the first rising edge, one wake each, longest first
WAKE_DELAYS_S = (100e-9, 20e-9, 5e-9, 2e-9)
# The first sleep is the long one. The later ones are shorter to save run time, so each must
# leave the switched rails within WAKE_RAIL_SETTLED of their supply of where the first left them.
WAKE_LONG_SLEEP_S = 1e-6
WAKE_SLEEP_S = 0.5e-6
WAKE_RAIL_SETTLED = 1e-3
WAKE_RAILS = (("vdd_sw", "vdd"), ("vddh_sw", "vddh"), ("vddh_ctrl", "vddh"))
# The last read of a wake reads the first one's word again and is the reference, settled when
# the read before it strobes within WAKE_SETTLED of it. That read is the first of its word since
# the wake and can strobe about 1% late at ff, so the bound is a fifth of WAKE_AGREE. Wakes take
# turns at which word they read first, so that a first read never wants the word whose residue
# the sense latches kept in sleep.
WAKE_READS = 3
WAKE_AGREE = 0.10
WAKE_SETTLED = 0.02


def sleep_standby(schedule, sleep_s, delay):
    """A standby with ibias stopped that holds a deep sleep of sleep_s from SLEEP_ENTRY_S into it,
    sleep falling delay before the next rising edge. Returns the sleep's rise and fall."""
    if sleep_s + delay <= SLEEP_WAKE_S:
        raise BenchError("deep sleep too short for its standby")
    seconds = SLEEP_ENTRY_S + sleep_s + delay
    schedule.standby(seconds, sleep_s=seconds - SLEEP_ENTRY_S - SLEEP_WAKE_S)
    # sleep falls later than the schedule's usual wake, so that the first edge comes soon after
    rise, _ = schedule.sleeps[-1]
    schedule.sleeps[-1] = (rise, schedule.time - delay)
    return schedule.sleeps[-1]


def wake_schedule(vddh):
    """Two words written, then a wake for each of WAKE_DELAYS_S: an idle cycle, a standby with
    ibias stopped that holds a deep sleep, sleep falling the delay before the first rising edge,
    and a read in each of WAKE_READS cycles from that edge. Returns the schedule and the wakes."""
    schedule = Schedule(vddh)
    schedule.idle()
    for address, word in enumerate(WAKE_WORDS):
        schedule.write(address, word)
    wakes = []
    for turn, delay in enumerate(WAKE_DELAYS_S):
        schedule.idle()
        sleep = sleep_standby(schedule, WAKE_SLEEP_S if wakes else WAKE_LONG_SLEEP_S, delay)
        first = len(schedule.reads)
        addresses = (turn % 2, 1 - turn % 2)
        for index in range(WAKE_READS - 1):
            schedule.read(addresses[index % 2])
        schedule.read(addresses[0])
        wakes.append({"delay": delay, "sleep": sleep, "reads": schedule.reads[first:]})
    return schedule, wakes


def wake_name(delay):
    return f"wake_{round(delay * 1e9)}ns"


def shortest_wake(delays, passed):
    """Shortest delay that passed with every longer one passed too. None when none passed, or
    when a delay failed and a shorter one passed, which leaves the search undecided."""
    if len(set(delays)) != len(delays):
        raise BenchError("wake delays repeat")
    ordered = sorted(zip(delays, passed), reverse=True)
    good = [bool(result) for _, result in ordered]
    count = good.index(False) if False in good else len(good)
    if count == 0 or any(good[count:]):
        return None
    return ordered[count - 1][0]


def wake_reads(waves, reads, vdd, vddh):
    """Reads right, the first strobe's change from the last and the last's change from the read
    before it, in percent, and whether the wake passed."""
    timing = strobe_timing(waves, reads, vdd)
    right = sum(read_right(waves, read, vddh) for read in reads)
    reference = timing[-1]["delay"]
    first = relative_change(timing[0]["delay"], reference)
    settle = relative_change(timing[-2]["delay"], reference)
    passed = (right == len(reads) and first is not None and first <= 100 * WAKE_AGREE
              and settle is not None and settle <= 100 * WAKE_SETTLED)
    return right, first, settle, passed


def sleep_ends(waves, wakes, rails, supplies):
    """Prints each switched rail at the end of each sleep, and ibias's line at the first edge
    after it. True when every sleep left the rails within WAKE_RAIL_SETTLED of their supply of
    where the first, long sleep left them."""
    first = None
    every = True
    for wake in wakes:
        name = wake_name(wake["delay"])
        levels = [waves.at(probe, wake["sleep"][1]) for probe in rails]
        if first is None:
            first = levels
        settled_rails = all(abs(level - start) <= WAKE_RAIL_SETTLED * supplies[supply]
                            for level, start, (_, supply) in zip(levels, first, WAKE_RAILS))
        every = every and settled_rails
        for level, (rail, _) in zip(levels, WAKE_RAILS):
            print(f"{name}_{rail}_end_mv = {level * 1e3:.6g}")
        print(f"{name}_rails_settled = {int(settled_rails)}")
        print(f"{name}_ibias_edge_mv = {waves.at('v(ibias)', wake['reads'][0]['edge']) * 1e3:.6g}")
    return every


def wake_up(env, folder):
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    supplies = {"vdd": vdd, "vddh": vddh}
    found = bench_loads(env, folder)
    schedule, wakes = wake_schedule(vddh)
    rails = [f"v(xmacro.{rail})" for rail, _ in WAKE_RAILS]
    progress(f"wake_up: macro run of {len(schedule.edges)} cycles and {len(wakes)} deep sleeps")
    waves = run_macro(env, folder, schedule, KEPT_CODE, "wake-up", read_saves() + rails + ["v(ibias)"], found)
    all_settled = sleep_ends(waves, wakes, rails, supplies)

    # rails back within 1% of their supplies, the slowest wake
    for probe, (rail, supply) in zip(rails, WAKE_RAILS):
        backs = []
        for wake in wakes:
            fall, end = wake["sleep"][1], wake["reads"][-1]["edge"] + PERIOD
            back = waves.crossing(probe, 0.99 * supplies[supply], True, fall, end)
            backs.append(None if back is None else back - fall)
        show(f"{rail}_back_ns", worst(backs, max), 1e9)

    # first read right and strobing within 10% of the settled last read
    passed = []
    right_total = 0
    for wake in wakes:
        right, first, settle, good = wake_reads(waves, wake["reads"], vdd, vddh)
        name = wake_name(wake["delay"])
        print(f"{name}_reads_right = {right}")
        show(f"{name}_first_strobe_pct", first)
        show(f"{name}_reference_settle_pct", settle)
        print(f"{name}_passed = {int(good)}")
        passed.append(good)
        right_total += right
    print(f"reads_right = {right_total}")
    print(f"reads = {len(schedule.reads)}")
    shortest = shortest_wake([wake["delay"] for wake in wakes], passed) if all_settled else None
    show("t_wake_ns", shortest, 1e9)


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
    cells = drawn_cells()
    schedule = energy_schedule(vddh)
    supplies = {"vdd": ("i(vdd)", vdd), "vddh": ("i(vddh)", vddh), "bias": ("i(vibias_supply)", vddh)}
    pins = {pin: (f"v({pin}_source)", f"i(v{pin})") for pin in PIN_INPUTS}
    (_, _, control_switches), = [rail for rail in switch_probes() if rail[1] == "vddh_ctrl"]
    saves = [probe for probe, _ in supplies.values()] + [f"v(dout{bit})" for bit in range(16)]
    saves += [probe for pair in pins.values() for probe in pair] + control_switches
    found = bench_loads(env, folder)
    waves = run_macro(env, folder, schedule, code, "read energy", saves, found, cells=cells)
    errors = bit_errors(waves, schedule.reads, vddh)

    # whole read cycles after the first, every one toggling all 16 outputs
    measured = schedule.reads[1:]
    start, stop = measured[0]["edge"], measured[-1]["edge"] + PERIOD
    parts = {}
    for name, (probe, volts) in supplies.items():
        parts[name] = -volts * integrate(waves, probe, start, stop)
    # Each input is paid for by its driver on a vddh supply of the user's: what it draws to
    # charge the pin, which the source's falling edge does not give back.
    for pin, (source, current) in pins.items():
        parts[pin] = vddh * pull_up_charge(waves, source, current, vddh, start, stop)
    inputs = sum(value for name, value in parts.items() if name not in supplies and name != "clk")
    # the control's share of vddh, from its switches' drain currents
    control = vddh * sum(integrate(waves, probe, start, stop) for probe in control_switches)
    print(f"errors = {errors}")
    print(f"reads = {len(measured)}")
    for name in ("vdd", "vddh", "bias", "clk"):
        show(f"e_{name}_pj", parts[name] / len(measured), 1e12)
    show("e_inputs_pj", inputs / len(measured), 1e12)
    show("e_vddh_control_pj", control / len(measured), 1e12)
    show("e_access_pj", None if errors else sum(parts.values()) / len(measured), 1e12)


def drawn_cells():
    path = os.path.join(ROOT, DRAWN_CELLS)
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing (run make first)")
    return path


# standby and deep sleep

# Each state is written on the whole macro and taken into light standby, and the node levels
# ENTRY_S into standby start a second run in which every input is still: light standby, then deep
# sleep. At tt the periphery's stacked nodes settle over tens of microseconds and a cell's rail in
# the header's cut-off state over milliseconds, so light standby is held for a millisecond and read
# in two windows half of it apart, which must agree. Deep sleep is held for two, since at tt the
# control's collapsing rail moved vddh's share by 11% between windows ending at 0.5 and 1 ms. Only
# the still run takes long steps, since the cycles of the first thrashed at them.
ENTRY_S = 1e-6
LIGHT_HOLD = 1e-3
SLEEP_HOLD = 2e-3
WINDOWS = ((0.4e-3, 0.5e-3), (0.9e-3, 1.0e-3))
SLEEP_WINDOWS = ((1.4e-3, 1.5e-3), (1.9e-3, 2.0e-3))
AGREE = 0.05
STILL_STEP = 5e-6

# gmin and abstol far below the femtoamps that hold a cell, so that they do not set the figure
# Device bypass stays off here, so that no device's current is carried over from an earlier step.
LEAKAGE_OPTIONS = ".options klu method=gear gmin=1e-16 abstol=1e-16"
# In the header's cut-off state the rail settles over about 20 ms at tt, so the cells are held
# for 200 ms and read in windows that end at half and at the whole of it.
CELL_GMIN = (1e-18, 1e-19)
CELL_SETTLE_S = 0.2
CELL_WINDOW_S = 10e-3

# The switched rails' share of each supply, from the switches' own drain currents: zero-volt
# sources in the supply pins would add branch currents that must converge to abstol, which made
# the run four times slower.
SWITCH_DEVICES = {"nfet": "msky130_fd_pr__nfet_01v8", "pfet": "msky130_fd_pr__pfet_01v8"}
SWITCHES = (("vdd", "vdd_sw", ("xswitch_vdd",), "nfet"),
            ("vddh", "vddh_sw", ("xswitch_read0", "xswitch_read1"), "pfet"),
            ("vddh", "vddh_ctrl", ("xswitch_ctrl0", "xswitch_ctrl1", "xswitch_ctrl2", "xswitch_ctrl3"), "pfet"))


def switch_probes():
    """Per switched rail, its supply and the drain-current probes of its switches, whose drain is
    the rail."""
    return [(supply, rail, [f"@m.xmacro.{instance}.xswitch.{SWITCH_DEVICES[kind]}[id]" for instance in instances])
            for supply, rail, instances, kind in SWITCHES]


def rail_windows(waves, mark, windows, names):
    """Current a bit into a switched rail over each window, in pA. A switch's current flows out
    of its drain into the rail, which ngspice's drain current gives as positive."""
    values = [0.0, 0.0]
    for name in names:
        values = [value - part for value, part in zip(values, supply_windows(waves, mark, windows, name, 1e12))]
    return values


def entry_schedule(vddh, word, end_on_read, bias_off=True):
    """Every word written with word, and standby entered after a read, or after a write that
    follows a read, so the latches hold the value too. Returns the schedule and the time standby
    began."""
    schedule = Schedule(vddh)
    schedule.idle()
    for address in range(16):
        schedule.write(address, word)
    schedule.read(15)
    if not end_on_read:
        schedule.write(15, word)
    schedule.idle()
    mark, _ = schedule.standby(ENTRY_S + WAKE_S + PERIOD, bias_off)
    return schedule, mark


class StillSchedule(Schedule):
    """Every input at its standby level and ibias as it was, then sleep raised after light_s and
    held past the end of the run."""

    def __init__(self, vddh, light_s, sleep_s, bias_off=True):
        super().__init__(vddh)
        self.sleeps = [(light_s, light_s + sleep_s + PERIOD)]
        self.length = light_s + sleep_s
        self.bias_off = bias_off

    def bias_pwl(self, current):
        return "0" if self.bias_off else f"{current:g}"

    def stop(self):
        return self.length


def plain_cells(folder):
    """A copy of the kit's standard cells with '#' in node names spelt out, since ngspice's
    wrnodev leaves such nodes out and they would start the still run at 0 V."""
    with open(kit_cells()) as handle:
        text = handle.read()
    if "_hash" in text:
        raise BenchError("the kit's cells already use '_hash' in a name")
    path = os.path.join(folder, "cells_plain_names.spice")
    with open(path, "w") as handle:
        handle.write(text.replace("#", "_hash"))
    return path


def hold_state(env, folder, state, found, saves, code, bias_off, cells):
    """One state written and taken into standby, then held still, both runs on the standard cells
    at cells. Returns the still run's waves."""
    vddh = float(env["SIGNOFF_VDDH"])
    word, end_on_read = (0x0000, True) if state == "zeros" else (0xFFFF, False)
    schedule, mark = entry_schedule(vddh, word, end_on_read, bias_off)
    levels = f"levels_{state}.ic"
    run_macro(env, folder, schedule, code, f"hold leakage, {state} written", saves, found,
              options=LEAKAGE_OPTIONS, name=f"entry_{state}", stop=mark + ENTRY_S,
              finish=[f"wrnodev {levels}"], cells=cells)
    still = StillSchedule(vddh, LIGHT_HOLD, SLEEP_HOLD, bias_off)
    return run_macro(env, folder, still, code, f"hold leakage, {state} held still", saves, found,
                     options=LEAKAGE_OPTIONS, name=f"still_{state}", spacing=None,
                     step=f"{STILL_STEP:g}", max_step=STILL_STEP, initial=held_levels(folder, levels),
                     cells=cells)


# nodes that the deck's own sources hold, whose .ic lines are left out
SOURCE_NODE = re.compile(r"^(vdd|vddh|ibias_supply|\w+_source)$")


def held_levels(folder, levels):
    """The entry run's node levels as .ic lines, without the nodes that the deck's sources hold:
    an .ic on the ibias supply's node made ngspice stop with "out of memory"."""
    path = os.path.join(folder, levels)
    if not os.path.isfile(path):
        raise BenchError(f"{levels}: ngspice wrote no node levels")
    kept = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("*") or not line.strip():
                continue
            found = re.match(r"^\.ic v\(([^)]+)\) = (\S+)$", line.strip())
            if not found:
                raise BenchError(f"{levels}: unread line '{line.strip()}'")
            if not SOURCE_NODE.match(found.group(1)):
                kept.append(f".ic v({found.group(1)})={found.group(2)}")
    if len(kept) < 1000:
        raise BenchError(f"{levels}: only {len(kept)} node levels")
    held = path.replace(".ic", "_held.ic")
    with open(held, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return held


def hold_leakage(env, folder, bias_off=True, code=KEPT_CODE):
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    supplies = {"vdd": ("i(vdd)", vdd), "vddh": ("i(vddh)", vddh), "bias": ("i(vibias_supply)", vddh)}
    rails = switch_probes()
    saves = [probe for probe, _ in supplies.values()] + [name for *_, names in rails for name in names]
    saves += [f"v(dout{bit})" for bit in range(16)]
    found = bench_loads(env, folder)
    cells = plain_cells(folder)

    light = {name: [] for name in supplies}
    sleeping = {name: [] for name in supplies}
    powers, sleep_totals, sleep_powers = [], [], []
    for state in ("zeros", "ones"):
        word = 0x0000 if state == "zeros" else 0xFFFF
        waves = hold_state(env, folder, state, found, saves, code, bias_off, cells)
        mark, sleep_mark = 0.0, LIGHT_HOLD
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

        # each switched rail's share, later window, pA a bit
        for _, rail, names in rails:
            standby_part = rail_windows(waves, mark, WINDOWS, names)[1]
            sleep_part = rail_windows(waves, sleep_mark, SLEEP_WINDOWS, names)[1]
            print(f"i_{rail}_bit_{state}_pa = {standby_part:.6g}")
            print(f"i_sleep_{rail}_bit_{state}_pa = {sleep_part:.6g}")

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
    ratios = cell_leakage(env, folder)
    show("ratio_8t", worst(ratios, min), missing=-FAILED)
    show("ratio_8t_cutoff", ratios[1], missing=-FAILED)


# cell comparison: one terminal a source, so each path's current is read apart
CELL_PATHS = (("header", ("vdd",)), ("access", ("bl", "blb")), ("read", ("rbl",)), ("total", ("vss",)))
CELL_NODES = ("q", "qb", "xloop.vvdd")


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
    levels = [f"v(xqsram{state}.{node})" for state in (0, 1) for node in CELL_NODES]
    deck += [".ic " + " ".join(starts),
             ".control",
             "save " + " ".join(currents + levels),
             f"tran {CELL_WINDOW_S / 100:.4g} {CELL_SETTLE_S:.4g}",
             "wrdata cells.dat " + " ".join(currents + levels),
             "quit 0",
             ".endc",
             ".end"]
    return deck, currents + levels


def cell_currents(waves, name, end):
    """Mean current of one terminal over the windows that end at half and at the whole of the
    run, each in pA."""
    windows = []
    for start, stop in ((end / 2 - CELL_WINDOW_S, end / 2), (end - CELL_WINDOW_S, end)):
        windows.append(integrate(waves, name, start, stop) / CELL_WINDOW_S * 1e12)
    return windows


def cell_leakage(env, folder):
    """Cell hold current by state and path, its node levels, and a same-sized 8T cell's current
    over the QSRAM cell's in each state, state 1 (qb high) being the header's cut-off. Run at two
    values of gmin, so that gmin is seen not to set it."""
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
        if gmin == CELL_GMIN[0]:
            for state in (0, 1):
                for node in CELL_NODES:
                    label = node.split(".")[-1]
                    print(f"v_cell{state}_{label}_mv = {waves.at(f'v(xqsram{state}.{node})', end) * 1e3:.6g}")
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
    return ratios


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
        from simulate import report_usage
        report_usage()
    return 0


if __name__ == "__main__":
    sys.exit(main())
