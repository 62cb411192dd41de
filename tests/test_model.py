import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from macro import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.8
VDDH = 1.8
STEP = 0.02e-9


# synthetic block run

def ramp(time, at, low, high, length=0.1e-9):
    if time <= at:
        return low
    if time >= at + length:
        return high
    return low + (high - low) * (time - at) / length


def edges(time, points, low, high):
    """A level that moves between low and high at each (time, rising) in points."""
    level = low
    for at, rising in points:
        if time > at:
            level = ramp(time, at, low, high) if rising else ramp(time, at, high, low)
    return level


# strobe at code c crosses vdd/2 STROBE0 + c * UNIT after the clock's fall, and the RBL's
# leakage and ramp-down current are those of 20 fF
STROBE0 = 1.0e-9
UNIT = 0.1e-9
LEAK = 2e-9


def block_waves():
    stop = model.STOP
    count = int(round(stop / STEP)) + 1
    scale = [k * STEP for k in range(count)]
    read0, read1, setup = model.READ0_AT, model.READ1_AT, model.SETUP_AT

    def wave(function):
        return [function(t) for t in scale]

    waves = {
        "v(clk)": wave(lambda t: edges(t, [(read0 - 50e-9, True), (read0, False),
                                           (read1 - 50e-9, True), (read1, False)], 0.0, VDDH)),
        "v(rsel)": wave(lambda t: 0.0),
        "v(rwl0)": wave(lambda t: edges(t, [(read0 + 0.25e-9, True)], 0.0, VDD)),
        "v(xsense_a.sense)": wave(lambda t: edges(t, [(read0 + 0.55e-9, True)], 0.0, VDD)),
        "v(q_a)": wave(lambda t: edges(t, [(read0 + 3e-9, False), (read1 + 2.9e-9, True)], 0.0, VDD)),
        "v(xsetup.sense)": wave(lambda t: edges(t, [(setup + 1.0e-9, True)], 0.0, VDD)),
        "v(xsetup.master_b)": wave(lambda t: ramp(t, setup + 1.3e-9, VDD, 0.0)),
        "v(xtrip.sense)": wave(lambda t: edges(t, [(600e-9, True)], 0.0, VDD)),
        "v(rbl_trip)": wave(lambda t: VDD * (1 - t / stop)),
        "i(vrbl)": wave(lambda t: -LEAK + (20e-15 * VDD / model.RAMP_S
                                           if model.RAMP_START < t < model.RAMP_START + model.RAMP_S else 0.0)),
    }
    for code in range(8):
        waves[f"v(start{code})"] = wave(lambda t: 0.0)
        delay = STROBE0 + code * UNIT
        # the ramp is 0.1 ns long, so vdd/2 is crossed 0.05 ns after it starts
        points = [(read1 + 0.05e-9 + delay - 0.05e-9, True)]
        if code == 7:
            points = [(read0 + 2.0e-9, True), (read0 + 20e-9, False)] + points
        waves[f"v(strobe{code})"] = wave(lambda t, points=points: edges(t, points, 0.0, VDD))
    return scale, waves


def test_measure_blocks_known_answers():
    scale, waves = block_waves()
    values, extra = model.measure_blocks(scale, waves, VDD, VDDH)
    # the clock crosses vddh/2 0.05 ns after its fall starts, each edge above halfway too
    assert values["T_WL"] == pytest.approx(0.25, abs=0.01)
    assert values["T_READ0"] == pytest.approx(0.30, abs=0.01)
    assert values["T_STROBE0"] == pytest.approx(STROBE0 * 1e9, abs=0.01)
    assert values["T_UNIT"] == pytest.approx(UNIT * 1e9, abs=0.002)
    assert values["T_SETUP"] == pytest.approx(0.30, abs=0.01)
    assert values["T_CQ"] == pytest.approx(1.2, abs=0.01)
    assert values["I_LEAK"] == pytest.approx(LEAK * 1e9, rel=0.01)
    # 20 fF from vdd down to the switching point
    trip = VDD * (1 - 600.05e-9 / model.STOP)
    assert values["Q_TRIP"] == pytest.approx(20 * (VDD - trip), rel=0.02)
    assert extra["t_cq_fall_ns"] == pytest.approx(1.0, abs=0.01)
    assert extra["t_cq_rise_ns"] == pytest.approx(1.2, abs=0.01)


def test_measure_blocks_missing_edge_fails():
    scale, waves = block_waves()
    waves["v(strobe3)"] = [0.0] * len(scale)
    with pytest.raises(MeasureError):
        model.measure_blocks(scale, waves, VDD, VDDH)


