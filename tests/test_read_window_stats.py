import math
import os
import statistics
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import read_window_stats as stats  # noqa: E402


def write_sample(root, corner, number, strobes, reads, latched=None, name="command.log", drop=None):
    """One sample's folder with what the bench prints: strobes and reads by code, in ns."""
    folder = root / "spec" / "read_window" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    lines = ["load_rwl_ff = 2.8"]
    for code in stats.CODES:
        lines += [f"margin_code{code}_ns = {strobes[code] - reads[code]:.3f}",
                  f"latched_code{code} = {1 if latched is None else latched[code]}",
                  f"strobe_code{code}_ns = {strobes[code]}",
                  f"read0_code{code}_ns = {reads[code]}"]
    lines = [line for line in lines if drop is None or not line.startswith(drop)]
    (folder / name).write_text("\n".join(lines + ["ratio = 300", "cpu_s = 50.1"]) + "\n")


def even(base, step=1.0):
    return {code: base + step * (code - 3) for code in stats.CODES}


def three_samples(root, corner="ss"):
    write_sample(root, corner, 1, even(8.0), {code: 2.0 for code in stats.CODES})
    write_sample(root, corner, 2, even(9.0), {code: 4.0 for code in stats.CODES})
    write_sample(root, corner, 3, even(10.0), {code: 3.0 for code in stats.CODES})


def test_summary_known_answer(tmp_path):
    three_samples(tmp_path)
    corners = stats.collect(str(tmp_path))
    assert list(corners) == ["ss"]
    rows = stats.summary(corners["ss"])
    assert rows[3]["samples"] == 3 and rows[3]["latched"] == 3
    assert rows[3]["strobe_mean"] == pytest.approx(9.0)
    assert rows[3]["strobe_sigma"] == pytest.approx(1.0)
    assert rows[7]["strobe_mean"] == pytest.approx(13.0)
    assert rows[3]["read0_mean"] == pytest.approx(3.0)
    assert rows[3]["read0_sigma"] == pytest.approx(1.0)
    assert rows[3]["margin_mean"] == pytest.approx(6.0)
    assert rows[3]["margin_sigma"] == pytest.approx(statistics.stdev([6.0, 5.0, 7.0]))
    assert rows[3]["margin_least"] == pytest.approx(5.0)


def test_least_margin_in_both_orders(tmp_path):
    write_sample(tmp_path, "ff", 1, even(1.0, 0.1), {code: 0.3 for code in stats.CODES})
    write_sample(tmp_path, "ff", 2, even(0.8, 0.1), {code: 0.4 for code in stats.CODES})
    write_sample(tmp_path, "tt", 1, even(0.8, 0.1), {code: 0.4 for code in stats.CODES})
    write_sample(tmp_path, "tt", 2, even(1.0, 0.1), {code: 0.3 for code in stats.CODES})
    corners = stats.collect(str(tmp_path))
    for corner in ("ff", "tt"):
        assert stats.summary(corners[corner])[3]["margin_least"] == pytest.approx(0.4)


def test_tail_known_answer(tmp_path):
    three_samples(tmp_path)
    samples = stats.collect(str(tmp_path))["ss"]
    logs = [math.log(value) for value in (2.0, 2.0, 4.0, 4.0, 3.0, 3.0)]
    slowest = math.exp(statistics.mean(logs) + 2.660067 * statistics.stdev(logs))
    margins = stats.tail(samples)
    assert margins[3]["slowest_read0"] == pytest.approx(slowest, rel=1e-5)
    assert margins[3]["strobe_early"] == pytest.approx(9.0 - 4.5)
    assert margins[3]["margin"] == pytest.approx(4.5 - slowest, rel=1e-5)
    assert margins[7]["margin"] == pytest.approx(8.5 - slowest, rel=1e-5)


def test_tail_takes_the_first_read_of_each_column(tmp_path):
    reads = {3: 2.0, 4: 4.0, 5: 50.0, 6: 50.0, 7: 50.0}
    write_sample(tmp_path, "ss", 1, even(60.0), reads)
    write_sample(tmp_path, "ss", 2, even(61.0), {3: 4.0, 4: 2.0, 5: 50.0, 6: 50.0, 7: 50.0})
    log_mean, log_sigma = stats.read0_fit(stats.collect(str(tmp_path))["ss"])
    assert math.exp(log_mean) == pytest.approx(math.sqrt(8.0))


