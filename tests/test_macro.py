import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import macro  # noqa: E402
import measure  # noqa: E402
import schedule as stimulus  # noqa: E402
import waves as reading  # noqa: E402

VDD = 0.8
VDDH = 1.8


class FakeWaves(reading.Waves):
    def __init__(self, time, values):
        self.time = time
        self.values = values


def step(time, at, low, high):
    return [high if t >= at else low for t in time]


# crossings

def test_crossing_known_answer_and_direction():
    time = [k * 1e-9 for k in range(11)]
    rising = [0.1 * k for k in range(11)]
    assert measure.crossing(time, rising, 0.45, True, 0.0) == pytest.approx(4.5e-9)
    assert measure.crossing(time, rising, 0.45, False, 0.0) is None
    assert measure.crossing(time, rising, 0.45, True, 5e-9) is None
    assert measure.crossing(time, rising, 0.45, True, 0.0, 4e-9) is None


# trim report

def test_parse_trim_reads_one_report():
    log = "Reference value :  1.3e-05trim: code = 3 fail = 0 passed = 11111111\nngspice done\n"
    assert macro.parse_trim(log) == (3, False, "11111111")


def test_parse_trim_missing_or_twice_fails():
    with pytest.raises(macro.BenchError):
        macro.parse_trim("ngspice done\n")
    line = "trim: code = 3 fail = 0 passed = 11111111\n"
    with pytest.raises(macro.BenchError):
        macro.parse_trim(line + line)


def pin_levels(time, code_before, code_after, switch):
    return [step(time, switch, VDDH * ((code_before >> bit) & 1), VDDH * ((code_after >> bit) & 1))
            for bit in range(3)]


def test_trim_pins_read_after_done():
    time = [k * 1e-9 for k in range(200)]
    done = step(time, 100e-9, 0.0, VDDH)
    # 6 while the search runs, 5 (101) from done on
    assert macro.trim_pin_code(time, done, pin_levels(time, 6, 5, 100e-9), VDDH) == 5
    # the last code swept left on the pins, as before the pins followed done
    assert macro.trim_pin_code(time, done, pin_levels(time, 6, 7, 100e-9), VDDH) == 7


def test_trim_pins_moving_between_rails_or_without_done_fail():
    time = [k * 1e-9 for k in range(200)]
    done = step(time, 100e-9, 0.0, VDDH)
    assert macro.trim_pin_code(time, done, pin_levels(time, 3, 5, 150e-9), VDDH) is None
    half = pin_levels(time, 3, 3, 100e-9)
    half[1] = [0.5 * VDDH] * len(time)
    assert macro.trim_pin_code(time, done, half, VDDH) is None
    assert macro.trim_pin_code(time, [0.0] * len(time), pin_levels(time, 3, 3, 0.0), VDDH) is None


# checkerboard reads

def read_waves(schedule, stuck_bit=None, strobe_low=False, sense_delay=2e-9, strobe_delay=6e-9):
    """Ideal macro: every read latches the stored word 8 ns after the falling clock edge."""
    time = [k * 0.25e-9 for k in range(int(schedule.stop() / 0.25e-9) + 1)]
    values = {"v(xmacro.strobe)": [0.0] * len(time)}
    for bit in range(16):
        values[f"v(dout{bit})"] = [0.0] * len(time)
        values[f"v(xmacro.xsense{bit}.sense)"] = [0.0] * len(time)
    for row in range(16):
        values[f"v(xmacro.rwl{row})"] = [0.0] * len(time)
    for read in schedule.reads:
        fall = read["edge"] + stimulus.PERIOD / 2
        end = read["edge"] + stimulus.PERIOD
        for index, t in enumerate(time):
            if fall + 0.5e-9 <= t < end:
                values[f"v(xmacro.rwl{read['address']})"][index] = VDDH
                if not strobe_low and t >= fall + 0.5e-9 + strobe_delay:
                    values["v(xmacro.strobe)"][index] = VDD
                for bit in range(16):
                    zero = not (read["expect"] >> bit) & 1
                    if zero and t >= fall + 0.5e-9 + sense_delay:
                        values[f"v(xmacro.xsense{bit}.sense)"][index] = VDD
            if t >= fall + 0.5e-9 + strobe_delay and not strobe_low:
                for bit in range(16):
                    level = (read["expect"] >> bit) & 1
                    if bit == stuck_bit:
                        level = 1
                    values[f"v(dout{bit})"][index] = level * VDDH
    return FakeWaves(time, values)


