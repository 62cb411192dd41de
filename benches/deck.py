#!/usr/bin/env python3
"""Runs a plain bench deck with the loads of the blocks it leaves out, from benches/loads.py."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loads  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from schedule import CONTROL, ROOT  # noqa: E402
from simulate import BenchError, kit_cells, report_usage, run_spice  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDH"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def deck_body(path):
    """The deck after its title line, without the includes of our own netlists, which the
    sign-off netlist replaces."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{path}: no title line")
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.include\s+\S*netlist/\S+\.spice\s*$", line, re.IGNORECASE):
            continue
        # other includes are taken from where the deck lies, not from the run's folder
        match = re.match(r"(\s*\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(path)), match.group(2)))
        body.append(line)
    return lines[0], body


def extracted_names(body, netlist_text):
    """Probes into a cell of the column, such as v(xcol.xcell0.q), renamed to the flat nets of
    the column's extraction (v(xcol.xcell0_q)) when the netlist holds the extracted column."""
    try:
        column = loads.subcircuit(netlist_text, "column")
    except MeasureError:
        return body
    if not any(re.search(r"\bxcell0_q\b", line) for line in column):
        return body
    return [re.sub(r"(\.xcell\d+)\.([\w.]+)", lambda m: m.group(1) + "_" + m.group(2).replace(".", "_"), line)
            for line in body]


def measure_names(body):
    names = []
    for line in body:
        match = re.match(r"\s*\.meas(?:ure)?\s+tran\s+(\w+)", line, re.IGNORECASE)
        if match:
            names.append(match.group(1))
    return names


def measured(log, names, may_fail=()):
    """Each measure's value from ngspice's report, in the deck's order. A measure that did not
    report fails the run, unless it is one that may fail."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})", log, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            if name in may_fail:
                continue
            raise MeasureError(f"measure {name} did not report once")
        values[name] = float(found[0])
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--measure", choices=sorted(measure.BENCHES),
                        help="figures from the deck's data by benches/measure.py")
    parser.add_argument("--may-fail", default="", help="measures, comma-separated, that may find nothing")
    parser.add_argument("--cell-loads", action="store_true",
                        help="only the write word line and bitline loads, for benches of the cell")
    parser.add_argument("--sense-input", action="store_true",
                        help="for the drawn column alone: one sense latch's input load, from its schematic")
    parser.add_argument("--kit-cells", action="store_true",
                        help="include the kit's standard cells, for decks that place the control's gates")
    parser.add_argument("--clock-loads", action="store_true",
                        help="add the clock pin's and the write clock's loads, for decks that place some of the control's gates")
    parser.add_argument("--no-loads", action="store_true",
                        help="for decks that hold every block they drive: no loads of left-out blocks")
    args = parser.parse_args()
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        title, body = deck_body(args.deck)
        with open(env["SIGNOFF_NETLIST"]) as handle:
            body = extracted_names(body, handle.read())
        if args.no_loads:
            values, width = {}, None
        elif args.sense_input:
            values, width = {"sense_input": loads.sense_input_load(env, folder)}, loads.column_width_um()
        else:
            values, width = loads.column_loads(env, folder, cell_only=args.cell_loads)
        if args.clock_loads:
            if args.no_loads:
                raise BenchError("--clock-loads and --no-loads exclude each other")
            control = os.path.join(ROOT, CONTROL)
            if not os.path.isfile(control):
                raise BenchError(f"{control}: missing (run make first)")
            values.update(loads.clock_loads(env, folder, control))
            with open(control) as handle:
                values["write_clock"] = loads.write_clock_load(handle.read(), values["nor2_clock"])
        deck = [title,
                f".include {env['SIGNOFF_HEADER']}",
                f".include {env['SIGNOFF_NETLIST']}"]
        if args.kit_cells:
            if not os.path.isfile(kit_cells()):
                raise BenchError(f"{kit_cells()}: missing")
            deck.append(f".include {kit_cells()}")
        if not args.no_loads:
            deck += loads.parameter_lines(values, width)
        deck += body
        may_fail = [name for name in args.may_fail.split(",") if name]
        log = run_spice(deck, folder, "run", may_fail)
        loads.report(values)

        # each measure to the digits that ngspice printed
        for name, value in measured(log, measure_names(body), may_fail).items():
            print(f"{name} = {value!r}")
        if args.measure:
            for name, value in measure.BENCHES[args.measure](folder).items():
                print(f"{name} = {value}")
    except (BenchError, MeasureError) as problem:
        print(f"{args.deck}: {problem}", file=sys.stderr)
        return 1
    finally:
        report_usage()
    return 0


if __name__ == "__main__":
    sys.exit(main())
