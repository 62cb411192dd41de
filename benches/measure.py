#!/usr/bin/env python3
"""Figures of the Kalvault benches, read from the data that each deck writes with wrdata."""

import bisect
import math
import os
import sys

FAIL = -1.0


class MeasureError(Exception):
    pass


def read_wrdata(path, vectors):
    """Columns of a wrdata file: the scale, then one array per vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * vectors}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise MeasureError(f"{path}:{number}: nan or inf")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    scale = [row[0] for row in rows]
    return scale, [[row[2 * k + 1] for row in rows] for k in range(vectors)]


def margin_before_loss(sweep, node_a, node_b, a_high):
    """Largest sweep value, walking in sweep order, at which the state (node_a above node_b)
    still equals a_high, before the first point where it is lost.

    None when the state is wrong at the first point or is never lost: both mean the
    sweep could not decide.
    """
    held = [(a > b) == a_high for a, b in zip(node_a, node_b)]
    if not held[0]:
        return None
    for index, state in enumerate(held):
        if not state:
            return sweep[index - 1]
    return None


def first_loss(sweep, node_a, node_b, a_high):
    """First sweep value at which the state (node_a above node_b equals a_high) is lost,
    walking in sweep order. None when it is lost at the first point or never."""
    held = [(a > b) == a_high for a, b in zip(node_a, node_b)]
    if not held[0]:
        return None
    for index, state in enumerate(held):
        if not state:
            return sweep[index]
    return None


def worst(values):
    """Smallest margin, or None when any case could not be decided."""
    if not values or any(value is None for value in values):
        return None
    return min(values)


def in_mv(value):
    return FAIL if value is None else round(1000.0 * value, 2)


def sample_at(scale, values, times):
    """Values at fixed times, linear between the points the simulator kept."""
    if min(times) < scale[0] or max(times) > scale[-1]:
        raise MeasureError("sample time outside the simulated span")
    samples = []
    for time in times:
        index = min(max(bisect.bisect_right(scale, time) - 1, 0), len(scale) - 2)
        span = scale[index + 1] - scale[index]
        share = 0.0 if span <= 0 else (time - scale[index]) / span
        samples.append(values[index] + share * (values[index + 1] - values[index]))
    return samples


# hold_snm: four cells, stored 1 then stored 0, bitlines parked then pulled by a write elsewhere
HOLD_CASES = [("hold1_parked", False), ("hold1_blb_low", False), ("hold0_parked", True), ("hold0_bl_low", True)]
HOLD_SAMPLE_S = 0.05


def hold_snm(folder):
    time, nodes = read_wrdata(os.path.join(folder, "hold_snm.dat"), 1 + 2 * len(HOLD_CASES))
    count = int(time[-1] / HOLD_SAMPLE_S + 1e-9)
    if count < 10:
        raise MeasureError("hold_snm.dat: the noise ramp is too short")
    times = [HOLD_SAMPLE_S * k for k in range(count + 1)]
    noise = sample_at(time, nodes[0], times)
    margins = []
    for index, (name, q_high) in enumerate(HOLD_CASES):
        q = sample_at(time, nodes[1 + 2 * index], times)
        qb = sample_at(time, nodes[2 + 2 * index], times)
        margin = margin_before_loss(noise, q, qb, q_high)
        print(f"{name}_mv = {in_mv(margin)}")
        margins.append(margin)
    return {"snm_mv": in_mv(worst(margins))}


# write_margin: write 0 over a stored 1 and write 1 over a stored 0, each a bisection of the noise
# judged after the write, first with the word line at vddh and then at vdd, and the DC criterion
WRITE_CASES = [("write0", False), ("write1", True)]
WRITE_SEARCHES = [("", "wm_mv"), ("wl_vdd_", "wm_wl_vdd_mv")]
WRITE_TRIAL_HEADER = "search case vn supply q_before qb_before q_mid qb_mid q_end qb_end"


def write_trials(path):
    """Rows of the bisections' record: search, case, noise, supply and the cell's q and qb before
    the write, midway through the settle and at its end."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or " ".join(lines[0]) != WRITE_TRIAL_HEADER:
        raise MeasureError(f"{path}: no header line")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(lines[0]):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(lines[0])}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan or inf")
        if values[0] not in (0, 1) or values[1] not in (0, 1):
            raise MeasureError(f"{path}:{number}: no such search or case")
        rows.append((int(values[0]), int(values[1]), *values[2:]))
    return rows


def write_outcome(case, supply, levels):
    """True when the write left the new bit, False when the old one stayed, None when the cell
    did not hold the old bit before the write or the state is unclear or moved after the write."""
    # the stored bit is the level of qb, so a write of 1 starts from q high
    new = int(WRITE_CASES[case][1])
    before, mid, end = (stored_bit(levels[k], levels[k + 1], supply) for k in (0, 2, 4))
    if before != 1 - new or end is None or mid != end:
        return None
    return end == new


def bisection_margin(trials):
    """Largest noise that was written, below every noise that was not. None when a trial is
    undecided, when either side is missing or when they overlap."""
    if not trials or any(written is None for _, written in trials):
        return None
    passed = [noise for noise, written in trials if written]
    failed = [noise for noise, written in trials if not written]
    if not passed or not failed or max(passed) >= min(failed):
        return None
    return max(passed)


