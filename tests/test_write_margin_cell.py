import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import deck  # noqa: E402
import measure  # noqa: E402
from simulate import start_up  # noqa: E402

KIT_LIBRARY = os.path.join("sky130A", "libs.tech", "combined", "sky130.lib.spice")
TT_VDD = 0.8


def kit_corner(name):
    """The model includes and parameters of one corner, from the kit's own library section."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_LIBRARY)
    lines, inside = [], False
    with open(path) as handle:
        for raw in handle:
            words = raw.split()
            if words[:2] == [".lib", name]:
                inside = True
            elif inside and words[:1] == [".endl"]:
                break
            elif inside and words[:1] == [".include"]:
                lines.append(f".include {os.path.join(os.path.dirname(path), words[1])}")
            elif inside and words[:1] == [".param"]:
                lines.append(raw.strip())
    assert lines, f"no section {name} in {path}"
    return lines


def cell_copy(edit=None):
    with open(os.path.join(ROOT, "netlist", "qsram_cell.spice")) as handle:
        text = handle.read()
    if edit is None:
        return text
    changed = edit(text)
    assert changed != text
    return changed


def widened(text, devices, factor):
    """The cell with the named devices' widths multiplied."""
    def scale(match):
        return f"{match.group(1)}w={float(match.group(2)) * factor:.4g}"
    for name in devices:
        text, count = re.subn(rf"^({name} .*?)w=([0-9.]+)", scale, text, flags=re.MULTILINE)
        assert count == 1, name
    return text


def run_bench(folder, cell_text):
    """The write_margin deck at tt, without mismatch, on a row of just its two cells."""
    (folder / "cell.spice").write_text(cell_text)
    start_up(str(folder))
    title, body = deck.deck_body(os.path.join(ROOT, "benches", "write_margin.sp"))
    lines = [title, *kit_corner("tt"), ".temp 27", f".param vdd={TT_VDD} vddh=1.8",
             f".include {folder / 'cell.spice'}",
             f".include {os.path.join(ROOT, 'netlist', 'wordline_driver.spice')}",
             ".param load_wwl=0 load_bl=0", *body]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    problems = [line for line in log.splitlines()
                if re.search(r"\berror\b", line, re.IGNORECASE) or "Transient op finished" in line]
    assert not problems, problems[:3]
    return measure.write_margin(str(folder))


@pytest.fixture(scope="module")
def schematic_cell(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("schematic"), cell_copy())


# both header devices and both pull-ups
STRONGER = ("xheader_top", "xheader", "xpu_q", "xpu_qb")


def test_schematic_cell_margin_near_half_the_supply(schematic_cell):
    # With the word line at vddh the access devices pin both nodes to the bitlines, so the cell
    # decides on the bitlines' difference once the word line falls.
    assert schematic_cell["undecided_trials"] == 0
    assert 0.4 * 1000 * TT_VDD < schematic_cell["wm_mv"] < 0.55 * 1000 * TT_VDD
    assert 0.1 * 1000 * TT_VDD < schematic_cell["wm_wl_vdd_mv"] < schematic_cell["wm_mv"]


def test_stronger_pull_ups_give_a_smaller_margin(schematic_cell, tmp_path):
    strong = run_bench(tmp_path, cell_copy(lambda text: widened(text, STRONGER, 10)))
    assert strong["undecided_trials"] == 0
    assert strong["wm_wl_vdd_mv"] < schematic_cell["wm_wl_vdd_mv"] - 20


def test_cell_without_access_fails(tmp_path):
    def unreachable(text):
        return text.replace("xacc_q bl wwl q", "xacc_q bl vss q").replace("xacc_qb blb wwl qb", "xacc_qb blb vss qb")
    figures = run_bench(tmp_path, cell_copy(unreachable))
    assert figures["wm_mv"] == measure.FAIL
    assert figures["wm_wl_vdd_mv"] == measure.FAIL


# The known answer asked of this measurement: a cell with much stronger pull-ups writes less
# easily, so it must give a smaller margin than the search's resolution can hide.
def test_stronger_pull_ups_give_a_smaller_judged_margin(schematic_cell, tmp_path):
    strong = run_bench(tmp_path, cell_copy(lambda text: widened(text, STRONGER, 10)))
    assert strong["undecided_trials"] == 0
    assert strong["wm_mv"] < schematic_cell["wm_mv"] - 10
