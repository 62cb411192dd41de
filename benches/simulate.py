"""ngspice runs shared by the command benches."""

import os
import re
import resource
import subprocess
import sys

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


def kit_cells():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# The start-up that signoff gives the decks it runs, for the runs of the command benches too: one
# thread a run (ngspice's BSIM4 load takes two OpenMP threads unless told), and the HSPICE
# compatibility mode, without which expanding the whole macro's SKY130 subcircuits took 477 s
# against 18 s.
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            "set ngbehavior=hsa"]


# ngspice's own accounting of a run, in its words. The counts restart at each reset, so we take
# them before every reset and quit of a deck's control section and at its end, and .options acct
# prints them after the analyses that run in batch.
ACCOUNTING = {"iterations": "Total iterations", "transient_iterations": "Transient iterations",
              "timepoints": "Accepted timepoints", "rejected": "Rejected timepoints"}
RUSAGE = "rusage totiter traniter tranpoints accept rejected"

# the bench's runs so far, and their counts summed
totals = dict.fromkeys(ACCOUNTING, 0)
runs = {"started": 0, "counted": 0}


def start_up(folder):
    """The start-up file that ngspice reads from the run's folder."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(START_UP) + "\n")


def with_accounting(deck):
    """The deck's lines with ngspice's accounting of the run added."""
    lines = "\n".join(deck).splitlines()
    if not lines:
        raise BenchError("an empty deck")
    counted, inside = [lines[0], ".options acct"], False
    for line in lines[1:]:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".control":
            inside = True
        elif inside and first in ("reset", "quit", "exit", ".endc"):
            counted.append(RUSAGE)
            inside = first != ".endc"
        counted.append(line)
    return counted


def accounting(text):
    """ngspice's counts summed over the accounting blocks of one log, or None where the log has
    no complete block or counts no iteration."""
    found = {key: [int(value) for value in re.findall(rf"^{label} = (\d+)\s*$", text, re.MULTILINE)]
             for key, label in ACCOUNTING.items()}
    blocks = {len(values) for values in found.values()}
    if len(blocks) != 1 or blocks == {0}:
        return None
    counts = {key: sum(values) for key, values in found.items()}
    return counts if counts["iterations"] > 0 else None


def usage_lines():
    """cpu_s of the bench's runs, and ngspice's counts once every run has reported them."""
    lines = [f"cpu_s = {cpu_seconds():.1f}"]
    if runs["counted"] and runs["counted"] == runs["started"]:
        lines += [f"ngspice_iterations = {totals['iterations']}",
                  f"ngspice_timepoints = {totals['timepoints']}",
                  f"ngspice_rejected = {totals['rejected']}"]
    return lines


def report_usage():
    print("\n".join(usage_lines()))


def voids_run(line, may_fail=()):
    """An error line of ngspice's log, other than a failed measure that may fail."""
    failed = re.match(r"\s*Error: measure\s+(\w+)\s", line, re.IGNORECASE)
    if failed and failed.group(1).lower() in may_fail:
        return False
    return (re.search(r"\berror\b", line, re.IGNORECASE) is not None or "Transient op finished" in line
            or "timestep too small" in line)


def run_spice(deck, folder, name, may_fail=()):
    """Runs one ngspice deck and returns its log. Any error line voids the run, bar the failure of
    a measure in may_fail, as does a log without ngspice's accounting."""
    before = cpu_seconds()
    runs["started"] += 1
    start_up(folder)
    path = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(path, "w") as handle:
        handle.write("\n".join(with_accounting(deck)) + "\n")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    may_fail = {measure.lower() for measure in may_fail}
    errors = [line for line in text.splitlines() if voids_run(line, may_fail)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()} (see {log})")
    counts = accounting(text)
    if counts is None:
        raise BenchError(f"{name}: no accounting from ngspice, see {log}")
    for key, value in counts.items():
        totals[key] += value
    runs["counted"] += 1
    progress(f"{name}: {cpu_seconds() - before:.0f} CPU-s, {counts['iterations']} iterations, "
             f"{counts['timepoints']} time points, {counts['rejected']} rejected")
    return text