def write_margin(folder):
    rows = write_trials(os.path.join(folder, "write_margin.trials"))
    if not rows or len({row[3] for row in rows}) != 1:
        raise MeasureError("write_margin.trials: no trials, or trials at different supplies")
    outcomes = [(search, case, noise, write_outcome(case, supply, levels))
                for search, case, noise, supply, *levels in rows]
    undecided = sum(1 for *_, written in outcomes if written is None)
    figures = {}
    for search, (prefix, figure) in enumerate(WRITE_SEARCHES):
        margins = []
        for case, (name, _) in enumerate(WRITE_CASES):
            trials = [(noise, written) for s, c, noise, written in outcomes if (s, c) == (search, case)]
            # A search cut short by an undecided trial fails below; any other gap is a broken run.
            if not trials and not undecided:
                raise MeasureError(f"write_margin.trials: no trials of {prefix}{name}")
            margin = bisection_margin(trials)
            figures[f"{prefix}{name}_mv"] = in_mv(margin)
            margins.append(margin)
        figures[figure] = in_mv(worst(margins))
    figures["undecided_trials"] = undecided
    if undecided:
        figures["wm_mv"] = FAIL

    # the DC criterion, word line on, swept downwards from reversed drive
    sweep, nodes = read_wrdata(os.path.join(folder, "write_margin_dc.dat"), 2 * len(WRITE_CASES))
    if sweep[0] < sweep[-1]:
        raise MeasureError("write_margin_dc.dat: the noise must be swept downwards")
    margins = []
    for case, (name, q_high_before) in enumerate(WRITE_CASES):
        margin = first_loss(sweep, nodes[2 * case], nodes[2 * case + 1], q_high_before)
        figures[f"dc_{name}_mv"] = in_mv(margin)
        margins.append(margin)
    figures["wm_dc_mv"] = in_mv(worst(margins))
    return figures


# end_of_write: row 0 written 0 over a held 1 in the first cycle, row 1 written 1 over a held 0 in
# the second, each read again in the next cycle and at the end of the run
END_OF_WRITE_CASES = (
    # name, row, rising clock edge that ends the write, reading in the next cycle, bit written
    ("write0", 0, 100e-9, 190e-9, 0),
    ("write1", 1, 200e-9, 290e-9, 1),
)
END_OF_WRITE_VECTORS = 10
END_OF_WRITE_BEFORE_S = 60e-9
END_OF_WRITE_WINDOW_S = 20e-9


def in_ps(value):
    return FAIL if value is None else round(value * 1e12, 1)


def end_of_write(folder):
    """Whether each write kept its new bit, and how close the end of the write came to losing it:
    the smallest difference between the cell's nodes, taken the way of the new bit, from the clock
    edge that ends the write through the window after it."""
    time, nodes = read_wrdata(os.path.join(folder, "end_of_write.dat"), END_OF_WRITE_VECTORS)
    vdd, clock, word_lines, bitlines = nodes[0], nodes[1], nodes[2:4], nodes[4:6]
    cells = ((nodes[6], nodes[7]), (nodes[8], nodes[9]))
    supply, logic = vdd[-1], max(clock)
    figures, kept_all, margins = {}, [], []
    for name, row, edge, reading, bit in END_OF_WRITE_CASES:
        q, qb = cells[row]
        held = stored_bit(*sample_at(time, q, [edge - END_OF_WRITE_BEFORE_S]),
                          *sample_at(time, qb, [edge - END_OF_WRITE_BEFORE_S]), supply)
        if held != 1 - bit:
            raise MeasureError(f"end_of_write.dat: row {row} did not hold {1 - bit} before its write")
        after = [stored_bit(q_level, qb_level, supply) for q_level, qb_level
                 in zip(sample_at(time, q, [reading, time[-1]]), sample_at(time, qb, [reading, time[-1]]))]
        kept = int(after == [bit, bit])

        window = [k for k, t in enumerate(time) if edge <= t <= edge + END_OF_WRITE_WINDOW_S]
        if len(window) < 10:
            raise MeasureError(f"end_of_write.dat: too few time points after the edge at {edge:.3g} s")
        way = 1 if bit else -1
        margin = min(way * (qb[k] - q[k]) for k in window)
        # the node just written low, which the restored bitline pulls back up
        written_low = qb if bit == 0 else q
        pulled = max(written_low[k] for k in window)

        # bitline restored (blb after a 0, bl after a 1) against the word line's fall
        restored = crossing(time, bitlines[1 - bit], supply / 2, True, edge - 1e-9, edge + 5e-9)
        fallen = crossing(time, word_lines[row], logic / 2, False, edge - 1e-9, edge + 5e-9)
        lead = None if restored is None or fallen is None else fallen - restored

        figures[f"{name}_kept"] = kept
        figures[f"{name}_margin_mv"] = in_mv(margin)
        figures[f"{name}_pulled_mv"] = in_mv(pulled)
        figures[f"{name}_lead_ps"] = in_ps(lead)
        kept_all.append(kept)
        margins.append(margin)
    figures["kept"] = min(kept_all)
    figures["margin_mv"] = in_mv(worst(margins))
    return figures


