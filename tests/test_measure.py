import bisect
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


# read window: five trim codes, the last read held as the leakage case

WINDOW_VDD = 0.72
WINDOW_END = 2252e-9
WORD_LINE_LEAD = 0.5e-9 - 1e-9 * WINDOW_VDD / 2 / 1.8


def edges(time, points):
    """A trace through (time, value) corners, flat before the first and after the last."""
    values = []
    for t in time:
        index = bisect.bisect_right([corner for corner, _ in points], t)
        if index == 0:
            values.append(points[0][1])
        elif index == len(points):
            values.append(points[-1][1])
        else:
            (t0, v0), (t1, v1) = points[index - 1], points[index]
            values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values


def pulse_corners(windows, high, width=1e-9):
    corners = [(0.0, 0.0)]
    for rise, fall in windows:
        corners += [(rise - width / 2, 0.0), (rise + width / 2, high)]
        if fall is not None:
            corners += [(fall - width / 2, high), (fall + width / 2, 0.0)]
    return corners


def held_corners(levels, width=1e-9):
    """A stored level that changes at the given times: [(time, level), ...], first at 0."""
    corners = [(0.0, levels[0][1])]
    for (at, level), (_, before) in zip(levels[1:], levels):
        corners += [(at - width / 2, before), (at + width / 2, level)]
    return corners


def write_window_case(path, strobe_at, read_at=3e-9, leak_at=400e-9, wrong=(), stuck_row0=False,
                      strobe_low=False, vectors=15):
    """Synthetic read_window.dat: strobe_at and read_at are delays from each word-line edge, whose
    1 ns ramp crosses vdd/2 at WORD_LINE_LEAD before it, and wrong lists the codes whose latched
    data is the wrong value."""
    time = [k * 0.25e-9 for k in range(int(WINDOW_END / 0.25e-9) + 1)]
    reads = measure.WINDOW_READS
    last = len(reads) - 1
    rwl, strobe, sense, data, row0, row15 = [], [], ([], []), ([], []), ([], []), ([], [])
    for number, (due, code, values, background) in enumerate(reads):
        fall = None if number == last else due + 50e-9
        rwl.append((due, fall))
        if not strobe_low:
            strobe.append((due + strobe_at[number], fall))
        zero = values.index(0)
        if number == last or read_at < 50e-9:
            sense[zero].append((due + read_at, None if number == last else due + 55e-9))
        if number == last and leak_at is not None:
            sense[1 - zero].append((due + leak_at, None))
        for column in range(2):
            value = values[column]
            if code in wrong:
                value = 1 - value
            data[column].append((due + strobe_at[number] + 1e-9, WINDOW_VDD * value))
            row0[column].append((due - 100e-9, values[column]))
            row15[column].append((due - 100e-9, background[column]))
    columns = [[WINDOW_VDD] * len(time),
               edges(time, pulse_corners(rwl, 1.8)),
               edges(time, pulse_corners(strobe, WINDOW_VDD)) if strobe else [0.0] * len(time)]
    columns += [edges(time, pulse_corners(windows, WINDOW_VDD)) for windows in sense]
    for column in range(2):
        first = 1 - reads[0][2][column]
        columns.append(edges(time, held_corners([(0.0, WINDOW_VDD * first)] + data[column])))
    for cells in (row0, row15):
        for column in range(2):
            levels = [(0.0, cells[column][0][1])] + cells[column]
            if stuck_row0 and cells is row0 and column == 0:
                levels = [(0.0, 1)]
            bits = held_corners(levels)
            columns.append(edges(time, [(t, WINDOW_VDD * (1 - bit)) for t, bit in bits]))
            columns.append(edges(time, [(t, WINDOW_VDD * bit) for t, bit in bits]))
    write_columns(path, time, columns[:vectors])


STROBES = [5e-9, 6e-9, 7.5e-9, 9e-9, 11e-9]


