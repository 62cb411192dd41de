"""Bench loads from the extracted column and the drawn sizes.

A bench that leaves columns or latches out hangs their load on the lines it keeps. The load of one
column on each line, and of one sense latch on the strobe, is found here by charge over swing on
the netlist under simulation (the extracted column where it is drawn), and the wire of a line that
runs the array's width from the word-line wire that the extraction gives for one column.
"""

import os
import re

from measure import MeasureError, read_wrdata, sample_at
from simulate import BenchError, run_spice

ROOT = os.getcwd()
COLUMN_GDS = os.path.join("build", "layout", "column.gds")
COLUMNS = 16
ROWS = 16

# probe schedule, each line ramped over RAMP_S and its charge taken over the window after it,
# which ends before anything else moves. The write lines come first, so that a bench of the cell
# alone can stop the probe at CELL_STOP_S.
RAMP_S = 1e-9
WINDOW_S = 4e-9
STOP_S = 80e-9
CELL_STOP_S = 33e-9
WRITES = ((2e-9, 6e-9), (7e-9, 11e-9))
MEASURED = {
    # name: (source, ramp start, swing)
    "wwl": ("vwwl0", 13e-9, "vddh"),
    "wwl_one": ("vwwl1", 20e-9, "vddh"),
    "bl": ("vbl", 27e-9, "vdd"),
    "rbl": ("vrbl", 34e-9, "vdd"),
    "rwl": ("vrwl0", 41e-9, "vddh"),
    "rwl_one": ("vrwl1", 48e-9, "vddh"),
    "strobe": ("vstrobe_low", 41e-9, "vdd"),
    "strobe_high": ("vstrobe_high", 48e-9, "vdd"),
    "pre": ("vpre", 60e-9, "vddh"),
    "park": ("vpark", 70e-9, "vddh"),
}
CELL_LINES = ("wwl", "wwl_one", "bl")


def column_width_um(path=None):
    """Width of the drawn column, from its GDS."""
    import klayout.db as db

    path = path or os.path.join(ROOT, COLUMN_GDS)
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing (run make first)")
    layout = db.Layout()
    layout.read(path)
    cells = [cell for cell in layout.top_cells() if cell.name == "column"]
    if len(cells) != 1:
        raise BenchError(f"{path}: no single top cell named column")
    return cells[0].dbbox().width()


