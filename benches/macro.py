#!/usr/bin/env python3
"""Whole-macro benches of Kalvault: a trim step on the slice, then the macro on transistors."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossing, read_wrdata, sample_at  # noqa: E402
from simulate import BenchError, cpu_seconds, kit_cells, progress, run_spice  # noqa: E402

ROOT = os.getcwd()
PERIOD = 100e-9
EDGE = 200e-12
SOURCE_OHMS = 500
COSIM = "build/kalvault_trim_cosim.vvp"
CONTROL = "build/kalvault_ctrl.spice"
TRIM_STOP = 15.2e-6
FAILED = 999.0

# ibias stops with the clock in standby and must be back this long before the first access
WAKE_S = 400e-9
BIAS_EDGE = 10e-9
LINE_CAP = "200f"

# a schedule's trim code moves this long after a rising edge
TRIM_SET_S = 5e-9

# start of a read's low phase that holds the word line, read-0 and strobe edges
READ_WINDOW = 15e-9

# KLU and device bypass for speed, gear because trapezoidal integration rings on the latch nodes.
# Time points are forced every 2 ns through each read and left free elsewhere, which the fine
# checkerboard (every 0.1 ns) judges at ss and ff.
SPEED_OPTIONS = ".options klu method=gear bypass=1"
FORCED_SPACING = 2e-9

# strobe bias, and the strobe input load of the 15 latches the slice leaves out (6.1 fF each at tt)
IBIAS_A = 0.5e-6
PARAMETERS = {"ibias": f"{IBIAS_A:g}", "strobe_load": "92f", "power_up": "20n"}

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


def parameter_lines(extra=None):
    values = dict(PARAMETERS)
    values.update(extra or {})
    return [f".param {name}={value}" for name, value in values.items()]


# trim step

def trim(env, folder):
    """Runs the trim search on the slice at the corner's process, 27 C and 0.8 V."""
    with open(os.path.join(ROOT, "benches", "trim_slice.spice")) as handle:
        slice_text = handle.read().replace("{cosim}", os.path.join(ROOT, COSIM))
    deck = [f"* trim step, process of corner {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}",
            SPEED_OPTIONS,
            ".temp 27",
            ".param vdd=0.8",
            *parameter_lines(),
            f".include {env['SIGNOFF_NETLIST']}",
            slice_text,
            ".control",
            "save v(done) v(fail) v(dout) v(trim0) v(trim1) v(trim2)",
            f"tran 1n {TRIM_STOP:.4g}",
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


# stimulus

class Schedule:
    """Clock edges, input levels and the bias current of a sequence of macro cycles."""

    def __init__(self, vddh, trimmed=False):
        self.vddh = vddh
        self.time = PERIOD
        self.edges = []
        self.inputs = {name: [] for name in ["we", "re", *address_pins(), *data_pins()]}
        self.memory = {}
        self.reads = []
        self.bias_off = []
        # With trimmed set the schedule drives the trim pins itself, from code.
        self.trimmed = trimmed
        self.code = 0
        if trimmed:
            self.inputs.update({f"trim{bit}": [] for bit in range(3)})

    def _cycle(self, we, re_, address, word):
        set_at = self.time - PERIOD / 2
        levels = {"we": we, "re": re_}
        for bit in range(4):
            levels[f"addr{bit}"] = (address >> bit) & 1
        for bit in range(16):
            levels[f"din{bit}"] = (word >> bit) & 1
        for name, level in levels.items():
            self.inputs[name].append((set_at, level))
        # A new code is set just after the rising edge, so it never moves during a read's low phase.
        if self.trimmed:
            for bit in range(3):
                self.inputs[f"trim{bit}"].append((self.time + TRIM_SET_S, (self.code >> bit) & 1))
        self.edges.append(self.time)
        start = self.time
        self.time += PERIOD
        return start

    def write(self, address, word):
        self._cycle(1, 0, address, word)
        self.memory[address] = word

    def read(self, address, label=""):
        if address not in self.memory:
            raise BenchError(f"read of address {address} before any write")
        start = self._cycle(0, 1, address, 0)
        self.reads.append({"edge": start, "address": address, "expect": self.memory[address],
                           "label": label, "code": self.code})

    def idle(self):
        self._cycle(0, 0, 0, 0)

    def standby(self, seconds, bias_off=True):
        """Clock held low after the last cycle, every input low. ibias stops with the clock and
        returns WAKE_S before the next edge."""
        if bias_off:
            if seconds < WAKE_S + PERIOD:
                raise BenchError("standby too short for ibias to stop and return")
            self.bias_off.append((self.time - PERIOD / 2 + BIAS_EDGE, self.time + seconds - WAKE_S))
        self.time += seconds

    def clock_pwl(self, spacing=None):
        """Clock edges. With spacing, extra corners at that spacing over the start of the low
        phase of every read force the simulator's time points through the read and strobe."""
        reads = {read["edge"] for read in self.reads}
        points = [(0.0, 0.0)]
        for edge in self.edges:
            points += [(edge, 0.0), (edge + EDGE, self.vddh),
                       (edge + PERIOD / 2, self.vddh), (edge + PERIOD / 2 + EDGE, 0.0)]
            if spacing and edge in reads:
                count = int(round(READ_WINDOW / spacing))
                points += [(edge + PERIOD / 2 + EDGE + k * spacing, 0.0) for k in range(1, count + 1)]
        return pwl(points)

    def input_pwl(self, name):
        points, level = [(0.0, 0.0)], 0
        for time, new in sorted(self.inputs[name]):
            if new != level:
                points += [(time, level * self.vddh), (time + EDGE, new * self.vddh)]
                level = new
        return pwl(points)

    def bias_pwl(self, current):
        """ibias on from power-up, off over each standby, with real edges."""
        points = [(0.0, current)]
        for stop, restart in self.bias_off:
            points += [(stop, current), (stop + BIAS_EDGE, 0.0),
                       (restart, 0.0), (restart + BIAS_EDGE, current)]
        return pwl(points)

    def stop(self):
        return self.time + PERIOD / 2


def address_pins():
    return [f"addr{bit}" for bit in range(4)]


def data_pins():
    return [f"din{bit}" for bit in range(16)]


def pwl(points):
    body = " ".join(f"{time:.6g} {value:.4g}" for time, value in points)
    return f"pwl({body})"


def macro_deck(env, schedule, code, title, saves, step="1n", data="macro", options=SPEED_OPTIONS,
               spacing=None):
    vddh = float(env["SIGNOFF_VDDH"])
    pins = ["clk", "we", "re", *address_pins(), *data_pins(), "trim0", "trim1", "trim2", "ibias",
            *[f"dout{bit}" for bit in range(16)], "vdd", "vddh", "0"]
    deck = [f"* {title}, corner {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}",
            *parameter_lines(),
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {kit_cells()}",
            f".include {os.path.join(ROOT, CONTROL)}",
            f".include {os.path.join(ROOT, 'netlist', 'kalvault.spice')}",
            options,
            "",
            "vdd vdd 0 pwl(0 0 {power_up} {vdd})",
            "vddh vddh 0 pwl(0 0 {power_up} {vddh})",
            "vibias_supply ibias_supply 0 pwl(0 0 {power_up} {vddh})",
            f"iibias ibias_supply ibias {schedule.bias_pwl(IBIAS_A)}",
            f"cbias_line ibias 0 {LINE_CAP}",
            f"vclk clk_source 0 {schedule.clock_pwl(spacing)}",
            f"rclk clk_source clk {SOURCE_OHMS}"]
    for name in schedule.inputs:
        deck += [f"v{name} {name}_source 0 {schedule.input_pwl(name)}",
                 f"r{name} {name}_source {name} {SOURCE_OHMS}"]
    if not schedule.trimmed:
        for bit in range(3):
            deck += [f"vtrim{bit} trim{bit}_source 0 {((code >> bit) & 1) * vddh}",
                     f"rtrim{bit} trim{bit}_source trim{bit} {SOURCE_OHMS}"]
    deck += [f"cload_dout{bit} dout{bit} 0 10f" for bit in range(16)]
    deck += ["xmacro " + " ".join(pins) + " kalvault",
             ".control",
             "save " + " ".join(saves),
             f"tran {step} {schedule.stop():.6g} uic",
             f"wrdata {data}.dat " + " ".join(saves),
             "quit 0",
             ".endc",
             ".end"]
    return deck


# waveform reading

class Waves:
    def __init__(self, path, names):
        self.time, columns = read_wrdata(path, len(names))
        self.values = dict(zip(names, columns))

    def at(self, name, time):
        """Value at a fixed time, linear between points."""
        return sample_at(self.time, self.values[name], [time])[0]

    def crossing(self, name, level, rising, start, stop):
        return crossing(self.time, self.values[name], level, rising, start, stop)


def read_bits(waves, read, vddh):
    """dout levels just before the edge that ends the read: 1, 0, or None when undecided."""
    sample = read["edge"] + PERIOD - 1e-9
    bits = []
    for bit in range(16):
        level = waves.at(f"v(dout{bit})", sample)
        bits.append(1 if level > 0.8 * vddh else 0 if level < 0.2 * vddh else None)
    return bits


def bit_errors(waves, reads, vddh):
    errors = 0
    for read in reads:
        for bit, value in enumerate(read_bits(waves, read, vddh)):
            if value != (read["expect"] >> bit) & 1:
                errors += 1
    return errors


def strobe_timing(waves, reads, vdd):
    """Per read: strobe delay from the falling clock, its margin to the next rising edge, and
    the margin from each read-0 sense transition to the strobe."""
    timing = []
    for read in reads:
        fall = read["edge"] + PERIOD / 2
        window = (fall, read["edge"] + PERIOD + 10e-9)
        strobe = waves.crossing("v(xmacro.strobe)", vdd / 2, True, *window)
        rwl = waves.crossing(f"v(xmacro.rwl{read['address']})", vdd / 2, True, *window)
        entry = {"strobe": strobe, "rwl": rwl, "delay": None, "edge_margin": None,
                 "read0_margin": None, "read0_ratio": None}
        if strobe is not None and rwl is not None:
            entry["delay"] = strobe - rwl
            entry["edge_margin"] = read["edge"] + PERIOD - strobe
            for bit in range(16):
                if (read["expect"] >> bit) & 1:
                    continue
                sense = waves.crossing(f"v(xmacro.xsense{bit}.sense)", vdd / 2, True, *window)
                if sense is None:
                    entry["read0_margin"] = None
                    entry["read0_ratio"] = None
                    break
                margin = strobe - sense
                ratio = (strobe - rwl) / max(sense - rwl, 1e-15)
                if entry["read0_margin"] is None or margin < entry["read0_margin"]:
                    entry["read0_margin"] = margin
                if entry["read0_ratio"] is None or ratio < entry["read0_ratio"]:
                    entry["read0_ratio"] = ratio
        timing.append(entry)
    return timing


def worst(values, pick):
    """Smallest or largest of the values, None when any is missing."""
    if not values or any(value is None for value in values):
        return None
    return pick(values)


def show(name, value, scale=1.0, missing=FAILED):
    number = missing if value is None else value * scale
    print(f"{name} = {number:.6g}")


# benches

def checkerboard_word(address, inverse):
    value = 0x5555 if address % 2 == 0 else 0xAAAA
    return value ^ 0xFFFF if inverse else value


STANDBY_S = 1e-6


def checkerboard_schedule(vddh):
    """The checkerboard written, one read, then 1 us of standby with ibias stopped. Every word
    read after all 16 are written, the first of them right after the standby, then for each
    address a write of the inverse and a read back in the next cycle, which flips every cell."""
    schedule = Schedule(vddh)
    schedule.idle()
    for address in range(16):
        schedule.write(address, checkerboard_word(address, False))
    schedule.read(15, "before standby")
    schedule.idle()
    schedule.standby(STANDBY_S)
    for address in range(16):
        schedule.read(address, "first" if address == 0 else "pattern")
    for address in range(16):
        schedule.write(address, checkerboard_word(address, True))
        schedule.read(address, "after write")
    schedule.reads[-1]["label"] = "last"
    return schedule


def standby_dout_errors(waves, schedule, vddh):
    """Bits of dout that changed over the standby, from the word read before it."""
    before = next(read for read in schedule.reads if read["label"] == "before standby")
    first = next(read for read in schedule.reads if read["label"] == "first")
    late = first["edge"] - 1e-9
    errors = 0
    for bit in range(16):
        level = waves.at(f"v(dout{bit})", late)
        value = 1 if level > 0.8 * vddh else 0 if level < 0.2 * vddh else None
        if value != (before["expect"] >> bit) & 1:
            errors += 1
    return errors


# The fine setting resolves every read and strobe edge, so that it can judge the CI setting.
FINE = {"step": "1n", "spacing": 0.1e-9}


def checkerboard(env, folder, step="10n", spacing=FORCED_SPACING):
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    schedule = checkerboard_schedule(vddh)
    progress("checkerboard: trim step at 27 C and 0.8 V")
    code, fail, passed = trim(env, folder)
    progress(f"checkerboard: trim code {code}, fail {int(fail)}; macro run of {len(schedule.edges)} cycles")
    waves = run_macro(env, folder, schedule, code, "checkerboard", read_saves(), step=step, spacing=spacing)

    read_errors = bit_errors(waves, schedule.reads, vddh)
    dout_errors = standby_dout_errors(waves, schedule, vddh)
    timing = strobe_timing(waves, schedule.reads, vdd)
    labels = [read["label"] for read in schedule.reads]
    first = timing[labels.index("first")]["delay"]
    last = timing[labels.index("last")]["delay"]
    first_pct = None if first is None or last is None else 100 * abs(first - last) / last

    print(f"trim_code = {code}")
    print(f"trim_fail = {int(fail)}")
    print(f"trim_passed = {passed}")
    print(f"read_errors = {read_errors}")
    print(f"standby_dout_errors = {dout_errors}")
    print(f"errors = {read_errors + dout_errors if not fail else FAILED:.6g}")
    print(f"reads = {len(schedule.reads)}")
    show("read0_to_strobe_ns", worst([entry["read0_margin"] for entry in timing], min), 1e9, -FAILED)
    show("read0_ratio", worst([entry["read0_ratio"] for entry in timing], min), 1, -FAILED)
    show("strobe_to_edge_ns", worst([entry["edge_margin"] for entry in timing], min), 1e9, -FAILED)
    show("strobe_delay_ns", worst([entry["delay"] for entry in timing], max), 1e9)
    show("first_strobe_pct", first_pct)


def trimmed_run(env, folder, make_schedule, title):
    """Trim step, then the macro at the code it found, with the read nodes saved."""
    trimmed = trim(env, folder)
    schedule = make_schedule(float(env["SIGNOFF_VDDH"]))
    waves = run_macro(env, folder, schedule, trimmed[0], title, read_saves())
    return trimmed, schedule, waves


def run_macro(env, folder, schedule, code, title, saves, step="10n", options=SPEED_OPTIONS,
              spacing=FORCED_SPACING):
    """Runs the macro through the schedule and returns its waves."""
    run_spice(macro_deck(env, schedule, code, title, saves, step=step, options=options, spacing=spacing),
              folder, "macro")
    return Waves(os.path.join(folder, "macro.dat"), saves)


def read_saves():
    saves = ["v(clk)", "v(xmacro.strobe)"]
    saves += [f"v(xmacro.rwl{row})" for row in range(16)]
    saves += [f"v(xmacro.xsense{bit}.sense)" for bit in range(16)]
    saves += [f"v(xmacro.q{bit})" for bit in range(16)]
    saves += [f"v(dout{bit})" for bit in range(16)]
    return saves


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


def read_access(env, folder):
    (code, fail, _), schedule, waves = trimmed_run(env, folder, access_schedule, "read access")
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])

    errors = bit_errors(waves, schedule.reads, vddh)
    times = []
    for read in schedule.reads[1:]:
        times += access_times(waves, read, vdd)
    access = worst(times, max)

    print(f"trim_code = {code}")
    print(f"trim_fail = {int(fail)}")
    print(f"errors = {errors}")
    show("t_access_ns", None if fail or errors else access, 1e9)


