#!/usr/bin/env python3
"""Kalvault logic through the stock OpenROAD flow, then its routing and timing figures."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

PROJECT = Path.cwd()
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DESIGN = "kalvault_logic"
PLATFORM = "sky130hd"

# Extraction rules of each corner, max RC at slow and min RC at fast, as sign-off takes them
RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/openlane"
CORNER_RULES = {
    "slow": RULES / "rules.openrcx.sky130A.max.calibre",
    "fast": RULES / "rules.openrcx.sky130A.min.calibre",
}

# One corner alone in the session: the routed design, that corner's Liberty from the flow's
# lists, fresh extraction, and the SDC read once the tree is built.
CORNER_TIMING = """\
set corner $::env(KALVAULT_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KALVAULT_RULES)
write_spef $::env(KALVAULT_SPEF)
read_spef $::env(KALVAULT_SPEF)

set ::clock_tree_built 1
read_sdc $::env(KALVAULT_SDC)

# The SDC's set_load comes after the first read, so the parasitics are read again.
read_spef $::env(KALVAULT_SPEF)

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_check_types -violators
puts "kalvault constrained [check_setup -verbose]"
puts "kalvault setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "kalvault hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
"""


class FlowError(Exception):
    pass


def work_folder():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"]).resolve()


def make(work, *arguments, log, env=None):
    command = [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"DESIGN_CONFIG={PROJECT / 'flow/config.mk'}",
        f"WORK_HOME={work}",
        *arguments,
    ]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(arguments)} failed with exit {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text()


def last_count(pattern, text, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {path}")
    return int(found[-1])


# stimulus: the flow from a clean tree, then one timing session a corner
def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    make(work, "finish", log=work / "flow.log")


def run_timing(work):
    script = work / "corner_timing.tcl"
    script.write_text(CORNER_TIMING)
    logs = {}
    for corner, rules in CORNER_RULES.items():
        if not rules.is_file():
            raise FlowError(f"no extraction rules {rules}")
        env = dict(os.environ, KALVAULT_CORNER=corner, KALVAULT_RULES=str(rules),
                   KALVAULT_SPEF=str(work / f"{corner}.spef"))
        logs[corner] = work / f"timing_{corner}.log"
        make(work, "run", f"RUN_SCRIPT={script}", f"RUN_LOG_NAME_STEM=timing_{corner}",
             log=logs[corner], env=env)
    return logs


# measurement
def route_violations(work):
    # The router's markers after its last pass, which its log and its report must agree on, and
    # the antenna check that the flow runs last: each net that breaks the rule counts as one.
    log_path = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    drc_path = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    log = read(log_path)
    drc = read(drc_path)

    logged = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log, log_path)
    reported = len(re.findall(r"^\s*violation type:", drc, re.MULTILINE))
    if logged != reported:
        raise FlowError(f"{log_path} ends with {logged} violations, {drc_path} lists {reported}")

    antennas = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations", log, log_path)
    return reported + antennas


def slack(logs):
    worst = {}
    for corner, log in logs.items():
        text = read(log)
        found = re.search(r"^kalvault constrained (\d)$", text, re.MULTILINE)
        if not found:
            raise FlowError(f"no constraint check in {log}")
        if found.group(1) != "1":
            raise FlowError(f"the design is not fully constrained at {corner}, see check_setup in {log}")
        for check in ("setup", "hold"):
            found = re.search(rf"^kalvault {check} (\S+)$", text, re.MULTILINE)
            if not found:
                raise FlowError(f"no {check} slack in {log}")
            try:
                value = float(found.group(1))
            except ValueError:
                raise FlowError(f"{check} slack '{found.group(1)}' in {log} is no number") from None
            if abs(value) > 1e6:
                raise FlowError(f"{check} at {corner} has no constrained path")
            worst[check] = min(worst.get(check, value), value)
    return worst["setup"], worst["hold"]


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    try:
        work = work_folder()
        run_flow(work)
        logs = run_timing(work)
        violations = route_violations(work)
        setup, hold = slack(logs)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        print(f"flow: {cpu_seconds():.1f} CPU seconds before the failure", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