def subcircuit(netlist_text, name):
    """Body lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if words[0] == "+" or raw.startswith("+"):
                lines[-1] += " " + raw.lstrip("+ ")
            else:
                lines.append(raw)
    raise MeasureError(f"no subcircuit {name} in the netlist")


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def wire_capacitance(netlist_text, net, cell="column"):
    """Capacitance of the extracted wire of one net of a cell, in F, every capacitor on it."""
    total, found = 0.0, 0
    for line in subcircuit(netlist_text, cell):
        words = line.split()
        if words[0][0] not in "Cc" or len(words) < 4:
            continue
        if net in words[1:3]:
            total += spice_number(words[3])
            found += 1
    if not found:
        raise MeasureError(f"{cell}: no extracted capacitor on {net}; is the column extracted?")
    return total


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def pulse(start, stop, low, high):
    return [(start, low), (start + RAMP_S, high), (stop, high), (stop + RAMP_S, low)]


def probe_deck(env, cell_only=False):
    vdd, vddh = "{vdd}", "{vddh}"
    (write0, end0), (write1, end1) = WRITES
    measured = {name: start for name, (_, start, _) in MEASURED.items()}
    rest = " ".join(["0"] * (ROWS - 2))
    deck = ["* bench loads: charge over swing of one column's lines and one latch's strobe",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            ".options klu method=gear",
            f"vdd vdd 0 {vdd}",
            f"vddh vddh 0 {vddh}",
            "",
            "* row 0 written 0 (blb low), row 1 written 1 (bl low), then each line moved alone",
            f"vwwl0 wwl0 0 {pwl([(0, 0), *pulse(write0, end0, 0, vddh), *pulse(measured['wwl'], measured['wwl'] + 5e-9, 0, vddh)])}",
            f"vwwl1 wwl1 0 {pwl([(0, 0), *pulse(write1, end1, 0, vddh), *pulse(measured['wwl_one'], measured['wwl_one'] + 5e-9, 0, vddh)])}",
            f"vblb blb 0 {pwl([(0, vdd), *pulse(write0 - 0.5e-9, end0 + 0.5e-9, vdd, 0)])}",
            f"vbl bl 0 {pwl([(0, vdd), *pulse(write1 - 0.5e-9, end1 + 0.5e-9, vdd, 0), *pulse(measured['bl'], measured['bl'] + 5e-9, vdd, 0)])}",
            f"vrwl0 rwl0 0 {pwl([(0, 0), *pulse(measured['rwl'], measured['rwl'] + 5e-9, 0, vddh)])}",
            f"vrwl1 rwl1 0 {pwl([(0, 0), *pulse(measured['rwl_one'], measured['rwl_one'] + 5e-9, 0, vddh)])}",
            "* The read bitline is parked at 0, then held at vdd as when precharged, so that the read",
            "* word lines meet the read stacks as in a read.",
            f"vrbl rbl 0 {pwl([(0, 0), *pulse(measured['rbl'], 55e-9, 0, vdd)])}",
            f"vpre pre 0 {pwl([(0, 0), *pulse(measured['pre'], measured['pre'] + 5e-9, 0, vddh)])}",
            f"vpark park 0 {pwl([(0, 0), *pulse(measured['park'], measured['park'] + 5e-9, 0, vddh)])}",
            f"xcolumn wwl0 wwl1 {rest} rwl0 rwl1 {rest} bl blb rbl pre park vdd vdd 0 column"]
    names = CELL_LINES if cell_only else tuple(MEASURED)
    if not cell_only:
        deck += ["",
                 "* one sense latch with its read bitline parked, one with it at vdd",
                 f"vstrobe_low strobe_low 0 {pwl([(0, 0), *pulse(measured['strobe'], measured['strobe'] + 5e-9, 0, vdd)])}",
                 f"vstrobe_high strobe_high 0 {pwl([(0, 0), *pulse(measured['strobe_high'], measured['strobe_high'] + 5e-9, 0, vdd)])}",
                 "xlatch_low 0 strobe_low q_low vdd 0 sense_latch",
                 "xlatch_high vdd strobe_high q_high vdd 0 sense_latch"]
    sources = sorted({MEASURED[name][0] for name in names})
    deck += [".control",
             "save " + " ".join(f"i({source})" for source in sources),
             f"tran 20p {CELL_STOP_S if cell_only else STOP_S:.4g} 0 0.2n",
             "wrdata loads.dat " + " ".join(f"i({source})" for source in sources),
             "quit 0",
             ".endc",
             ".end"]
    return deck, names, sources


def charge(time, current, start, stop):
    """Integral of the current from start to stop, linear between points."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run does not cover {start:.4g} to {stop:.4g} s")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            a, b = sample_at(time, current, [left, right])
            total += 0.5 * (a + b) * (right - left)
    return total


