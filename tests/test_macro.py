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


def test_wake_schedule_offers_each_first_edge_once():
    schedule, wakes = macro.wake_schedule(VDDH)
    assert [wake["delay"] for wake in wakes] == list(macro.WAKE_DELAYS_S)
    assert schedule.sleeps == [wake["sleep"] for wake in wakes]
    assert len(schedule.bias_off) == len(wakes)
    for index, (wake, (stop, restart)) in enumerate(zip(wakes, schedule.bias_off)):
        rise, fall = wake["sleep"]
        first = wake["reads"][0]
        length = macro.WAKE_SLEEP_S if index else macro.WAKE_LONG_SLEEP_S
        assert fall - rise == pytest.approx(length)
        assert first["edge"] - fall == pytest.approx(wake["delay"])
        assert not any(rise - stimulus.PERIOD <= edge < first["edge"] for edge in schedule.edges)
        # an idle cycle before the standby, and ibias back the usual time before the first edge
        assert has_edge(schedule, rise - stimulus.SLEEP_ENTRY_S - stimulus.PERIOD)
        assert stop < rise and restart == pytest.approx(first["edge"] - stimulus.WAKE_S)
        # a read every cycle, the last one of the first word again, and the first word never the
        # last one read before the sleep
        assert [read["edge"] - first["edge"] for read in wake["reads"]] == pytest.approx(
            [stimulus.PERIOD * k for k in range(macro.WAKE_READS)])
        words = [read["expect"] for read in wake["reads"]]
        assert words == ([0x5555, 0xAAAA, 0x5555] if index % 2 == 0 else [0xAAAA, 0x5555, 0xAAAA])
        if index:
            assert words[0] != wakes[index - 1]["reads"][-1]["expect"]
    assert wakes[0]["sleep"][1] - wakes[0]["sleep"][0] > max(fall - rise for rise, fall in schedule.sleeps[1:])
    with pytest.raises(macro.BenchError):
        macro.sleep_standby(stimulus.Schedule(VDDH), 0.3e-6, 2e-9)


def test_shortest_wake_needs_every_longer_delay_passed():
    delays = [100e-9, 50e-9, 20e-9, 10e-9, 5e-9, 2e-9]
    assert macro.shortest_wake(delays, [True] * 6) == 2e-9
    assert macro.shortest_wake(delays, [True] * 4 + [False] * 2) == 10e-9
    # the order given does not matter
    assert macro.shortest_wake(delays[::-1], [False, True, True, True, True, True]) == 5e-9
    # a failed or undecided longer delay leaves a shorter pass undecided
    assert macro.shortest_wake(delays, [True, True, False, True, True, True]) is None
    assert macro.shortest_wake(delays, [True, None, True, True, True, True]) is None
    assert macro.shortest_wake(delays, [False] * 6) is None
    assert macro.shortest_wake(delays, [False] + [True] * 5) is None
    with pytest.raises(macro.BenchError):
        macro.shortest_wake([100e-9, 100e-9], [True, True])


def test_a_sleep_that_leaves_a_rail_higher_voids_the_search(capsys):
    schedule, wakes = macro.wake_schedule(VDDH)
    time = [k * 1e-9 for k in range(int(schedule.stop() / 1e-9) + 1)]
    rails = [f"v(xmacro.{rail})" for rail, _ in macro.WAKE_RAILS]
    values = {probe: [0.01e-3] * len(time) for probe in rails}
    values["v(ibias)"] = [0.7] * len(time)
    supplies = {"vdd": VDD, "vddh": VDDH}
    assert macro.sleep_ends(FakeWaves(time, values), wakes, rails, supplies)
    # vddh_ctrl 5 mV up at the end of the last sleep, over 0.1% of vddh
    values["v(xmacro.vddh_ctrl)"] = step(time, wakes[-1]["sleep"][0], 0.01e-3, 5e-3)
    assert not macro.sleep_ends(FakeWaves(time, values), wakes, rails, supplies)
    printed = capsys.readouterr().out
    name = macro.wake_name(wakes[-1]["delay"])
    assert f"{name}_vddh_ctrl_end_mv = 5\n" in printed and f"{name}_rails_settled = 0\n" in printed


