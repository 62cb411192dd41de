#!/usr/bin/env python3
"""Whole-macro benches of Kalvault: a trim step on the slice, then the macro on transistors."""

import argparse
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossing, read_wrdata, sample_at  # noqa: E402

ROOT = os.getcwd()
PERIOD = 100e-9
EDGE = 200e-12
SOURCE_OHMS = 500
IBIAS = "{ibias}"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = "build/kalvault_trim_cosim.vvp"
CONTROL = "build/kalvault_ctrl.spice"
TRIM_STOP = 15.2e-6
FAILED = 999.0

# strobe bias, and the strobe input load of the 15 latches the slice leaves out (6.1 fF each at tt)
PARAMETERS = {"ibias": "0.5u", "strobe_load": "92f", "power_up": "20n"}


class BenchError(Exception):
    pass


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


def kit_cells():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)


def parameter_lines(extra=None):
    values = dict(PARAMETERS)
    values.update(extra or {})
    return [f".param {name}={value}" for name, value in values.items()]


def run_spice(deck, folder, name):
    """Runs one ngspice deck and returns its log. Any error line voids the run."""
    path = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) or "Transient op finished" in line
              or "timestep too small" in line]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()} (see {log})")
    return text


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# trim step

def trim(env, folder):
    """Runs the trim search on the slice at the corner's process, 27 C and 0.8 V."""
    with open(os.path.join(ROOT, "benches", "trim_slice.spice")) as handle:
        slice_text = handle.read().replace("{cosim}", os.path.join(ROOT, COSIM))
    deck = [f"* trim step, process of corner {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}",
            ".temp 27",
            ".param vdd=0.8",
            *parameter_lines(),
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {os.path.join(ROOT, 'netlist', 'column.spice')}",
            slice_text,
            ".control",
            "save v(done) v(fail) v(dout)",
            f"tran 1n {TRIM_STOP:.4g}",
            "wrdata trim.dat v(done) v(fail)",
            "quit 0",
            ".endc",
            ".end"]
    code, fail, passed = parse_trim(run_spice(deck, folder, "trim"))
    scale, (done, failed) = read_wrdata(os.path.join(folder, "trim.dat"), 2)
    vddh = float(env["SIGNOFF_VDDH"])
    if done[-1] < 0.8 * vddh or (failed[-1] > 0.5 * vddh) != bool(fail):
        raise BenchError("trim: done and fail levels disagree with the search's report")
    return code, fail, passed


def parse_trim(log):
    """Code, fail flag and pass marks from the search's one report line."""
    found = re.findall(r"trim: code = (\d) fail = (\d) passed = ([01]{8})$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("trim: the search did not report exactly once")
    code, fail, passed = int(found[0][0]), int(found[0][1]), found[0][2]
    return code, bool(fail), passed


# stimulus

class Schedule:
    """Clock edges and input levels of a sequence of macro cycles."""

    def __init__(self, vddh):
        self.vddh = vddh
        self.time = PERIOD
        self.edges = []
        self.inputs = {name: [] for name in ["we", "re", *address_pins(), *data_pins()]}
        self.memory = {}
        self.reads = []

    def _cycle(self, we, re_, address, word):
        set_at = self.time - PERIOD / 2
        levels = {"we": we, "re": re_}
        for bit in range(4):
            levels[f"addr{bit}"] = (address >> bit) & 1
        for bit in range(16):
            levels[f"din{bit}"] = (word >> bit) & 1
        for name, level in levels.items():
            self.inputs[name].append((set_at, level))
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
                           "label": label})

    def idle(self):
        self._cycle(0, 0, 0, 0)

    def standby(self, seconds):
        """Clock held low after the last cycle, every input low."""
        self.time += seconds

    def clock_pwl(self):
        points = [(0.0, 0.0)]
        for edge in self.edges:
            points += [(edge, 0.0), (edge + EDGE, self.vddh),
                       (edge + PERIOD / 2, self.vddh), (edge + PERIOD / 2 + EDGE, 0.0)]
        return pwl(points)

    def input_pwl(self, name):
        points, level = [(0.0, 0.0)], 0
        for time, new in self.inputs[name]:
            if new != level:
                points += [(time, level * self.vddh), (time + EDGE, new * self.vddh)]
                level = new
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