def crossing(scale, values, level, rising, start, stop=math.inf):
    """First time in (start, stop] at which the trace crosses level in the given direction,
    or None."""
    for index in range(max(bisect.bisect_right(scale, start), 1), len(scale)):
        if scale[index - 1] > stop:
            return None
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            time = scale[index - 1] + share * (scale[index] - scale[index - 1])
            if start < time <= stop:
                return time
    return None


# read_window: row 0 of both columns written and then read at each trim code, the last read
# held as the leakage case
WINDOW_READS = (
    # word line due, trim code, row 0 of columns a and b, rows 1 to 15 of a and b
    (350e-9, 3, (0, 1), (1, 1)),
    (550e-9, 4, (1, 0), (1, 1)),
    (750e-9, 5, (0, 1), (1, 1)),
    (950e-9, 6, (1, 0), (1, 1)),
    (1250e-9, 7, (0, 1), (1, 0)),
)
WINDOW_VECTORS = 15
LOW_PHASE_S = 50e-9
SETTLE_S = 2e-9


def stored_bit(q, qb, supply):
    """The bit a cell holds (the level of qb), or None when q and qb are too close to tell."""
    if abs(qb - q) < supply / 4:
        return None
    return int(qb > q)


def logic_level(value, supply):
    """1 above 0.8 of the supply, 0 below 0.2 of it, otherwise None."""
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    return None


def in_ns(value):
    return FAIL if value is None else round(value * 1e9, 3)


def read_window(folder):
    time, nodes = read_wrdata(os.path.join(folder, "read_window.dat"), WINDOW_VECTORS)
    vdd, rwl, strobe = nodes[0:3]
    sense, data = nodes[3:5], nodes[5:7]
    row0 = ((nodes[7], nodes[8]), (nodes[9], nodes[10]))
    row15 = ((nodes[11], nodes[12]), (nodes[13], nodes[14]))
    supply = vdd[-1]
    figures = {}
    margins, latched = [], []

    for due, code, values, background in WINDOW_READS:
        before = due - SETTLE_S
        done = due + LOW_PHASE_S - SETTLE_S
        for column in range(2):
            cells = ((row0[column], values[column]), (row15[column], background[column]))
            for (q, qb), wanted in cells:
                held = stored_bit(*sample_at(time, q, [before]), *sample_at(time, qb, [before]), supply)
                if held != wanted:
                    raise MeasureError(f"read_window.dat: column {'ab'[column]} did not hold {wanted} "
                                       f"before the read at code {code}")
        start = crossing(time, rwl, supply / 2, True, due - 5e-9, due + 5e-9)
        if start is None:
            raise MeasureError(f"read_window.dat: the read word line did not rise for code {code}")

        # latched data, from levels at fixed times
        strobe_levels = [logic_level(value, supply) for value in sample_at(time, strobe, [before, done])]
        right = strobe_levels == [0, 1] and all(
            logic_level(sample_at(time, data[column], [done])[0], supply) == values[column]
            for column in range(2))

        # read-0 sense transition to the strobe
        zero = values.index(0)
        sensed = crossing(time, sense[zero], supply / 2, True, start, done)
        strobed = crossing(time, strobe, supply / 2, True, start, done)
        margin = None if sensed is None or strobed is None else strobed - sensed
        figures[f"margin_code{code}_ns"] = in_ns(margin)
        figures[f"latched_code{code}"] = int(right)

        # Both from the word line, so that the margin's spread splits into the delay line's own
        # and the read's.
        figures[f"strobe_code{code}_ns"] = in_ns(None if strobed is None else strobed - start)
        figures[f"read0_code{code}_ns"] = in_ns(None if sensed is None else sensed - start)
        margins.append(margin)
        latched.append(int(right))
    figures["margin_worst_ns"] = in_ns(worst(margins))
    figures["latched_worst"] = min(latched)

    # ratio, from the last read
    one = 1 - zero
    if max(sample_at(time, sense[zero], [start])[0], sample_at(time, sense[one], [start])[0]) > supply / 2:
        raise MeasureError("read_window.dat: a sense stage was already tripped when the read began")
    read_zero = crossing(time, sense[zero], supply / 2, True, start)
    if read_zero is None:
        raise MeasureError("read_window.dat: the read of 0 never tripped its sense stage")
    leak = crossing(time, sense[one], supply / 2, True, start)
    capped = leak is None
    leak_time = (time[-1] if capped else leak) - start
    read_time = read_zero - start
    figures["t_read0_ns"] = round(read_time * 1e9, 4)
    figures["t_leak_ns"] = round(leak_time * 1e9, 2)
    figures["leak_capped"] = int(capped)
    # A window in which some code latches a read wrong is no window, so the ratio fails with it.
    figures["ratio"] = round(leak_time / read_time, 3) if min(latched) else FAIL
    return figures


BENCHES = {"hold_snm": hold_snm, "write_margin": write_margin, "read_window": read_window,
           "end_of_write": end_of_write}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
