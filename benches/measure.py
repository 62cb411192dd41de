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


# write_margin: write 0 from a stored 1, write 1 from a stored 0, noise swept downwards
WRITE_CASES = [("write0", False), ("write1", True)]


def write_margin(folder):
    sweep, nodes = read_wrdata(os.path.join(folder, "write_margin.dat"), 2 * len(WRITE_CASES))
    if sweep[0] < sweep[-1]:
        raise MeasureError("write_margin.dat: the noise must be swept downwards")
    margins = []
    for index, (name, q_high_before) in enumerate(WRITE_CASES):
        margin = first_loss(sweep, nodes[2 * index], nodes[2 * index + 1], q_high_before)
        print(f"{name}_mv = {in_mv(margin)}")
        margins.append(margin)
    return {"wm_mv": in_mv(worst(margins))}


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


BENCHES = {"hold_snm": hold_snm, "write_margin": write_margin, "read_window": read_window}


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
