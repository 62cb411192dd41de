import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import simulate  # noqa: E402
from simulate import BenchError  # noqa: E402

RC = ["* rc step", "v1 in 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)", "r1 in out 1k", "c1 out 0 1p"]


@pytest.fixture
def fresh_totals(monkeypatch):
    monkeypatch.setattr(simulate, "totals", dict.fromkeys(simulate.ACCOUNTING, 0))
    monkeypatch.setattr(simulate, "runs", {"started": 0, "counted": 0})


# deck and log

def test_accounting_before_every_reset_and_quit():
    deck = RC + [".control", "tran 10p 20n", "  reset", "tran 10p 20n", "quit 0", ".endc", ".end"]
    counted = simulate.with_accounting(deck)
    assert counted[:2] == ["* rc step", ".options acct"]
    assert counted.count(simulate.RUSAGE) == 3
    for line in ("  reset", "quit 0", ".endc"):
        assert counted[counted.index(line) - 1] == simulate.RUSAGE


def test_batch_deck_gets_only_the_option():
    counted = simulate.with_accounting(RC + [".tran 10p 20n", ".end"])
    assert simulate.RUSAGE not in counted
    assert counted[1] == ".options acct"


def block(iterations, points, rejected):
    return (f"Total iterations = {iterations}\nTransient iterations = {max(iterations - 3, 0)}\n"
            f"Transient timepoints = {points}\nAccepted timepoints = {points}\n"
            f"Rejected timepoints = {rejected}\nTransient iterations for the last time point = 0\n")


def test_accounting_sums_the_blocks():
    counts = simulate.accounting(block(0, 0, 0) + block(100, 40, 2) + block(50, 20, 1))
    assert counts == {"iterations": 150, "transient_iterations": 144, "timepoints": 60, "rejected": 3}


def test_log_without_accounting_gives_none():
    assert simulate.accounting("No. of Data Rows : 5068\n") is None
    assert simulate.accounting(block(0, 0, 0)) is None
    assert simulate.accounting(block(100, 40, 2).replace("Rejected timepoints = 2\n", "")) is None


def test_measure_that_may_fail():
    line = "Error: measure  t_clamp  trig(TARG) : out of interval"
    assert simulate.voids_run(line)
    assert not simulate.voids_run(line, {"t_clamp"})
    assert simulate.voids_run("Error: no such vector v(x)", {"t_clamp"})


def test_no_counts_printed_while_a_run_is_uncounted(fresh_totals):
    simulate.runs.update(started=2, counted=1)
    assert [line.split(" = ")[0] for line in simulate.usage_lines()] == ["cpu_s"]
    simulate.runs.update(started=2, counted=2)
    simulate.totals.update(iterations=10, timepoints=4, rejected=0)
    assert simulate.usage_lines()[1:] == ["ngspice_iterations = 10", "ngspice_timepoints = 4",
                                          "ngspice_rejected = 0"]


# ngspice itself

def test_run_counts_every_circuit_between_resets(tmp_path, fresh_totals):
    deck = RC + [".control", "tran 10p 20n", "reset", "tran 10p 20n", "quit 0", ".endc", ".end"]
    simulate.run_spice(deck, str(tmp_path), "twice")
    twice = dict(simulate.totals)
    simulate.run_spice(RC + [".tran 10p 20n", ".meas tran top max v(out)", ".end"], str(tmp_path), "once")
    once = {key: simulate.totals[key] - twice[key] for key in twice}
    assert once["iterations"] > 0 and once["timepoints"] > 0
    assert twice == {key: 2 * value for key, value in once.items()}
    assert simulate.runs == {"started": 2, "counted": 2}


def test_failed_measure_voids_the_run_unless_it_may(tmp_path, fresh_totals):
    deck = RC + [".tran 10p 20n", ".meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1",
                 ".end"]
    with pytest.raises(BenchError):
        simulate.run_spice(deck, str(tmp_path), "strict")
    assert "never" in simulate.run_spice(deck, str(tmp_path), "lenient", may_fail=["never"])
    assert simulate.runs == {"started": 2, "counted": 1}