def small_schedule():
    schedule = stimulus.Schedule(VDDH)
    schedule.idle()
    schedule.write(0, 0x5555)
    schedule.read(0)
    schedule.write(1, 0xAAAA)
    schedule.read(1)
    return schedule


def test_bit_errors_clean_run_is_zero():
    schedule = small_schedule()
    assert reading.bit_errors(read_waves(schedule), schedule.reads, VDDH) == 0


def test_bit_errors_stuck_cell_is_seen():
    schedule = small_schedule()
    # bit 1 stuck at 1 is wrong in 0x5555 and right in 0xAAAA
    assert reading.bit_errors(read_waves(schedule, stuck_bit=1), schedule.reads, VDDH) == 1


def test_strobe_held_low_fails():
    schedule = small_schedule()
    waves = read_waves(schedule, strobe_low=True)
    assert reading.bit_errors(waves, schedule.reads, VDDH) > 0
    timing = reading.strobe_timing(waves, schedule.reads, VDD)
    assert reading.worst([entry["delay"] for entry in timing], max) is None


def test_strobe_timing_known_answer():
    schedule = small_schedule()
    timing = reading.strobe_timing(read_waves(schedule), schedule.reads, VDD)
    margin = reading.worst([entry["read0_margin"] for entry in timing], min)
    ratio = reading.worst([entry["read0_ratio"] for entry in timing], min)
    edge = reading.worst([entry["edge_margin"] for entry in timing], min)
    assert margin == pytest.approx(4e-9, abs=0.3e-9)
    assert ratio == pytest.approx(3.0, rel=0.1)
    assert edge == pytest.approx(stimulus.PERIOD / 2 - 6.5e-9, abs=0.3e-9)


def test_read_before_write_is_refused():
    schedule = stimulus.Schedule(VDDH)
    with pytest.raises(macro.BenchError):
        schedule.read(3)


def has_edge(schedule, time):
    return any(abs(edge - time) < 1e-12 for edge in schedule.edges)


def test_checkerboard_covers_every_case():
    schedule = macro.checkerboard_schedule(VDDH)
    labels = [read["label"] for read in schedule.reads]
    before = schedule.reads[labels.index("before standby")]
    first = schedule.reads[labels.index("first")]
    # 1 us of standby, then a deep sleep of at least 1 us, with ibias stopped through both and
    # restored before the next edge
    (stop, restart), = schedule.bias_off
    assert before["edge"] < stop < restart < first["edge"] - stimulus.WAKE_S + 1e-12
    (rise, fall), = schedule.sleeps
    assert rise - stop > 1e-6 - 1e-12
    assert fall - rise >= 1e-6 - 1e-12
    assert not any(rise <= edge <= fall for edge in schedule.edges)
    assert fall < first["edge"] and fall < restart + stimulus.WAKE_S
    # both patterns at every address after the deep sleep, each inverse read in the cycle after
    # its write
    pattern = [read for read in schedule.reads if read["label"] in ("first", "pattern")]
    after = [read for read in schedule.reads if read["label"] in ("after write", "last")]
    assert [read["address"] for read in pattern] == list(range(16))
    assert [read["address"] for read in after] == list(range(16))
    writes = [edge for edge in schedule.edges if edge < before["edge"]]
    assert len(writes) >= 17
    for read in pattern:
        assert read["expect"] == macro.checkerboard_word(read["address"], False)
    for read in after:
        assert read["expect"] == macro.checkerboard_word(read["address"], True)
        assert has_edge(schedule, read["edge"] - stimulus.PERIOD)
        assert not any(other["edge"] == read["edge"] - stimulus.PERIOD for other in schedule.reads)
    assert len(schedule.edges) <= 68
    assert macro.checkerboard_word(0, False) == 0x5555
    assert macro.checkerboard_word(1, False) == 0xAAAA
    assert macro.checkerboard_word(1, True) == 0x5555


def test_sleep_pin_follows_each_deep_sleep():
    schedule = stimulus.Schedule(VDDH)
    schedule.idle()
    start, sleep_start = schedule.standby(2e-6, sleep_s=1e-6)
    assert sleep_start == pytest.approx(schedule.time - stimulus.SLEEP_WAKE_S - 1e-6)
    assert start < sleep_start
    points = schedule.sleep_pwl()[4:-1].split()
    values = [float(value) for value in points[1::2]]
    times = [float(time) for time in points[0::2]]
    assert times == sorted(times)
    assert values[0] == 0.0 and values[-1] == 0.0 and max(values) == VDDH
    with pytest.raises(macro.BenchError):
        stimulus.Schedule(VDDH).standby(1e-6, sleep_s=1e-6)


