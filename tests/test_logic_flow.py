import os
import sys
from pathlib import Path

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import logic  # noqa: E402
import run as flow  # noqa: E402


# logic bench figures

def test_counts_reads_whole_numbers():
    text = "case a: fine\nfailures = 2\ncases = 21\n"
    assert logic.counts(text, "trim_tb", ("failures", "cases")) == {"failures": 2, "cases": 21}


def test_counts_missing_or_garbled_fails():
    with pytest.raises(logic.BenchError):
        logic.counts("cases = 21\n", "trim_tb", ("failures", "cases"))
    with pytest.raises(logic.BenchError):
        logic.counts("failures = x\ncases = 21\n", "trim_tb", ("failures", "cases"))


# flow figures

def timing_log(folder, corner, setup, hold, constrained="1"):
    path = Path(folder) / f"timing_{corner}.log"
    lines = [f"kalvault constrained {constrained}"]
    if setup is not None:
        lines.append(f"kalvault setup {setup}")
    lines.append(f"kalvault hold {hold}")
    path.write_text("report lines\n" + "\n".join(lines) + "\n")
    return path


def test_slack_takes_the_worst_corner_in_either_order(tmp_path):
    slow = timing_log(tmp_path, "slow", "27.5", "0.40")
    fast = timing_log(tmp_path, "fast", "40.1", "0.12")
    assert flow.slack({"slow": slow, "fast": fast}) == (pytest.approx(27.5), pytest.approx(0.12))
    assert flow.slack({"fast": fast, "slow": slow}) == (pytest.approx(27.5), pytest.approx(0.12))


def test_slack_missing_unconstrained_or_garbled_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.slack({"slow": timing_log(tmp_path, "slow", None, "0.4")})
    with pytest.raises(flow.FlowError):
        flow.slack({"slow": timing_log(tmp_path, "slow", "27.5", "0.4", constrained="0")})
    with pytest.raises(flow.FlowError):
        flow.slack({"slow": timing_log(tmp_path, "slow", "27.5x", "0.4")})
    with pytest.raises(flow.FlowError):
        flow.slack({"slow": timing_log(tmp_path, "slow", "1e+30", "0.4")})
    with pytest.raises(flow.FlowError):
        flow.slack({"slow": tmp_path / "none.log"})


def route_reports(work, logged, listed, antennas):
    log = work / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = work / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    log.mkdir(parents=True)
    reports.mkdir(parents=True)
    (log / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 130.\n"
        f"[INFO DRT-0199]   Number of violations = {logged}.\n"
        f"[INFO ANT-0002] Found {antennas} net violations.\n")
    (reports / "5_route_drc.rpt").write_text("  violation type: Short\n" * listed)


def test_route_violations_counts_markers_and_antennas(tmp_path):
    route_reports(tmp_path, 2, 2, 1)
    assert flow.route_violations(tmp_path) == 3


def test_route_violations_disagreeing_or_missing_reports_fail(tmp_path):
    route_reports(tmp_path / "a", 2, 1, 0)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "a")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "b")