def access_times(waves, read, vdd):
    """RWL crossing vdd/2 to each latch output crossing vdd/2 towards the word read, None where
    either is missing."""
    window = (read["edge"] + PERIOD / 2, read["edge"] + PERIOD + 10e-9)
    rwl = waves.crossing(f"v(xmacro.rwl{read['address']})", vdd / 2, True, *window)
    times = []
    for bit in range(16):
        rising = bool((read["expect"] >> bit) & 1)
        latched = waves.crossing(f"v(xmacro.q{bit})", vdd / 2, rising, *window)
        times.append(None if rwl is None or latched is None else latched - rwl)
    return times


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
    saves = ["i(vdd)", "i(vddh)", "i(vibias_supply)", *[f"v(dout{bit})" for bit in range(16)]]
    waves = run_macro(env, folder, schedule, code, "read energy", saves)
    errors = bit_errors(waves, schedule.reads, vddh)

    # whole read cycles after the first read, every one toggling all 16 outputs
    measured = schedule.reads[1:]
    start, stop = measured[0]["edge"], measured[-1]["edge"] + PERIOD
    energy = 0.0
    for name, volts in (("i(vdd)", vdd), ("i(vddh)", vddh), ("i(vibias_supply)", vddh)):
        energy += -volts * integrate(waves, name, start, stop)
    print(f"errors = {errors}")
    print(f"reads = {len(measured)}")
    show("e_access_pj", None if errors else energy / len(measured), 1e12)


