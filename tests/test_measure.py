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


# write margin: bisections judged after the write, and the DC criterion beside them

WRITE_SUPPLY = 0.72


def cell_levels(bit, supply=WRITE_SUPPLY):
    """q and qb of a cell holding bit (the level of qb), or of one stuck midway for None."""
    if bit is None:
        return (supply / 2, supply / 2)
    return (0.0, supply) if bit else (supply, 0.0)


def write_trial(search, case, noise, boundary, moved_after=None, before=None):
    """One trial row: the write takes below the boundary. moved_after flips the state between the
    mid and the end reading, and before sets the bit held before the write."""
    old = 1 - case
    after = case if noise < boundary else old
    end = (1 - after) if moved_after else after
    held = old if before is None else before
    return (search, case, noise, WRITE_SUPPLY, *cell_levels(held), *cell_levels(after), *cell_levels(end))


def bisection_rows(search, case, boundary, steps=9):
    rows = [write_trial(search, case, 0.0, boundary)]
    if boundary <= 0:
        return rows
    low, high = 0.0, WRITE_SUPPLY
    for _ in range(steps):
        noise = (low + high) / 2
        rows.append(write_trial(search, case, noise, boundary))
        if noise < boundary:
            low = noise
        else:
            high = noise
    return rows


def write_margin_case(folder, boundaries, rows=None, dc=(0.3575, 0.36), dc_sweep=None, header=None):
    """Trials of both searches with write0 and write1 written below the given noise, and a DC
    sweep losing the old state at the given noise."""
    if rows is None:
        rows = [row for search in (0, 1) for case in (0, 1)
                for row in bisection_rows(search, case, boundaries[search][case], steps=(9, 6)[search])]
    lines = [header or measure.WRITE_TRIAL_HEADER]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in rows]
    (folder / "write_margin.trials").write_text("\n".join(lines) + "\n")
    sweep = dc_sweep or [WRITE_SUPPLY - 0.0025 * k for k in range(289)]
    columns = []
    for case, flip in enumerate(dc):
        old, new = cell_levels(1 - case), cell_levels(case)
        levels = [old if noise > flip + 1e-9 else new for noise in sweep]
        columns += [[level[0] for level in levels], [level[1] for level in levels]]
    write_columns(folder / "write_margin_dc.dat", sweep, columns)


def bisected(boundary, steps=9):
    """The largest written noise that the bench's bisection reaches for a boundary, in mV."""
    low, high = 0.0, WRITE_SUPPLY
    for _ in range(steps):
        noise = (low + high) / 2
        low, high = (noise, high) if noise < boundary else (low, noise)
    return pytest.approx(1000 * low, abs=0.01)


def test_write_margin_known_answer(tmp_path):
    write_margin_case(tmp_path, ((0.365, 0.349), (0.175, 0.169)))
    figures = measure.write_margin(str(tmp_path))
    assert figures["write0_mv"] == bisected(0.365)
    assert figures["write1_mv"] == bisected(0.349)
    assert figures["wm_mv"] == bisected(0.349)
    assert 347.0 < figures["wm_mv"] < 349.0
    assert figures["wl_vdd_write0_mv"] == bisected(0.175, steps=6)
    assert figures["wm_wl_vdd_mv"] == bisected(0.169, steps=6)
    assert figures["undecided_trials"] == 0
    assert figures["dc_write0_mv"] == 357.5
    assert figures["wm_dc_mv"] == 357.5


def test_write_margin_worst_in_both_orders(tmp_path):
    write_margin_case(tmp_path, ((0.30, 0.349), (0.12, 0.175)), dc=(0.36, 0.3575))
    figures = measure.write_margin(str(tmp_path))
    assert figures["wm_mv"] == figures["write0_mv"] == bisected(0.30)
    assert figures["wm_wl_vdd_mv"] == figures["wl_vdd_write0_mv"] == bisected(0.12, steps=6)
    assert figures["wm_dc_mv"] == figures["dc_write1_mv"] == 357.5


def test_write_margin_lost_at_zero_noise_fails_that_search(tmp_path):
    write_margin_case(tmp_path, ((0.365, 0.349), (0.0, 0.169)))
    figures = measure.write_margin(str(tmp_path))
    assert figures["wl_vdd_write0_mv"] == measure.FAIL
    assert figures["wm_wl_vdd_mv"] == measure.FAIL
    assert figures["wm_mv"] == bisected(0.349)


def test_write_margin_undecided_trial_fails_the_sample(tmp_path):
    rows = bisection_rows(0, 0, 0.365) + bisection_rows(0, 1, 0.349)
    rows += bisection_rows(1, 0, 0.175) + bisection_rows(1, 1, 0.169)
    rows[3] = rows[3][:8] + cell_levels(None)
    write_margin_case(tmp_path, None, rows=rows)
    figures = measure.write_margin(str(tmp_path))
    assert figures["undecided_trials"] == 1
    assert figures["wm_mv"] == measure.FAIL