def spliced(early, late, at):
    """The early waves before at and the late ones from it."""
    values = {name: [value if t < at else late.values[name][index] for index, (t, value) in
                     enumerate(zip(early.time, trace))] for name, trace in early.values.items()}
    return FakeWaves(early.time, values)


def test_wake_reads_judge_the_first_strobe_against_the_last():
    schedule, wakes = macro.wake_schedule(VDDH)
    reads = wakes[-1]["reads"]
    second = reads[1]["edge"]
    right, first, settle, passed = macro.wake_reads(read_waves(schedule), reads, VDD, VDDH)
    assert (right, passed) == (3, True)
    assert first == pytest.approx(0.0, abs=1.0) and settle == pytest.approx(0.0, abs=1.0)
    # a first strobe 5% late passes, 30% late fails
    slow = spliced(read_waves(schedule, strobe_delay=6.3e-9), read_waves(schedule), second)
    assert macro.wake_reads(slow, reads, VDD, VDDH)[3]
    slower = spliced(read_waves(schedule, strobe_delay=7.8e-9), read_waves(schedule), second)
    _, first, _, passed = macro.wake_reads(slower, reads, VDD, VDDH)
    assert first == pytest.approx(30.0, abs=5.0) and not passed
    # a wrong bit, or a reference still moving, fails
    assert not macro.wake_reads(read_waves(schedule, stuck_bit=1), reads, VDD, VDDH)[3]
    moving = spliced(read_waves(schedule), read_waves(schedule, strobe_delay=6.3e-9), reads[2]["edge"])
    assert not macro.wake_reads(moving, reads, VDD, VDDH)[3]
    # a reference about 1% from the read before it is settled (a step of the fake's 0.25 ns grid)
    steady = spliced(read_waves(schedule, strobe_delay=20e-9), read_waves(schedule, strobe_delay=20.25e-9),
                     reads[2]["edge"])
    _, _, settle, passed = macro.wake_reads(steady, reads, VDD, VDDH)
    assert settle == pytest.approx(1.0, abs=0.5) and passed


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
    for word, end_on_read in ((0x0000, True), (0xFFFF, False)):
        schedule, mark = macro.entry_schedule(VDDH, word, end_on_read)
        assert schedule.reads[-1]["expect"] == word
        assert all(value == word for value in schedule.memory.values()) and len(schedule.memory) == 16
        # standby starts after an idle edge, with no edge after it, and ibias stays stopped until
        # the run ends
        assert has_edge(schedule, mark - stimulus.PERIOD / 2)
        assert not [edge for edge in schedule.edges if edge > mark]
        (stop, restart), = schedule.bias_off
        assert stop < mark + stimulus.BIAS_EDGE + 1e-12 and restart > mark + macro.ENTRY_S


def test_still_run_holds_light_standby_then_deep_sleep_past_their_windows():
    still = macro.StillSchedule(VDDH, macro.LIGHT_HOLD, macro.SLEEP_HOLD)
    (rise, fall), = still.sleeps
    assert macro.WINDOWS[1][1] <= rise == macro.LIGHT_HOLD
    assert rise + macro.SLEEP_WINDOWS[1][1] <= still.stop() < fall
    assert not still.edges and still.bias_pwl(1e-6) == "0"
    # windows far enough apart to see a slow decay
    assert macro.WINDOWS[1][0] - macro.WINDOWS[0][1] >= 0.2e-3
    assert macro.SLEEP_WINDOWS[1][0] - macro.SLEEP_WINDOWS[0][1] >= 0.2e-3


def test_worst_in_both_orders():
    assert reading.worst([2.0, 5.0], max) == 5.0
    assert reading.worst([5.0, 2.0], max) == 5.0
    assert reading.worst([5.0, 2.0], min) == 2.0
    assert reading.worst([5.0, None], min) is None


# supply currents