def macro_deck(env, schedule, code, title, saves, extra=None, step="1n", data="macro"):
    vddh = float(env["SIGNOFF_VDDH"])
    pins = ["clk", "we", "re", *address_pins(), *data_pins(), "trim0", "trim1", "trim2", "ibias",
            *[f"dout{bit}" for bit in range(16)], "vdd", "vddh", "0"]
    deck = [f"* {title}, corner {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}",
            *parameter_lines(extra),
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {kit_cells()}",
            f".include {os.path.join(ROOT, CONTROL)}",
            f".include {os.path.join(ROOT, 'netlist', 'kalvault.spice')}",
            "",
            "vdd vdd 0 pwl(0 0 {power_up} {vdd})",
            "vddh vddh 0 pwl(0 0 {power_up} {vddh})",
            "vibias_supply ibias_supply 0 pwl(0 0 {power_up} {vddh})",
            f"iibias ibias_supply ibias {IBIAS}",
            f"vclk clk_source 0 {schedule.clock_pwl()}",
            f"rclk clk_source clk {SOURCE_OHMS}"]
    for name in schedule.inputs:
        deck += [f"v{name} {name}_source 0 {schedule.input_pwl(name)}",
                 f"r{name} {name}_source {name} {SOURCE_OHMS}"]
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


def checkerboard_pass(schedule, inverse):
    """Each word written and read back in the next cycle, then all 16 read again."""
    for address in range(16):
        schedule.write(address, checkerboard_word(address, inverse))
        schedule.read(address, "after write")
    for address in range(16):
        schedule.read(address, "again")


def checkerboard_schedules(vddh):
    """Two runs that share nothing but the trim code: the first read after 1 us of standby and
    the checkerboard, then the checkerboard written again and its inverse. Each run keeps its
    waveforms short and its parse cheaper than one long run would."""
    first = Schedule(vddh)
    first.idle()
    first.write(0, checkerboard_word(0, False))
    first.idle()
    first.standby(1e-6)
    first.read(0, "first")
    checkerboard_pass(first, False)

    second = Schedule(vddh)
    second.idle()
    for address in range(16):
        second.write(address, checkerboard_word(address, False))
    checkerboard_pass(second, True)
    second.reads[-1]["label"] = "last"
    return first, second


def checkerboard(env, folder):
    code, fail, passed = trim(env, folder)
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    schedules = checkerboard_schedules(vddh)
    saves = read_saves()
    names = ["macro_first", "macro_second"]
    # One after the other: a macro run holds about 3 GB, and the sign-off runs several benches at once.
    for schedule, name in zip(schedules, names):
        run_spice(macro_deck(env, schedule, code, "checkerboard", saves, step="5n", data=name), folder, name)

    errors, timing = 0, []
    for schedule, name in zip(schedules, names):
        waves = Waves(os.path.join(folder, name + ".dat"), saves)
        errors += bit_errors(waves, schedule.reads, vddh)
        timing += strobe_timing(waves, schedule.reads, vdd)
    first = timing[0]["delay"]
    last = timing[-1]["delay"]
    first_pct = None if first is None or last is None else 100 * abs(first - last) / last

    print(f"trim_code = {code}")
    print(f"trim_fail = {int(fail)}")
    print(f"trim_passed = {passed}")
    print(f"errors = {errors if not fail else FAILED:.6g}")
    print(f"reads = {sum(len(schedule.reads) for schedule in schedules)}")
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


def run_macro(env, folder, schedule, code, title, saves, step="1n"):
    """Runs the macro through the schedule and returns its waves."""
    run_spice(macro_deck(env, schedule, code, title, saves, step=step), folder, "macro")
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
        window = (read["edge"] + PERIOD / 2, read["edge"] + PERIOD + 10e-9)
        rwl = waves.crossing(f"v(xmacro.rwl{read['address']})", vdd / 2, True, *window)
        for bit in range(16):
            rising = bool((read["expect"] >> bit) & 1)
            latched = waves.crossing(f"v(xmacro.q{bit})", vdd / 2, rising, *window)
            times.append(None if rwl is None or latched is None else latched - rwl)
    access = worst(times, max)

    print(f"trim_code = {code}")
    print(f"trim_fail = {int(fail)}")
    print(f"errors = {errors}")
    show("t_access_ns", None if fail or errors else access, 1e9)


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


