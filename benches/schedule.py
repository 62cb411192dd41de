"""Stimulus of the whole-macro benches: the cycles, standby and deep-sleep periods of a run, and
the deck that applies them to the macro."""

import os

import loads
from simulate import BenchError, kit_cells

ROOT = os.getcwd()
PERIOD = 100e-9
EDGE = 200e-12
SOURCE_OHMS = 500
CONTROL = "build/kalvault_ctrl.spice"

# ibias stops with the clock in standby and must be back this long before the first access
WAKE_S = 400e-9
BIAS_EDGE = 10e-9
LINE_CAP = "200f"

# Deep sleep is entered this long after the clock stops, and sleep falls this long before the
# first rising edge after it.
SLEEP_ENTRY_S = 100e-9
SLEEP_WAKE_S = 400e-9

# a schedule's trim code moves this long after a rising edge
TRIM_SET_S = 5e-9

# start of a read's low phase that holds the word line, read-0, strobe and latch edges: they end
# by about 13 ns at 0.72 V and 0 C, and by 5 ns from 0.8 V up
READ_WINDOW = 15e-9
FAST_READ_WINDOW = 8e-9
FAST_SUPPLY = 0.8


def read_window(vdd):
    return FAST_READ_WINDOW if vdd >= FAST_SUPPLY - 1e-9 else READ_WINDOW

# KLU and device bypass for speed, gear because trapezoidal integration rings on the latch nodes.
# Time points are forced every 2 ns through each read and left free elsewhere, which the fine
# checkerboard (every 0.1 ns) judges at ss and ff.
SPEED_OPTIONS = ".options klu method=gear bypass=1"
FORCED_SPACING = 2e-9

IBIAS_A = 0.5e-6
PARAMETERS = {"ibias": f"{IBIAS_A:g}", "power_up": "20n"}

PIN_INPUTS = ["clk", "we", "re", "addr0", "addr1", "addr2", "addr3",
              *[f"din{bit}" for bit in range(16)], "trim0", "trim1", "trim2", "sleep"]


def address_pins():
    return [f"addr{bit}" for bit in range(4)]


def data_pins():
    return [f"din{bit}" for bit in range(16)]


def pwl(points):
    # Ten digits, so that a 0.2 ns edge milliseconds into a run keeps its width.
    body = " ".join(f"{time:.10g} {value:.4g}" for time, value in points)
    return f"pwl({body})"


def parameter_lines(extra=None):
    values = dict(PARAMETERS)
    values.update(extra or {})
    return [f".param {name}={value}" for name, value in values.items()]


class Schedule:
    """Clock edges, input levels, the bias current and the sleep pin of a sequence of macro
    cycles."""

    def __init__(self, vddh, trimmed=False):
        self.vddh = vddh
        self.time = PERIOD
        self.edges = []
        self.inputs = {name: [] for name in ["we", "re", *address_pins(), *data_pins()]}
        self.memory = {}
        self.reads = []
        self.bias_off = []
        self.sleeps = []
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

    def standby(self, seconds, bias_off=True, sleep_s=0.0):
        """Clock held low after the last cycle, every input low. ibias stops with the clock and
        returns WAKE_S before the next edge. With sleep_s, deep sleep is entered SLEEP_ENTRY_S
        into the standby and held for sleep_s, and sleep falls SLEEP_WAKE_S before the next edge.
        Returns the times at which the standby and the deep sleep began."""
        start = self.time - PERIOD / 2
        if bias_off:
            if seconds < WAKE_S + PERIOD:
                raise BenchError("standby too short for ibias to stop and return")
            self.bias_off.append((start + BIAS_EDGE, self.time + seconds - WAKE_S))
        sleep_start = None
        if sleep_s:
            sleep_start = self.time + seconds - SLEEP_WAKE_S - sleep_s
            if sleep_start < self.time + SLEEP_ENTRY_S - 1e-12:
                raise BenchError("standby too short for its deep sleep")
            self.sleeps.append((sleep_start, sleep_start + sleep_s))
        self.time += seconds
        return start, sleep_start

    def clock_pwl(self, spacing=None, window=READ_WINDOW):
        """Clock edges. With spacing, extra corners at that spacing over the first window of the
        low phase of every read force the simulator's time points through the read and strobe."""
        reads = {read["edge"] for read in self.reads}
        points = [(0.0, 0.0)]
        for edge in self.edges:
            points += [(edge, 0.0), (edge + EDGE, self.vddh),
                       (edge + PERIOD / 2, self.vddh), (edge + PERIOD / 2 + EDGE, 0.0)]
            if spacing and edge in reads:
                count = int(round(window / spacing))
                points += [(edge + PERIOD / 2 + EDGE + k * spacing, 0.0) for k in range(1, count + 1)]
        return pwl(points)

    def input_pwl(self, name):
        points, level = [(0.0, 0.0)], 0
        for time, new in sorted(self.inputs[name]):
            if new != level:
                points += [(time, level * self.vddh), (time + EDGE, new * self.vddh)]
                level = new
        return pwl(points)

    def sleep_pwl(self):
        points = [(0.0, 0.0)]
        for rise, fall in self.sleeps:
            points += [(rise, 0.0), (rise + EDGE, self.vddh), (fall, self.vddh), (fall + EDGE, 0.0)]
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