def square_wave(high, edge, period, cycles, step=1e-11):
    """A source's voltage through cycles of a square wave with linear edges, and the current that
    a capacitor of 1 pF on it takes (negative, as a source's branch current reads)."""
    time = [k * step for k in range(int(round(cycles * period / step)) + 1)]
    volts = []
    for t in time:
        phase = t % period
        if phase < edge:
            volts.append(high * phase / edge)
        elif phase < period / 2:
            volts.append(high)
        elif phase < period / 2 + edge:
            volts.append(high * (1 - (phase - period / 2) / edge))
        else:
            volts.append(0.0)
    amps = [0.0] + [-1e-12 * (volts[k] - volts[k - 1]) / step for k in range(1, len(time))]
    return time, volts, amps


def test_pin_charge_known_answer_is_c_v_squared_a_cycle():
    # 1 pF driven to 1.8 V twice: its driver pays C V^2 = 3.24 pJ a cycle, not half of it, and
    # not the nothing that the integral of source voltage times current gives
    time, volts, amps = square_wave(VDDH, 0.2e-9, 10e-9, 2)
    waves = FakeWaves(time, {"v(clk_source)": volts, "i(vclk)": amps})
    charge = reading.pull_up_charge(waves, "v(clk_source)", "i(vclk)", VDDH, 0.0, 20e-9)
    assert VDDH * charge == pytest.approx(2 * 3.24e-12, rel=1e-3)


def test_pin_charge_counts_what_the_pin_sends_back_while_high():
    # a pin that returns 1 uA for 2 ns while held high gives back 2 fC of its driver's charge,
    # while the same current into the pin held low costs the driver nothing
    time, volts, amps = square_wave(VDDH, 0.2e-9, 10e-9, 1)
    high_back = [a + (1e-6 if 2e-9 <= t < 4e-9 else 0.0) for t, a in zip(time, amps)]
    low_back = [a + (-1e-6 if 6e-9 <= t < 8e-9 else 0.0) for t, a in zip(time, amps)]
    plain = reading.pull_up_charge(FakeWaves(time, {"s": volts, "i": amps}), "s", "i", VDDH, 0.0, 10e-9)
    returned = reading.pull_up_charge(FakeWaves(time, {"s": volts, "i": high_back}), "s", "i", VDDH, 0.0, 10e-9)
    held_low = reading.pull_up_charge(FakeWaves(time, {"s": volts, "i": low_back}), "s", "i", VDDH, 0.0, 10e-9)
    assert plain - returned == pytest.approx(2e-15, rel=1e-2)
    assert held_low == pytest.approx(plain, rel=1e-6)


def test_pin_charge_missing_or_short_trace_fails():
    time, volts, amps = square_wave(VDDH, 0.2e-9, 10e-9, 1)
    waves = FakeWaves(time, {"v(clk_source)": volts, "i(vclk)": amps})
    with pytest.raises(measure.MeasureError):
        reading.pull_up_charge(waves, "v(clk_source)", "i(vclk)", VDDH, 0.0, 20e-9)
    with pytest.raises(measure.MeasureError):
        reading.pull_up_charge(waves, "v(we_source)", "i(vclk)", VDDH, 0.0, 10e-9)
    # a source of the wrong supply
    with pytest.raises(measure.MeasureError):
        reading.pull_up_charge(waves, "v(clk_source)", "i(vclk)", 0.8, 0.0, 10e-9)


def test_integrate_known_answer():
    time = [k * 1e-9 for k in range(101)]
    waves = FakeWaves(time, {"i(vdd)": [-2e-6] * 101})
    assert reading.integrate(waves, "i(vdd)", 10e-9, 60e-9) == pytest.approx(-1e-13)
    with pytest.raises(measure.MeasureError):
        reading.integrate(waves, "i(vdd)", 50e-9, 200e-9)


def test_standby_windows_per_bit():
    stop = 0.5e-6 + macro.WINDOWS[1][1]
    time = [k * 1e-6 for k in range(int(stop / 1e-6) + 2)]
    waves = FakeWaves(time, {"i(vdd)": [-256e-9] * len(time)})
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
