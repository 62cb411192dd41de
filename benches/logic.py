#!/usr/bin/env python3
"""Trim search and reset test of the macro's logic in Icarus, around the read-path model."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib

DATA = os.path.join("model", "kalvault_model_data.sv")
LIMITS = os.path.join("signoff", "kalvault.limits.toml")
CORNERS = ("tt", "ss", "ff", "fs", "sf")
TOOLS = ("iverilog", "vvp")

TRIM_SOURCES = [os.path.join("model", "kalvault_model_pkg.sv"),
                os.path.join("model", "kalvault_model.sv"),
                os.path.join("rtl", "kalvault_trim.sv"),
                os.path.join("benches", "logic", "trim_tb.sv")]

# the testbench first, so that its timescale covers the RTL
RESET_SOURCES = [os.path.join("benches", "logic", "reset_tb.sv"),
                 os.path.join("rtl", "kalvault_trim.sv"),
                 os.path.join("rtl", "kalvault_ctrl.sv"),
                 os.path.join("rtl", "kalvault_logic.sv")]


class BenchError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_arguments():
    """+vdd_NAME and +temp_NAME for each corner of the trim testbench, from the corner table."""
    with open(LIMITS, "rb") as handle:
        table = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    arguments = []
    for name in CORNERS:
        corner = table.get(name)
        if corner is None or "vdd" not in corner or "temp" not in corner:
            raise BenchError(f"{LIMITS}: no supply and temperature for corner {name}")
        arguments += [f"+vdd_{name}={float(corner['vdd']):g}", f"+temp_{name}={float(corner['temp']):g}"]
    return arguments


def simulate(folder, name, sources, arguments=()):
    """Compiles and runs one testbench in folder, and returns what it printed."""
    program = os.path.join(folder, name + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", program, *sources],
                              capture_output=True, text=True)
    with open(os.path.join(folder, name + ".compile.log"), "w") as handle:
        handle.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}, see {name}.compile.log:\n"
                         + (compiled.stderr or compiled.stdout).strip())

    result = subprocess.run(["vvp", "-n", program, *arguments], capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit {result.returncode}), see {name}.log")
    return result.stdout


def counts(text, source, names):
    """Whole-number figures printed as 'name = N'; a missing or unreadable one voids the run."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if match and match.group(1) in names:
            if not re.fullmatch(r"\d+", match.group(2)):
                raise BenchError(f"{source}: unreadable line '{line.strip()}'")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no " + ", ".join(missing) + " in its output")
    return found


def trim_bench(folder, data):
    text = simulate(folder, "trim_tb", [data, *TRIM_SOURCES], corner_arguments())
    figures = counts(text, "trim_tb", ("failures", "cases"))
    misses = [line[len("FAIL "):] for line in text.splitlines() if line.startswith("FAIL ")]
    if figures["cases"] == 0:
        raise BenchError("trim_tb: no case was run")
    if len(misses) != figures["failures"]:
        raise BenchError(f"trim_tb: {figures['failures']} failures counted, {len(misses)} listed")
    return figures, misses


def reset_bench(folder):
    text = simulate(folder, "reset_tb", RESET_SOURCES)
    figures = counts(text, "reset_tb", ("unknown_outputs", "search_done"))
    misses = [line for line in text.splitlines() if line.startswith("unknown ")]
    if figures["search_done"] != 1:
        raise BenchError("reset_tb: the search never raised done, so the outputs after done went unsampled")
    if len(misses) != figures["unknown_outputs"]:
        raise BenchError(f"reset_tb: {figures['unknown_outputs']} unknown outputs counted, {len(misses)} listed")
    return figures, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=DATA, help="the model's data package, by default " + DATA)
    args = parser.parse_args()
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or not os.path.isdir(folder):
            raise BenchError("SIGNOFF_DIR is not set to a folder")
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError("not on the path: " + ", ".join(missing))
        for path in [args.data, LIMITS, *TRIM_SOURCES, *RESET_SOURCES]:
            if not os.path.isfile(path):
                raise BenchError(f"{path}: missing")

        trim, trim_misses = trim_bench(folder, os.path.abspath(args.data))
        reset, reset_misses = reset_bench(folder)

        # Failed checks are figures that the rows judge, so they are listed and the run still succeeds.
        for miss in trim_misses:
            print(f"miss: trim_tb {miss}")
        for miss in reset_misses:
            print(f"miss: reset_tb {miss}")
        print(f"failures = {trim['failures']}")
        print(f"cases = {trim['cases']}")
        print(f"unknown_outputs = {reset['unknown_outputs']}")
    except (BenchError, OSError, ValueError, tomllib.TOMLDecodeError) as problem:
        print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
        print(f"logic: {problem}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
