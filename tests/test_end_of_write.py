import bisect
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

VDD = 0.72
VDDH = 1.8
STOP = 1e-6


def trace(time, corners):
    """Piecewise-linear trace through (time, value) corners, flat outside them."""
    stamps = [t for t, _ in corners]
    values = []
    for t in time:
        index = bisect.bisect_right(stamps, t)
        if index == 0:
            values.append(corners[0][1])
        elif index == len(corners):
            values.append(corners[-1][1])
        else:
            (t0, v0), (t1, v1) = corners[index - 1], corners[index]
            values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values


def time_points():
    """Coarse through the cycles, 1 ps from each edge that ends a write through 1 ns after it."""
    points = {round(k * 0.5e-9, 15) for k in range(int(STOP / 0.5e-9) + 1)}
    for edge in (100e-9, 200e-9):
        points |= {round(edge - 0.1e-9 + k * 1e-12, 15) for k in range(1100)}
    return sorted(points)


def write_case(folder, pulled=(0.30, 0.28), lead=(70e-12, 72e-12), lost=(False, False), held=(1, 0),
               vectors=10):
    """end_of_write.dat: row 0 takes a 0 at 51 ns, row 1 a 1 at 151 ns. At each write's end the
    node just written low rises to pulled for 30 ps, and its bitline leads the word line's fall by
    lead. A lost write goes back to the old bit 0.1 ns after the word line falls."""
    time = time_points()
    clock = trace(time, [(0, VDDH), (50e-9, VDDH), (50.2e-9, 0), (100e-9, 0), (100.2e-9, VDDH),
                         (150e-9, VDDH), (150.2e-9, 0), (200e-9, 0), (200.2e-9, VDDH), (250e-9, VDDH),
                         (250.2e-9, 0)])
    columns = [[VDD] * len(time), clock]
    word_lines, bitlines, cells = [], {}, []
    for row, (start, edge) in enumerate(((50e-9, 100e-9), (150e-9, 200e-9))):
        fall = edge + 0.3e-9
        word_lines.append(trace(time, [(0, 0), (start + 0.5e-9, 0), (start + 0.8e-9, VDDH),
                                       (fall - 0.05e-9, VDDH), (fall + 0.05e-9, 0)]))
        # blb carries the write of 0 (row 0), bl the write of 1 (row 1)
        rise = fall - lead[row]
        bitlines[1 - row] = trace(time, [(0, VDD), (start + 0.5e-9, VDD), (start + 0.7e-9, 0),
                                         (rise - 0.01e-9, 0), (rise + 0.01e-9, VDD)])
        old_high, new_high = (("qb", "q") if row == 0 else ("q", "qb"))
        low = pulled[row]
        # the node written high and the node written low
        written = {new_high: [(0, 0), (start + 1e-9, 0), (start + 1.2e-9, VDD)],
                   old_high: [(0, VDD), (start + 1e-9, VDD), (start + 1.2e-9, 0), (fall, 0),
                              (fall + 0.01e-9, low), (fall + 0.04e-9, low), (fall + 0.05e-9, 0)]}
        if lost[row]:
            written[new_high] += [(fall + 0.05e-9, VDD), (fall + 0.15e-9, 0)]
            written[old_high] = written[old_high][:-1] + [(fall + 0.1e-9, VDD)]
        if held[row] != (1 if row == 0 else 0):
            written = {"q": [(0, VDD), (STOP, VDD)], "qb": [(0, 0), (STOP, 0)]} if row == 0 else \
                {"q": [(0, 0), (STOP, 0)], "qb": [(0, VDD), (STOP, VDD)]}
        cells.append((trace(time, written["q"]), trace(time, written["qb"])))
    columns += word_lines + [bitlines[0], bitlines[1]]
    for q, qb in cells:
        columns += [q, qb]
    with open(folder / "end_of_write.dat", "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {column[index]:.6e}" for column in columns[:vectors]) + "\n")


def test_end_of_write_known_answer(tmp_path):
    write_case(tmp_path)
    figures = measure.end_of_write(str(tmp_path))
    assert figures["write0_kept"] == figures["write1_kept"] == figures["kept"] == 1
    assert figures["write0_margin_mv"] == pytest.approx(1000 * (VDD - 0.30), abs=0.5)
    assert figures["write1_margin_mv"] == pytest.approx(1000 * (VDD - 0.28), abs=0.5)
    assert figures["write0_pulled_mv"] == pytest.approx(300.0, abs=0.5)
    assert figures["write0_lead_ps"] == pytest.approx(70.0, abs=2)
    assert figures["write1_lead_ps"] == pytest.approx(72.0, abs=2)
    assert figures["margin_mv"] == figures["write0_margin_mv"]


def test_end_of_write_worst_in_both_orders(tmp_path):
    write_case(tmp_path, pulled=(0.20, 0.31))
    assert measure.end_of_write(str(tmp_path))["margin_mv"] == pytest.approx(1000 * (VDD - 0.31), abs=0.5)
    write_case(tmp_path, pulled=(0.33, 0.25))
    assert measure.end_of_write(str(tmp_path))["margin_mv"] == pytest.approx(1000 * (VDD - 0.33), abs=0.5)


def test_end_of_write_lost_write_is_seen_in_both_rows(tmp_path):
    for lost in ((True, False), (False, True)):
        write_case(tmp_path, pulled=(0.45, 0.45), lost=lost)
        figures = measure.end_of_write(str(tmp_path))
        row = lost.index(True)
        assert figures[f"write{row}_kept"] == 0
        assert figures[f"write{1 - row}_kept"] == 1
        assert figures["kept"] == 0
        assert figures[f"write{row}_margin_mv"] < 0
        assert figures["margin_mv"] < 0


def test_end_of_write_bitline_after_the_word_line_is_a_negative_lead(tmp_path):
    write_case(tmp_path, lead=(-40e-12, 72e-12))
    assert measure.end_of_write(str(tmp_path))["write0_lead_ps"] == pytest.approx(-40.0, abs=2)


def test_end_of_write_cell_not_holding_the_old_bit_fails(tmp_path):
    write_case(tmp_path, held=(0, 0))
    with pytest.raises(measure.MeasureError):
        measure.end_of_write(str(tmp_path))


def test_end_of_write_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.end_of_write(str(tmp_path))
    write_case(tmp_path, vectors=9)
    with pytest.raises(measure.MeasureError):
        measure.end_of_write(str(tmp_path))