def test_unclamped_dout_in_deep_sleep_is_counted():
    schedule = stimulus.Schedule(VDDH)
    schedule.idle()
    schedule.standby(2e-6, sleep_s=1e-6)
    time = [k * 10e-9 for k in range(int(schedule.stop() / 10e-9) + 1)]
    values = {f"v(dout{bit})": [0.0] * len(time) for bit in range(16)}
    waves = FakeWaves(time, values)
    assert macro.sleep_dout_errors(waves, schedule, VDDH) == 0
    values["v(dout3)"] = [VDDH] * len(time)
    values["v(dout12)"] = [0.5 * VDDH] * len(time)
    assert macro.sleep_dout_errors(waves, schedule, VDDH) == 2


def test_wake_schedule_reads_right_after_sleep_falls():
    schedule = macro.wake_schedule(VDDH)
    (rise, fall), = schedule.sleeps
    assert fall - rise > 1e-6
    assert schedule.reads[0]["edge"] - fall == pytest.approx(macro.WAKE_FIRST_EDGE_S)
    # ibias back the usual time before the first edge, and every read after it a known word
    (_, restart), = schedule.bias_off
    assert restart <= schedule.reads[0]["edge"] - stimulus.WAKE_S + 1e-12
    assert len(schedule.reads) == macro.WAKE_READS
    assert [read["expect"] for read in schedule.reads[:4]] == list(macro.WAKE_WORDS)


def test_first_good_read_counts_only_a_lasting_recovery():
    reads = [{"edge": 100e-9 * k} for k in range(8)]
    assert macro.first_good_read(reads, [True] * 8) == 0.0
    assert macro.first_good_read(reads, [False, False, True, True, True, True, True, True]) == 200e-9
    # a read right by chance before a wrong one is not the wake-up
    assert macro.first_good_read(reads, [True, False, True, True, True, True, True, True]) == 200e-9
    # more than half the reads lost, or the last one wrong, gives no figure
    assert macro.first_good_read(reads, [False] * 5 + [True] * 3) is None
    assert macro.first_good_read(reads, [True] * 7 + [False]) is None


def test_unswitched_netlist_joins_the_rails(tmp_path):
    path = macro.unswitched_netlist(str(tmp_path))
    text = open(path).read()
    assert "xswitch_" not in text
    for rail in ("vdd_sw", "vddh_sw", "vddh_ctrl"):
        assert rail not in text
    assert "sleep_control" in text and ".subckt kalvault" in text


def test_bias_stops_in_standby_only():
    schedule = stimulus.Schedule(VDDH)
    schedule.idle()
    schedule.standby(1e-6)
    points = schedule.bias_pwl(0.5e-6)[4:-1].split()
    values = [float(value) for value in points[1::2]]
    times = [float(time) for time in points[0::2]]
    assert values[0] == 0.5e-6 and values[-1] == 0.5e-6 and min(values) == 0.0
    assert times == sorted(times)
    with pytest.raises(macro.BenchError):
        stimulus.Schedule(VDDH).standby(0.3e-6)


def test_standby_dout_change_is_counted():
    schedule = stimulus.Schedule(VDDH)
    schedule.idle()
    schedule.write(0, 0x00FF)
    schedule.read(0, "before standby")
    schedule.idle()
    schedule.standby(2.5e-6, sleep_s=1e-6)
    schedule.read(0, "first")
    waves = read_waves(schedule)
    assert macro.standby_dout_errors(waves, schedule, VDDH) == 0
    rise, _ = schedule.sleeps[0]
    for bit in (0, 9):
        trace = waves.values[f"v(dout{bit})"]
        waves.values[f"v(dout{bit})"] = [VDDH - v if t >= rise - 20e-9 else v for t, v in zip(waves.time, trace)]
    assert macro.standby_dout_errors(waves, schedule, VDDH) == 2


