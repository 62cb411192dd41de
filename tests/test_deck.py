import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import deck  # noqa: E402
import measure  # noqa: E402

EXTRACTED = ".subckt column wwl0 bl vss\nX1 xcell0_q wwl0 bl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends column\n"
SCHEMATIC = ".subckt column wwl0 bl vss\nxcell0 wwl0 bl vss qsram_cell\n.ends column\n"


def test_cell_probes_follow_the_extraction():
    body = [".meas tran qb find v(xcol.xcell0.qb) at=50n", "save v(xcol_a.xcell15.xloop.vvdd) v(rbl)"]
    assert deck.extracted_names(body, EXTRACTED) == [
        ".meas tran qb find v(xcol.xcell0_qb) at=50n", "save v(xcol_a.xcell15_xloop_vvdd) v(rbl)"]
    assert deck.extracted_names(body, SCHEMATIC) == body


def test_measures_found_once_each():
    body = [".meas tran t_rise trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1",
            ".measure tran t_fall_ns param='t_fall*1e9'", "* .meas in a comment"]
    assert deck.measure_names(body) == ["t_rise", "t_fall_ns"]
    log = "t_rise              =  1.5e-10 targ= 2e-9 trig= 1.85e-9\nt_fall_ns           =  0.25\n"
    assert deck.measured(log, ["t_rise", "t_fall_ns"]) == {"t_rise": 1.5e-10, "t_fall_ns": 0.25}


def test_failed_measure_fails_unless_it_may():
    log = " .meas tran t_rise trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1 failed!\nt_fall_ns = 0.25\n"
    with pytest.raises(measure.MeasureError):
        deck.measured(log, ["t_rise", "t_fall_ns"])
    assert deck.measured(log, ["t_rise", "t_fall_ns"], may_fail=("t_rise",)) == {"t_fall_ns": 0.25}


def test_deck_without_title_fails(tmp_path):
    path = tmp_path / "untitled.sp"
    path.write_text("vdd vdd 0 1\n.end\n")
    with pytest.raises(deck.BenchError):
        deck.deck_body(str(path))
    path.write_text("* title\n.include ../../netlist/column.spice\n.include data.spice\nvdd vdd 0 1\n")
    assert deck.deck_body(str(path)) == ("* title", [f".include {tmp_path / 'data.spice'}", "vdd vdd 0 1"])