# fit and integrals

def test_line_fit_known_line_and_residual():
    offset, slope, residual = model.line_fit([1.0 + 0.5 * code for code in range(8)])
    assert (offset, slope, residual) == (pytest.approx(1.0), pytest.approx(0.5), pytest.approx(0.0, abs=1e-12))
    bent = [1.0 + 0.5 * code for code in range(8)]
    bent[7] += 0.4
    assert model.line_fit(bent)[2] > 0.1
    with pytest.raises(MeasureError):
        model.line_fit([1.0])


def test_integral_and_mean_of_a_known_current():
    scale = [k * 1e-9 for k in range(101)]
    values = [2e-9 * t / 1e-9 for t in scale]
    assert model.integral(scale, values, 0.0, 10e-9) == pytest.approx(1e-16)
    assert model.mean_over(scale, [3.0] * len(scale), 10e-9, 20e-9) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        model.integral(scale, values, 50e-9, 200e-9)


# comparison

def test_error_pct_either_side():
    assert model.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert model.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert model.error_pct(1.0, None) is None



def model_report(**changes):
    lines = {"model_t_read0_ns": "0.5", "model_t_leak_ns": "1000", "model_ratio": "2000"}
    lines.update({f"model_t_access_code{code}_ns": str(2.0 + 0.1 * code) for code in range(8)})
    lines["model_process"] = "tt"
    lines.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in lines.items() if value is not None)


def test_parse_model_reads_every_figure():
    figures = model.parse_model(model_report())
    assert figures["model_t_access_code3_ns"] == pytest.approx(2.3)


def test_parse_model_missing_or_garbled_fails():
    with pytest.raises(BenchError):
        model.parse_model(model_report(model_t_access_code7_ns=None))
    with pytest.raises(BenchError):
        model.parse_model(model_report(model_ratio="nan-ish"))


# the committed data package

def constant_package(path, processes=("tt", "sf")):
    """A data package whose quantities are the same at every point."""
    values = {"T_WL": 0.3, "T_READ0": 1.0, "Q_TRIP": 20.0, "I_LEAK": 1.0, "T_STROBE0": 2.0,
              "T_UNIT": 0.1, "T_SETUP": 0.5, "T_CQ": 0.5}
    points = {(p, s, t): values for p in range(len(processes))
              for s in range(len(model.SUPPLIES)) for t in range(len(model.TEMPERATURES))}
    path.write_text(model.data_package(list(processes), model.SUPPLIES, model.TEMPERATURES, points, "test"))


def test_points_of_a_package(tmp_path):
    constant_package(tmp_path / "data.sv")
    processes, supplies, temperatures = model.data_points(str(tmp_path), str(tmp_path / "data.sv"))
    assert processes == ["tt", "sf"]
    assert supplies == pytest.approx(list(model.SUPPLIES))
    assert temperatures == pytest.approx(list(model.TEMPERATURES))


def test_point_outside_the_package_fails():
    points = (["tt", "sf"], [0.72, 0.8, 0.88], [0.0, 27.0, 70.0])
    assert model.held_process(points, "sf", 0.72, 70.0) == 1
    assert model.held_process(points, "tt", 0.76, 50.0) == 0
    with pytest.raises(BenchError, match="no process ff"):
        model.held_process(points, "ff", 0.88, 70.0)
    with pytest.raises(BenchError, match="supply"):
        model.held_process(points, "tt", 0.70, 27.0)
    with pytest.raises(BenchError, match="temperature"):
        model.held_process(points, "tt", 0.8, 85.0)


def test_committed_model_known_answer(tmp_path, monkeypatch):
    constant_package(tmp_path / "data.sv")
    monkeypatch.setattr(model, "COMMITTED_DATA", str(tmp_path / "data.sv"))
    figures = model.committed_model(str(tmp_path), "sf", 0.72, 70.0, model.REPORTED + model.WINDOW_REPORTED)
    # strobe 2.0 + 0.1 a code after clk falls, the word line 0.3 after it, then 0.5 to q
    assert figures["model_t_access_code3_ns"] == pytest.approx(2.5)
    assert figures["model_margin_read0_code0_ns"] == pytest.approx(0.2)
    assert figures["model_passes_code7"] == 1
    with pytest.raises(BenchError):
        model.committed_model(str(tmp_path), "ss", 0.72, 0.0)


def test_missing_committed_package_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "COMMITTED_DATA", str(tmp_path / "none.sv"))
    with pytest.raises(BenchError, match="missing"):
        model.committed_model(str(tmp_path), "tt", 0.8, 27.0)