def test_leakage_states_hold_each_latch_value():
    schedule, marks = macro.leakage_schedule(VDDH)
    (zeros_mark, zeros_sleep), (ones_mark, ones_sleep) = marks
    zeros = [read for read in schedule.reads if read["edge"] < zeros_mark]
    ones = [read for read in schedule.reads if zeros_mark < read["edge"] < ones_mark]
    assert zeros[-1]["expect"] == 0x0000 and ones[-1]["expect"] == 0xFFFF
    # each standby starts after an idle edge and lasts past both windows, then a deep sleep that
    # lasts past both windows of its own
    for (mark, sleep_mark), (rise, fall) in zip(marks, schedule.sleeps):
        assert has_edge(schedule, mark - stimulus.PERIOD / 2)
        assert sleep_mark == rise and mark + macro.WINDOWS[1][1] < rise
        assert fall > sleep_mark + macro.SLEEP_WINDOWS[1][1]
        later = [edge for edge in schedule.edges if edge > mark]
        assert not later or later[0] > fall


def test_worst_in_both_orders():
    assert reading.worst([2.0, 5.0], max) == 5.0
    assert reading.worst([5.0, 2.0], max) == 5.0
    assert reading.worst([5.0, 2.0], min) == 2.0
    assert reading.worst([5.0, None], min) is None


# supply currents

def test_pin_energy_known_answer():
    # 1 V on a pin taking 2 uA for 50 ns is 100 fJ
    time = [k * 1e-9 for k in range(101)]
    waves = FakeWaves(time, {"v(clk)": [1.0] * 101, "i(vclk)": [-2e-6] * 101})
    assert -reading.integrate_product(waves, "v(clk)", "i(vclk)", 10e-9, 60e-9) == pytest.approx(1e-13)
    with pytest.raises(measure.MeasureError):
        reading.integrate_product(waves, "v(clk)", "i(vclk)", 50e-9, 200e-9)


def test_integrate_known_answer():
    time = [k * 1e-9 for k in range(101)]
    waves = FakeWaves(time, {"i(vdd)": [-2e-6] * 101})
    assert reading.integrate(waves, "i(vdd)", 10e-9, 60e-9) == pytest.approx(-1e-13)
    with pytest.raises(measure.MeasureError):
        reading.integrate(waves, "i(vdd)", 50e-9, 200e-9)


def test_standby_windows_per_bit():
    time = [k * 10e-9 for k in range(501)]
    waves = FakeWaves(time, {"i(vdd)": [-256e-9] * 501})
    windows = reading.supply_windows(waves, 0.5e-6, macro.WINDOWS, "i(vdd)")
    assert windows == [pytest.approx(1.0), pytest.approx(1.0)]


def test_unsettled_windows_fail():
    assert reading.settled([1.00, 1.04], macro.AGREE) == 1.04
    assert reading.settled([1.04, 1.00], macro.AGREE) == 1.00
    assert reading.settled([1.10, 1.00], macro.AGREE) is None
    assert reading.settled([1.00, 1.10], macro.AGREE) is None
    # relative, so a small current must settle as tightly as a large one
    assert reading.settled([0.010, 0.0104], macro.AGREE) == 0.0104
    assert reading.settled([0.010, 0.012], macro.AGREE) is None
    assert reading.settled([0.0, 0.0], macro.AGREE) is None


def test_kept_word_reads_levels():
    time = [0.0, 1e-6]
    values = {f"v(dout{bit})": [VDDH * ((0x00F0 >> bit) & 1)] * 2 for bit in range(16)}
    waves = FakeWaves(time, values)
    assert reading.kept_word(waves, 0.5e-6, 0x00F0, VDDH)
    assert not reading.kept_word(waves, 0.5e-6, 0x0F00, VDDH)
    values["v(dout4)"] = [0.5 * VDDH] * 2
    assert not reading.kept_word(waves, 0.5e-6, 0x00F0, VDDH)


def test_forced_points_cover_each_read_only():
    schedule = stimulus.Schedule(VDDH)
    schedule.idle()
    schedule.write(0, 0x1234)
    schedule.read(0)
    plain = schedule.clock_pwl()[4:-1].split()
    forced = schedule.clock_pwl(2e-9, 8e-9)[4:-1].split()
    # four extra corners, all in the read's low phase
    assert len(forced) - len(plain) == 2 * 4
    extra = sorted(set(float(t) for t in forced[0::2]) - set(float(t) for t in plain[0::2]))
    fall = schedule.reads[0]["edge"] + stimulus.PERIOD / 2
    assert all(fall < time <= fall + 8.3e-9 for time in extra)
    assert stimulus.read_window(0.72) == stimulus.READ_WINDOW
    assert stimulus.read_window(0.8) == stimulus.FAST_READ_WINDOW
    assert stimulus.read_window(0.88) == stimulus.FAST_READ_WINDOW