def macro_deck(env, schedule, code, title, saves, bench_loads, step="1n", data="macro",
               options=SPEED_OPTIONS, spacing=None, netlist=None, max_step=None, stop=None,
               initial=None, finish=(), cells=None):
    """The whole macro through the schedule. bench_loads are benches/loads.py's loads and the
    column width, for the wires that cross the array. The largest time step is step unless
    max_step is given, and the run ends at the schedule's end unless stop is given. With initial,
    a file of .ic lines, the supplies are on from the start and the run starts from an operating
    point with those nodes held, so that the devices' own inner nodes start where they belong.
    finish holds control lines run after the analysis, and cells replaces the kit's standard
    cells."""
    vddh = float(env["SIGNOFF_VDDH"])
    pins = ["clk", "we", "re", *address_pins(), *data_pins(), "trim0", "trim1", "trim2", "ibias",
            "sleep", *[f"dout{bit}" for bit in range(16)], "vdd", "vddh", "0"]
    netlist = netlist or os.path.join(ROOT, "netlist", "kalvault.spice")
    deck = [f"* {title}, corner {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}",
            *parameter_lines(),
            *loads.parameter_lines(*bench_loads),
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {cells or kit_cells()}",
            f".include {os.path.join(ROOT, CONTROL)}",
            f".include {netlist}",
            options,
            ""]
    if initial:
        deck += [f".include {initial}",
                 "vdd vdd 0 {vdd}",
                 "vddh vddh 0 {vddh}",
                 "vibias_supply ibias_supply 0 {vddh}"]
    else:
        deck += ["vdd vdd 0 pwl(0 0 {power_up} {vdd})",
                 "vddh vddh 0 pwl(0 0 {power_up} {vddh})",
                 "vibias_supply ibias_supply 0 pwl(0 0 {power_up} {vddh})"]
    deck += [f"iibias ibias_supply ibias {schedule.bias_pwl(IBIAS_A)}",
             f"cbias_line ibias 0 {LINE_CAP}",
             f"vclk clk_source 0 {schedule.clock_pwl(spacing, read_window(float(env['SIGNOFF_VDD'])))}",
             f"rclk clk_source clk {SOURCE_OHMS}",
             f"vsleep sleep_source 0 {schedule.sleep_pwl()}",
             f"rsleep sleep_source sleep {SOURCE_OHMS}"]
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
             f"tran {step} {stop or schedule.stop():.10g} 0 {max_step or step}{'' if initial else ' uic'}",
             f"wrdata {data}.dat " + " ".join(saves),
             *finish,
             "quit 0",
             ".endc",
             ".end"]
    return deck
