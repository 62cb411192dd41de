import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def write_columns(path, scale, vectors):
    with open(path, "w") as handle:
        for index, x in enumerate(scale):
            handle.write(" ".join(f"{x:.6e} {vector[index]:.6e}" for vector in vectors) + "\n")


# state margins

def test_margin_before_loss_known_answer():
    sweep = [0.0, 0.1, 0.2, 0.3, 0.4]
    high = [0.7, 0.7, 0.7, 0.1, 0.1]
    low = [0.0, 0.0, 0.0, 0.6, 0.6]
    assert measure.margin_before_loss(sweep, high, low, True) == 0.2


def test_margin_before_loss_wrong_start_is_undecided():
    sweep = [0.0, 0.1, 0.2]
    assert measure.margin_before_loss(sweep, [0.1, 0.1, 0.1], [0.6, 0.6, 0.6], True) is None


def test_margin_before_loss_never_lost_is_undecided():
    sweep = [0.0, 0.1, 0.2]
    assert measure.margin_before_loss(sweep, [0.7] * 3, [0.0] * 3, True) is None


def test_margin_before_loss_sign_of_state():
    sweep = [0.0, 0.1, 0.2, 0.3]
    q = [0.0, 0.0, 0.7, 0.7]
    qb = [0.7, 0.7, 0.0, 0.0]
    assert measure.margin_before_loss(sweep, q, qb, False) == 0.1
    assert measure.margin_before_loss(sweep, q, qb, True) is None


def test_first_loss_downward_sweep():
    sweep = [0.5, 0.4, 0.3, 0.2, 0.1]
    q = [0.0, 0.0, 0.0, 0.7, 0.7]
    qb = [0.7, 0.7, 0.7, 0.0, 0.0]
    assert measure.first_loss(sweep, q, qb, False) == 0.2


def test_worst_in_both_orders():
    assert measure.worst([0.12, 0.3]) == 0.12
    assert measure.worst([0.3, 0.12]) == 0.12
    assert measure.worst([0.3, None]) is None


def test_sample_at_interpolates():
    assert measure.sample_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], [0.5, 1.5]) == [5.0, 20.0]
    with pytest.raises(measure.MeasureError):
        measure.sample_at([0.0, 1.0], [0.0, 1.0], [2.0])


# reading what a deck wrote

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.dat"), 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1 0 2\n0.1 x 0.1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), 2)
    path.write_text("0 1 0\n0.1 1 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), 2)


# whole benches on synthetic data

def hold_trace(flip_at, q_high):
    time = [0.01 * k for k in range(1001)]
    noise = [0.05 * t for t in time]
    high, low = (0.7, 0.0)
    q = [(high if q_high else low) if n < flip_at else (low if q_high else high) for n in noise]
    qb = [0.7 - value for value in q]
    return time, noise, q, qb


def test_hold_snm_picks_smaller_state(tmp_path):
    time, noise, q1, qb1 = hold_trace(0.25, False)
    _, _, q2, qb2 = hold_trace(0.12, False)
    _, _, q3, qb3 = hold_trace(0.30, True)
    _, _, q4, qb4 = hold_trace(0.28, True)
    write_columns(tmp_path / "hold_snm.dat", time, [noise, q1, qb1, q2, qb2, q3, qb3, q4, qb4])
    figures = measure.hold_snm(str(tmp_path))
    assert 115 <= figures["snm_mv"] <= 120


def test_hold_snm_stuck_cell_fails(tmp_path):
    time, noise, q1, qb1 = hold_trace(0.25, False)
    stuck_q = [0.7] * len(time)
    stuck_qb = [0.0] * len(time)
    write_columns(tmp_path / "hold_snm.dat", time, [noise, stuck_q, stuck_qb, q1, qb1, q1, qb1, q1, qb1])
    assert measure.hold_snm(str(tmp_path))["snm_mv"] == measure.FAIL


def test_write_margin_known_answer(tmp_path):
    sweep = [0.5 - 0.01 * k for k in range(51)]
    q0 = [0.0 if v > 0.21 else 0.7 for v in sweep]
    qb0 = [0.7 - v for v in q0]
    q1 = [0.7 if v > 0.31 else 0.0 for v in sweep]
    qb1 = [0.7 - v for v in q1]
    write_columns(tmp_path / "write_margin.dat", sweep, [q0, qb0, q1, qb1])
    assert abs(measure.write_margin(str(tmp_path))["wm_mv"] - 200.0) < 1e-6


def test_write_margin_upward_sweep_fails(tmp_path):
    sweep = [0.01 * k for k in range(10)]
    write_columns(tmp_path / "write_margin.dat", sweep, [[0.0] * 10, [0.7] * 10, [0.7] * 10, [0.0] * 10])
    with pytest.raises(measure.MeasureError):
        measure.write_margin(str(tmp_path))