def integrate(waves, name, start, stop):
    trace, times = waves.values[name], waves.time
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        total += 0.5 * (trace[index - 1] + trace[index]) * (right - left)
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"{name}: the run does not cover {start:.4g} to {stop:.4g} s")
    return total


# standby: 3 us to settle, then two windows of 0.5 us that must agree, ended before ibias returns
STANDBY = 4.5e-6
WINDOWS = ((3.0e-6, 3.5e-6), (3.5e-6, 4.0e-6))
AGREE = 0.05

# gmin and abstol far below the femtoamps that hold a cell, so that they do not set the figure
# Device bypass stays off here, so that no device's current is carried over from an earlier step.
LEAKAGE_OPTIONS = ".options klu method=gear gmin=1e-16 abstol=1e-16"
CELL_GMIN = (1e-18, 1e-19)
CELL_SETTLE_S = 2e-3
CELL_WINDOW_S = 0.2e-3


def leakage_schedule(vddh, bias_off=True):
    """All 0s entered after a read, then all 1s entered after a write that follows a read of 1s,
    so the latches hold each value too. Each standby begins with an idle edge."""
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
        marks.append(schedule.time - PERIOD / 2)
        schedule.standby(STANDBY, bias_off)
    return schedule, marks


def standby_windows(waves, mark, name="i(vdd)"):
    """Supply current per bit in nA over each window after standby began at mark."""
    windows = []
    for start, stop in WINDOWS:
        charge = -integrate(waves, name, mark + start, mark + stop)
        # adding 0.0 turns the -0.0 of a stopped source into 0.0
        windows.append(charge / (stop - start) / 256 * 1e9 + 0.0)
    return windows