def test_samples_latched_wrong_are_counted(tmp_path):
    write_sample(tmp_path, "ss", 1, even(8.0), {code: 2.0 for code in stats.CODES},
                 latched={3: 0, 4: 1, 5: 1, 6: 1, 7: 1})
    write_sample(tmp_path, "ss", 2, even(8.0), {code: 2.0 for code in stats.CODES})
    rows = stats.summary(stats.collect(str(tmp_path))["ss"])
    assert rows[3]["latched"] == 1
    assert rows[4]["latched"] == 2


def test_post_log_is_read_too(tmp_path):
    write_sample(tmp_path, "sf", 1, even(2.0), {code: 0.6 for code in stats.CODES}, name="post.log")
    write_sample(tmp_path, "sf", 2, even(2.2), {code: 0.7 for code in stats.CODES}, name="post.log")
    assert stats.summary(stats.collect(str(tmp_path))["sf"])[5]["strobe_mean"] == pytest.approx(4.1)


def test_main_prints_and_passes(tmp_path, capsys):
    three_samples(tmp_path)
    assert stats.main([str(tmp_path), "--samples", "3"]) == 0
    assert "| ss | 3 | 3 | 3 | 6.000 | 1.000 | 5.000 | 9.000 | 1.000 | 3.000 | 1.000 |" in capsys.readouterr().out
    for number, base in ((1, 8.0), (2, 8.2)):
        write_sample(tmp_path / "tail", "ss", number, even(base), {code: 3.0 for code in stats.CODES})
    assert stats.main([str(tmp_path / "tail"), "--tail"]) == 0


def test_no_margin_in_the_tail_fails(tmp_path):
    write_sample(tmp_path, "ss", 1, even(5.0), {code: 2.0 for code in stats.CODES})
    write_sample(tmp_path, "ss", 2, even(7.0), {code: 4.0 for code in stats.CODES})
    assert stats.main([str(tmp_path), "--tail"]) == 1


def test_too_few_samples_fail(tmp_path):
    three_samples(tmp_path)
    assert stats.main([str(tmp_path), "--samples", "4"]) == 1


def test_missing_run_fails(tmp_path):
    with pytest.raises(stats.StatsError):
        stats.collect(str(tmp_path))
    assert stats.main([str(tmp_path)]) == 1


def test_missing_figure_fails(tmp_path):
    three_samples(tmp_path)
    write_sample(tmp_path, "ss", 4, even(8.0), {code: 2.0 for code in stats.CODES}, drop="read0_code6")
    with pytest.raises(stats.StatsError):
        stats.collect(str(tmp_path))


def test_missing_log_or_strange_folder_fails(tmp_path):
    three_samples(tmp_path)
    (tmp_path / "spec" / "read_window" / "ss_sample_9").mkdir()
    with pytest.raises(stats.StatsError):
        stats.collect(str(tmp_path))
    (tmp_path / "spec" / "read_window" / "ss_sample_9").rmdir()
    (tmp_path / "spec" / "read_window" / "ss").mkdir()
    with pytest.raises(stats.StatsError):
        stats.collect(str(tmp_path))


def test_garbled_figure_fails(tmp_path):
    three_samples(tmp_path)
    log = tmp_path / "spec" / "read_window" / "ss_sample_2" / "command.log"
    log.write_text(log.read_text().replace("strobe_code5_ns = 11.0", "strobe_code5_ns = x1.0"))
    with pytest.raises(stats.StatsError):
        stats.collect(str(tmp_path))


def test_strobe_not_found_fails(tmp_path):
    three_samples(tmp_path)
    strobes = even(8.0)
    strobes[4] = -1.0
    write_sample(tmp_path, "ss", 4, strobes, {code: 2.0 for code in stats.CODES})
    with pytest.raises(stats.StatsError):
        stats.collect(str(tmp_path))
