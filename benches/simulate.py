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


def start_up(folder):
    """The start-up file that ngspice reads from the run's folder."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(START_UP) + "\n")


def run_spice(deck, folder, name):
    """Runs one ngspice deck and returns its log. Any error line voids the run."""
    before = cpu_seconds()
    start_up(folder)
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
    progress(f"{name}: {cpu_seconds() - before:.0f} CPU-s")
    return text