def settled(windows, agree=AGREE):
    """The later window, or None when the two differ by more than the share agree of it."""
    first, second = windows
    if second <= 0 or abs(first - second) > agree * abs(second):
        return None
    return second


def hold_leakage(env, folder, bias_off=True, code=KEPT_CODE):
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    schedule, marks = leakage_schedule(vddh, bias_off)
    supplies = {"vdd": ("i(vdd)", vdd), "vddh": ("i(vddh)", vddh), "bias": ("i(vibias_supply)", vddh)}
    saves = [probe for probe, _ in supplies.values()] + [f"v(dout{bit})" for bit in range(16)]
    waves = run_macro(env, folder, schedule, code, "hold leakage", saves, options=LEAKAGE_OPTIONS)

    figures = {name: [] for name in supplies}
    powers = []
    for state, mark in zip(("zeros", "ones"), marks):
        power = 0.0
        for name, (probe, volts) in supplies.items():
            windows = standby_windows(waves, mark, probe)
            tag = "" if name == "vdd" else f"_{name}"
            print(f"i{tag}_bit_{state}_window1_na = {windows[0]:.6g}")
            print(f"i{tag}_bit_{state}_window2_na = {windows[1]:.6g}")
            # A stopped ibias reads zero in both windows and needs no agreement.
            value = windows[1] if name == "bias" and bias_off else settled(windows)
            figures[name].append(value)
            power = None if value is None or power is None else power + value * volts
        show(f"p_bit_{state}_nw", power)
        powers.append(power)
        kept = kept_word(waves, mark + WINDOWS[1][1], 0x0000 if state == "zeros" else 0xFFFF, vddh)
        print(f"dout_kept_{state} = {int(kept)}")
    show("i_bit_na", worst(figures["vdd"], max))
    show("i_vddh_bit_na", worst(figures["vddh"], max))
    show("i_bias_bit_na", worst(figures["bias"], max))
    show("p_bit_nw", worst(powers, max))
    if not bias_off or code != KEPT_CODE:
        return
    ratio = cell_leakage(env, folder)
    show("ratio_8t", ratio, missing=-FAILED)


def kept_word(waves, time, word, vddh):
    """dout still carries the word read before the standby."""
    for bit in range(16):
        level = waves.at(f"v(dout{bit})", time)
        if (level > 0.8 * vddh) != bool((word >> bit) & 1) or 0.2 * vddh <= level <= 0.8 * vddh:
            return False
    return True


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
                        totals[(gmin, cell)] = settled(windows)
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


BENCHES = {"checkerboard": checkerboard, "read_access": read_access,
           "read_energy": read_energy, "hold_leakage": hold_leakage}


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