def test_read_window_known_answer(tmp_path):
    write_window_case(tmp_path / "read_window.dat", STROBES)
    figures = measure.read_window(str(tmp_path))
    for (due, code, _, _), margin in zip(measure.WINDOW_READS, [2.0, 3.0, 4.5, 6.0, 8.0]):
        assert figures[f"margin_code{code}_ns"] == pytest.approx(margin, abs=0.01)
        assert figures[f"latched_code{code}"] == 1
    assert figures["margin_worst_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["latched_worst"] == 1
    lead = WORD_LINE_LEAD * 1e9
    assert figures["t_read0_ns"] == pytest.approx(3.0 + lead, abs=0.01)
    assert figures["t_leak_ns"] == pytest.approx(400.0 + lead, abs=0.1)
    assert figures["leak_capped"] == 0
    assert figures["ratio"] == pytest.approx((400.0 + lead) / (3.0 + lead), rel=1e-3)


def test_read_window_worst_margin_in_both_orders(tmp_path):
    write_window_case(tmp_path / "read_window.dat", [9e-9, 8e-9, 7e-9, 6e-9, 4e-9])
    assert measure.read_window(str(tmp_path))["margin_worst_ns"] == pytest.approx(1.0, abs=0.01)
    write_window_case(tmp_path / "read_window.dat", [4.5e-9, 6e-9, 7e-9, 8e-9, 9e-9])
    assert measure.read_window(str(tmp_path))["margin_worst_ns"] == pytest.approx(1.5, abs=0.01)


def test_read_window_wrong_latch_in_both_orders(tmp_path):
    for code in (3, 7):
        write_window_case(tmp_path / "read_window.dat", STROBES, wrong=(code,))
        figures = measure.read_window(str(tmp_path))
        assert figures[f"latched_code{code}"] == 0
        assert figures["latched_worst"] == 0
        assert sum(figures[f"latched_code{other}"] for _, other, _, _ in measure.WINDOW_READS) == 4
        assert figures["ratio"] == measure.FAIL


def test_read_window_strobe_ahead_of_read_is_negative(tmp_path):
    write_window_case(tmp_path / "read_window.dat", [2e-9] + STROBES[1:], wrong=(3,))
    figures = measure.read_window(str(tmp_path))
    assert figures["margin_code3_ns"] == pytest.approx(-1.0, abs=0.01)
    assert figures["latched_code3"] == 0


def test_read_window_strobe_held_low_fails(tmp_path):
    write_window_case(tmp_path / "read_window.dat", STROBES, strobe_low=True)
    figures = measure.read_window(str(tmp_path))
    assert figures["latched_worst"] == 0
    assert figures["margin_worst_ns"] == measure.FAIL
    assert all(figures[f"latched_code{code}"] == 0 for _, code, _, _ in measure.WINDOW_READS)


def test_read_window_never_tripped_leak_is_capped(tmp_path):
    write_window_case(tmp_path / "read_window.dat", STROBES, leak_at=None)
    figures = measure.read_window(str(tmp_path))
    assert figures["leak_capped"] == 1
    due = measure.WINDOW_READS[-1][0]
    assert figures["ratio"] == pytest.approx((WINDOW_END - due + WORD_LINE_LEAD) / (3e-9 + WORD_LINE_LEAD),
                                             rel=1e-3)


def test_read_window_read_zero_never_trips_fails(tmp_path):
    write_window_case(tmp_path / "read_window.dat", STROBES, read_at=2e-6)
    with pytest.raises(measure.MeasureError):
        measure.read_window(str(tmp_path))


def test_read_window_stuck_cell_fails(tmp_path):
    write_window_case(tmp_path / "read_window.dat", STROBES, stuck_row0=True)
    with pytest.raises(measure.MeasureError):
        measure.read_window(str(tmp_path))


def test_read_window_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_window(str(tmp_path))
    write_window_case(tmp_path / "read_window.dat", STROBES, vectors=14)
    with pytest.raises(measure.MeasureError):
        measure.read_window(str(tmp_path))