def read_energy(env, folder):
    vddh = float(env["SIGNOFF_VDDH"])
    vdd = float(env["SIGNOFF_VDD"])
    schedule = energy_schedule(vddh)
    saves = ["i(vdd)", "i(vddh)", "i(vibias_supply)", *[f"v(dout{bit})" for bit in range(16)]]
    waves = run_macro(env, folder, schedule, 3, "read energy", saves)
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


# standby windows: 3 us to settle, then two windows of 0.5 us that must agree
STANDBY = 4e-6
WINDOWS = ((3.0e-6, 3.5e-6), (3.5e-6, 4.0e-6))
AGREE_NA = 0.05


def leakage_schedule(vddh):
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
        schedule.standby(STANDBY)
    return schedule, marks


def standby_windows(waves, mark):
    """vdd current per bit in nA over each window after standby began at mark."""
    windows = []
    for start, stop in WINDOWS:
        charge = -integrate(waves, "i(vdd)", mark + start, mark + stop)
        windows.append(charge / (stop - start) / 256 * 1e9)
    return windows


def settled(windows):
    """The later window, or None when the two disagree by more than AGREE_NA."""
    return windows[1] if abs(windows[0] - windows[1]) <= AGREE_NA else None


def hold_leakage(env, folder):
    vddh = float(env["SIGNOFF_VDDH"])
    schedule, marks = leakage_schedule(vddh)
    saves = ["i(vdd)", "i(vibias_supply)"]
    # Long standby spans, so a coarser largest step. Edges still land on the sources' breakpoints.
    waves = run_macro(env, folder, schedule, 3, "hold leakage", saves, step="5n")

    states = []
    for state, mark in zip(("zeros", "ones"), marks):
        windows = standby_windows(waves, mark)
        print(f"i_bit_{state}_window1_na = {windows[0]:.6g}")
        print(f"i_bit_{state}_window2_na = {windows[1]:.6g}")
        states.append(settled(windows))
    bias = -integrate(waves, "i(vibias_supply)", marks[1] + WINDOWS[1][0], marks[1] + WINDOWS[1][1])
    print(f"i_bias_ua = {bias / (WINDOWS[1][1] - WINDOWS[1][0]) * 1e6:.6g}")
    show("i_bit_na", worst(states, max))
    print(f"ratio_8t = {cell_ratio_8t(env, folder):.6g}")


def cell_ratio_8t(env, folder):
    """Leakage of a same-sized 8T cell over the QSRAM cell's, the worse of the two states."""
    vdd = float(env["SIGNOFF_VDD"])
    deck = ["* QSRAM cell against a same-sized 8T cell, standby bias",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {os.path.join(ROOT, 'benches', 'reference_8t.spice')}",
            "vbl bl 0 {vdd}"]
    currents, starts = [], []
    for state in (0, 1):
        q, qb = (vdd, 0) if state == 0 else (0, vdd)
        for kind, cell in (("qsram", "qsram_cell"), ("reference", "reference_8t")):
            name = f"{kind}{state}"
            deck += [f"v{name} vdd_{name} 0 {{vdd}}",
                     f"x{name} 0 0 bl bl 0 vdd_{name} 0 {cell}"]
            starts.append(f"v(x{name}.q)={q} v(x{name}.qb)={qb}")
            currents.append(f"i(v{name})")
    deck += [".ic " + " ".join(starts),
             ".control",
             "save " + " ".join(currents),
             "tran 10n 5u",
             "wrdata cells.dat " + " ".join(currents),
             "quit 0",
             ".endc",
             ".end"]
    run_spice(deck, folder, "cells")
    waves = Waves(os.path.join(folder, "cells.dat"), currents)
    end = waves.time[-1]
    ratios = []
    for state in (0, 1):
        leak = {}
        for kind in ("qsram", "reference"):
            charge = -integrate(waves, f"i(v{kind}{state})", end - 1e-6, end)
            leak[kind] = charge / 1e-6
            print(f"i_cell{state}_{kind}_na = {leak[kind] * 1e9:.6g}")
        ratios.append(leak["reference"] / leak["qsram"] if leak["qsram"] > 0 else None)
    ratio = worst(ratios, min)
    return -FAILED if ratio is None else ratio


BENCHES = {"checkerboard": checkerboard, "read_access": read_access,
           "read_energy": read_energy, "hold_leakage": hold_leakage}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    try:
        env = environment()
        BENCHES[args.bench](env, env["SIGNOFF_DIR"])
    except (BenchError, MeasureError) as problem:
        print(f"{args.bench}: {problem}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