def test_write_margin_state_moving_after_the_mid_reading_fails(tmp_path):
    rows = bisection_rows(0, 0, 0.365) + bisection_rows(1, 0, 0.175) + bisection_rows(1, 1, 0.169)
    rows += [write_trial(0, 1, 0.0, 0.349), write_trial(0, 1, 0.36, 0.349),
             write_trial(0, 1, 0.18, 0.349, moved_after=True)]
    write_margin_case(tmp_path, None, rows=rows)
    assert measure.write_margin(str(tmp_path))["wm_mv"] == measure.FAIL


def test_write_margin_cell_not_holding_the_old_bit_fails(tmp_path):
    rows = bisection_rows(0, 1, 0.349) + bisection_rows(1, 0, 0.175) + bisection_rows(1, 1, 0.169)
    rows += [write_trial(0, 0, noise, 0.365, before=0) for noise in (0.0, 0.36, 0.54)]
    write_margin_case(tmp_path, None, rows=rows)
    assert measure.write_margin(str(tmp_path))["wm_mv"] == measure.FAIL


def test_write_margin_stuck_cell_fails(tmp_path):
    # a cell stuck in the new state is written at every noise, one stuck in the old at none
    stuck_new = [write_trial(0, 0, noise, 1.0) for noise in (0.0, 0.36, 0.54, 0.63)]
    rows = stuck_new + bisection_rows(0, 1, 0.349) + bisection_rows(1, 0, 0.175) + bisection_rows(1, 1, 0.169)
    write_margin_case(tmp_path, None, rows=rows)
    figures = measure.write_margin(str(tmp_path))
    assert figures["write0_mv"] == measure.FAIL
    assert figures["wm_mv"] == measure.FAIL
    write_margin_case(tmp_path, ((0.365, 0.0), (0.175, 0.169)))
    assert measure.write_margin(str(tmp_path))["wm_mv"] == measure.FAIL


def test_write_margin_overlapping_trials_fail():
    assert measure.bisection_margin([(0.1, True), (0.3, False), (0.2, True)]) == 0.2
    assert measure.bisection_margin([(0.1, True), (0.2, False), (0.3, True)]) is None
    assert measure.bisection_margin([(0.1, True), (0.2, None), (0.3, False)]) is None
    assert measure.bisection_margin([]) is None


def test_write_margin_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.write_margin(str(tmp_path))
    boundaries = ((0.365, 0.349), (0.175, 0.169))
    write_margin_case(tmp_path, boundaries, header="search case vn")
    with pytest.raises(measure.MeasureError):
        measure.write_margin(str(tmp_path))
    write_margin_case(tmp_path, boundaries)
    path = tmp_path / "write_margin.trials"
    lines = path.read_text().splitlines()
    for garbled in (lines[3].rsplit(" ", 1)[0], lines[3].replace(" 0.72 ", " x "), "2" + lines[3][1:]):
        path.write_text("\n".join(lines[:3] + [garbled] + lines[4:]) + "\n")
        with pytest.raises(measure.MeasureError):
            measure.write_margin(str(tmp_path))
    # a search that left no trials, with nothing undecided
    rows = bisection_rows(0, 0, 0.365) + bisection_rows(0, 1, 0.349)
    write_margin_case(tmp_path, None, rows=rows)
    with pytest.raises(measure.MeasureError):
        measure.write_margin(str(tmp_path))
    write_margin_case(tmp_path, boundaries, dc_sweep=[0.0025 * k for k in range(289)])
    with pytest.raises(measure.MeasureError):
        measure.write_margin(str(tmp_path))
    write_margin_case(tmp_path, boundaries)
    (tmp_path / "write_margin_dc.dat").unlink()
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


def test_read_window_strobe_and_read_zero_from_word_line(tmp_path):
    write_window_case(tmp_path / "read_window.dat", STROBES, read_at=2.5e-9)
    figures = measure.read_window(str(tmp_path))
    lead = WORD_LINE_LEAD * 1e9
    for (_, code, _, _), strobe in zip(measure.WINDOW_READS, STROBES):
        assert figures[f"strobe_code{code}_ns"] == pytest.approx(strobe * 1e9 + lead, abs=0.01)
        assert figures[f"read0_code{code}_ns"] == pytest.approx(2.5 + lead, abs=0.01)
        assert figures[f"strobe_code{code}_ns"] - figures[f"read0_code{code}_ns"] == pytest.approx(
            figures[f"margin_code{code}_ns"], abs=0.002)


def test_read_window_strobe_held_low_fails(tmp_path):
    write_window_case(tmp_path / "read_window.dat", STROBES, strobe_low=True)
    figures = measure.read_window(str(tmp_path))
    assert figures["latched_worst"] == 0
    assert figures["margin_worst_ns"] == measure.FAIL
    assert all(figures[f"latched_code{code}"] == 0 for _, code, _, _ in measure.WINDOW_READS)
    assert all(figures[f"strobe_code{code}_ns"] == measure.FAIL for _, code, _, _ in measure.WINDOW_READS)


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