def column_loads(env, folder, cell_only=False):
    """Loads in F: one column on each of its lines (the larger state where the cell's state
    matters), one sense latch on the strobe, and the wire of a line across the array. With
    cell_only, the write word line and bitline alone, for benches of the cell."""
    vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    deck, names, sources = probe_deck(env, cell_only)
    run_spice(deck, folder, "loads")
    time, columns = read_wrdata(os.path.join(folder, "loads.dat"), len(sources))
    currents = dict(zip(sources, columns))
    measured = {}
    for name in names:
        source, start, swing = MEASURED[name]
        volts = vdd if swing == "vdd" else vddh
        value = abs(charge(time, currents[source], start - 0.2e-9, start + WINDOW_S)) / volts
        if not value > 0:
            raise MeasureError(f"loads: no charge on {name}")
        measured[name] = value

    with open(env["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    width = column_width_um()
    wire_per_um = wire_capacitance(netlist, "wwl0") / width
    loads = {"wwl": max(measured["wwl"], measured["wwl_one"]), "bl": measured["bl"]}
    if not cell_only:
        loads.update({"rwl": max(measured["rwl"], measured["rwl_one"]),
                      "pre": measured["pre"], "park": measured["park"], "rbl": measured["rbl"],
                      "strobe_latch": max(measured["strobe"], measured["strobe_high"])})
    loads["array_wire"] = wire_per_um * width * COLUMNS
    return loads, width


SENSE_LATCH = os.path.join(ROOT, "netlist", "sense_latch.spice")
SENSE_START_S = 2e-9


def sense_input_load(env, folder):
    """One sense latch's load on the read bitline, its strobe low, in F: charge over swing of a
    step on its input. The latch is not drawn, so this comes from its schematic, for the bench of
    the drawn column, which holds no latch."""
    if not os.path.isfile(SENSE_LATCH):
        raise BenchError(f"{SENSE_LATCH}: missing")
    deck = ["* bench loads: charge over swing of a sense latch's read-bitline input",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {SENSE_LATCH}",
            ".options klu method=gear",
            "vdd vdd 0 {vdd}",
            f"vrbl rbl 0 {pwl([(0, 0), (SENSE_START_S, 0), (SENSE_START_S + RAMP_S, '{vdd}')])}",
            "xlatch rbl 0 q vdd 0 sense_latch",
            ".control",
            "save i(vrbl)",
            f"tran 20p {SENSE_START_S + WINDOW_S + RAMP_S:.4g} 0 0.1n",
            "wrdata sense_input.dat i(vrbl)",
            "quit 0",
            ".endc",
            ".end"]
    run_spice(deck, folder, "sense_input")
    time, (current,) = read_wrdata(os.path.join(folder, "sense_input.dat"), 1)
    step = charge(time, current, SENSE_START_S - 0.2e-9, SENSE_START_S + WINDOW_S)
    value = abs(step) / float(env["SIGNOFF_VDD"])
    if not value > 0:
        raise MeasureError("loads: no charge on the sense latch's input")
    return value


def parameter_lines(loads, width):
    """The loads as deck parameters, in F, and the drawn sizes in um."""
    lines = [f".param load_{name}={value:.4e}" for name, value in loads.items()]
    lines += [f".param column_width_um={width:.4g}", f".param array_width_um={width * COLUMNS:.4g}"]
    return lines


def report(loads):
    for name, value in loads.items():
        print(f"load_{name}_ff = {value * 1e15:.4g}")


def clock_loads(env, folder, control):
    """The clock pin's load in the macro (the control and sleep_control), and the clock inputs of
    one nor2_1 and of the write clock's or2b_4, in F, for a bench that places some of the
    control's gates itself."""
    from simulate import kit_cells

    outputs = " ".join(f"out{index}" for index in range(67))
    inputs = " ".join(["0"] * 22)
    start = 2e-9
    deck = ["* bench loads: charge over swing of the clock pin",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {kit_cells()}",
            f".include {control}",
            ".options klu method=gear",
            "vddh vddh 0 {vddh}",
            f"vclk clk 0 {pwl([(0, 0), (start, 0), (start + RAMP_S, '{vddh}')])}",
            f"vclk_gate clk_gate 0 {pwl([(0, 0), (start, 0), (start + RAMP_S, '{vddh}')])}",
            f"vclk_or clk_or 0 {pwl([(0, 0), (start, 0), (start + RAMP_S, '{vddh}')])}",
            f"xcontrol clk {inputs} {outputs} vddh 0 kalvault_ctrl",
            "xsleep 0 clk 0 0 power_on power_off isolate_b pre park vddh 0 sleep_control",
            "xgate clk_gate vddh 0 0 vddh vddh gate_out sky130_fd_sc_hd__nor2_1",
            "xor clk_or vddh 0 0 vddh vddh or_out sky130_fd_sc_hd__or2b_4",
            ".control",
            "save i(vclk) i(vclk_gate) i(vclk_or)",
            f"tran 20p {start + WINDOW_S + RAMP_S:.4g} 0 0.1n",
            "wrdata clock.dat i(vclk) i(vclk_gate) i(vclk_or)",
            "quit 0",
            ".endc",
            ".end"]
    run_spice(deck, folder, "clock_load")
    time, (pin, gate, gate_or) = read_wrdata(os.path.join(folder, "clock.dat"), 3)
    vddh = float(env["SIGNOFF_VDDH"])
    found = {"clock": abs(charge(time, pin, start - 0.2e-9, start + WINDOW_S)) / vddh,
             "nor2_clock": abs(charge(time, gate, start - 0.2e-9, start + WINDOW_S)) / vddh,
             "or2b_clock": abs(charge(time, gate_or, start - 0.2e-9, start + WINDOW_S)) / vddh}
    for name, value in found.items():
        if not value > 0:
            raise MeasureError(f"loads: no charge on the {name} pin")
    return found


def write_clock_load(control_text, nor2_clock):
    """The write clock's load inside the control, in F: its phase gates' clock inputs, each a
    nor2_1's as measured by clock_loads, and the net's estimated wire from the control's netlist."""
    gates, wire = 0, None
    for line in subcircuit(control_text, "kalvault_ctrl"):
        words = line.split()
        if words[0][0] in "Xx" and words[-1] == "sky130_fd_sc_hd__nor2_1" and "write_clk" in words[1:-1]:
            gates += 1
        elif words[0][0] in "Cc" and len(words) >= 4 and "write_clk" in words[1:3]:
            if wire is not None:
                raise MeasureError("the control's write clock has two wire estimates")
            wire = spice_number(words[3])
    if not gates or wire is None:
        raise MeasureError("no write clock with its phase gates and wire in the control")
    return gates * nor2_clock + wire
