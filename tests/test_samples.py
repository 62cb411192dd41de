import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import retention  # noqa: E402
import samples  # noqa: E402


def write_run(folder, bench, run, number, text, log="post.log"):
    path = folder / "spec" / bench / f"{run}_sample_{number}"
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)


def test_figures_of_reads_name_value_lines():
    text = "loads: 2 CPU-s\nsnm_mv = 203.5\n  cpu_s = 0.9\nt_rise = 1e-10 targ= 2e-9\nsnm_mv = 203.5\n"
    assert samples.figures_of(text) == {"snm_mv": 203.5, "cpu_s": 0.9}
    with pytest.raises(samples.SampleError):
        samples.figures_of("snm_mv = 203.5\nsnm_mv = 1.0\n")


def test_sample_runs_in_order_and_complete(tmp_path):
    for number in (2, 1, 3):
        write_run(tmp_path, "hold_snm", "ss_vdd_0.3", number, f"snm_mv = {10 * number}\n")
    runs = samples.sample_runs(str(tmp_path), "hold_snm", 3, ["snm_mv"])
    assert [figures["snm_mv"] for figures in runs["ss_vdd_0.3"]] == [10, 20, 30]
    with pytest.raises(samples.SampleError):
        samples.sample_runs(str(tmp_path), "hold_snm", 4, ["snm_mv"])
    with pytest.raises(samples.SampleError):
        samples.sample_runs(str(tmp_path), "hold_snm", 3, ["snm_mv", "hold1_parked_mv"])
    with pytest.raises(samples.SampleError):
        samples.sample_runs(str(tmp_path), "write_margin", 3, ["snm_mv"])


def test_statistics_known_answer():
    mean, sigma, floor = samples.statistics([10.0, 12.0, 14.0])
    assert mean == pytest.approx(12.0)
    assert sigma == pytest.approx(2.0)
    assert floor == pytest.approx(6.0)
    with pytest.raises(samples.SampleError):
        samples.statistics([1.0])


def end_of_write_figures(kept0=1, kept1=1, margin0=420.0, margin1=460.0):
    return (f"write0_kept = {kept0}\nwrite0_margin_mv = {margin0}\nwrite0_pulled_mv = 300\nwrite0_lead_ps = 70\n"
            f"write1_kept = {kept1}\nwrite1_margin_mv = {margin1}\nwrite1_pulled_mv = 290\nwrite1_lead_ps = 72\n")


def test_end_of_write_report_counts_lost_writes(tmp_path, capsys):
    for number in range(1, 4):
        write_run(tmp_path, "end_of_write", "ss", number, end_of_write_figures(margin0=400 + number), "command.log")
    assert samples.end_of_write_report(str(tmp_path), count=3) == 0
    assert "write 0: kept in 3 of 3, smallest difference 401 mV" in capsys.readouterr().out
    write_run(tmp_path, "end_of_write", "ss", 2, end_of_write_figures(kept1=0, margin1=-650), "command.log")
    assert samples.end_of_write_report(str(tmp_path), count=3) == 1
    out = capsys.readouterr().out
    assert "write 1: kept in 2 of 3, smallest difference -650 mV" in out
    assert "END OF WRITE LOST: 1 writes lost" in out


def fake_hold_points(threshold_mv, calls):
    """hold_point for a cell whose hold margin floor is 0.5 mV per mV above a threshold, state 0
    5 mV below state 1."""
    def hold_point(corner, millivolts, out, jobs):
        calls.append(millivolts)
        floor = 15.0 + 0.5 * (millivolts - threshold_mv)
        return {1: (floor + 30, 10.0, floor + 5), 0: (floor + 25, 10.0, floor)}
    return hold_point


@pytest.mark.parametrize("threshold, expected", [(230, 230), (100, 100), (715, 720), (721, None)])
def test_retention_bisection(monkeypatch, threshold, expected):
    calls = []
    monkeypatch.setattr(retention, "hold_point", fake_hold_points(threshold, calls))
    found, seen = retention.retention("ss", "unused", 1)
    assert found == expected
    assert len(calls) == len(set(calls)) <= 9
    if expected not in (None, retention.LOWEST_MV):
        assert retention.passes(seen[expected]) and not retention.passes(seen[expected - retention.GRID_MV])


def test_retention_needs_both_states():
    assert not retention.passes({1: (40.0, 5.0, 25.0), 0: (30.0, 5.1, 14.7)})
    assert not retention.passes({1: (30.0, 5.1, 14.7), 0: (40.0, 5.0, 25.0)})
    assert retention.passes({1: (30.0, 5.0, 15.0), 0: (40.0, 5.0, 25.0)})
