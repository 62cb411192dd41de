"""Reading the whole-macro benches' waveforms: bits, strobe timing, charge and standby current."""

from measure import MeasureError, crossing, read_wrdata, sample_at
from schedule import PERIOD

FAILED = 999.0
BITS = 256


class Waves:
    def __init__(self, path, names):
        self.time, columns = read_wrdata(path, len(names))
        self.values = dict(zip(names, columns))

    def at(self, name, time):
        """Value at a fixed time, linear between points."""
        return sample_at(self.time, self.values[name], [time])[0]

    def crossing(self, name, level, rising, start, stop):
        return crossing(self.time, self.values[name], level, rising, start, stop)


def level_bit(level, vddh):
    return 1 if level > 0.8 * vddh else 0 if level < 0.2 * vddh else None


def read_bits(waves, read, vddh):
    """dout levels just before the edge that ends the read: 1, 0, or None when undecided."""
    sample = read["edge"] + PERIOD - 1e-9
    return [level_bit(waves.at(f"v(dout{bit})", sample), vddh) for bit in range(16)]


def read_right(waves, read, vddh):
    return all(value == (read["expect"] >> bit) & 1
               for bit, value in enumerate(read_bits(waves, read, vddh)))


def bit_errors(waves, reads, vddh):
    errors = 0
    for read in reads:
        for bit, value in enumerate(read_bits(waves, read, vddh)):
            if value != (read["expect"] >> bit) & 1:
                errors += 1
    return errors


def dout_errors(waves, time, word, vddh):
    """Bits of dout that do not carry word at time."""
    return sum(1 for bit in range(16)
               if level_bit(waves.at(f"v(dout{bit})", time), vddh) != (word >> bit) & 1)


def strobe_timing(waves, reads, vdd):
    """Per read: strobe delay from the read word line, its margin to the next rising edge, and
    the margin from each read-0 sense transition to the strobe."""
    timing = []
    for read in reads:
        fall = read["edge"] + PERIOD / 2
        window = (fall, read["edge"] + PERIOD + 10e-9)
        strobe = waves.crossing("v(xmacro.strobe)", vdd / 2, True, *window)
        rwl = waves.crossing(f"v(xmacro.rwl{read['address']})", vdd / 2, True, *window)
        entry = {"strobe": strobe, "rwl": rwl, "delay": None, "edge_margin": None,
                 "read0_margin": None, "read0_ratio": None}
        if strobe is not None and rwl is not None:
            entry["delay"] = strobe - rwl
            entry["edge_margin"] = read["edge"] + PERIOD - strobe
            for bit in range(16):
                if (read["expect"] >> bit) & 1:
                    continue
                sense = waves.crossing(f"v(xmacro.xsense{bit}.sense)", vdd / 2, True, *window)
                if sense is None:
                    entry["read0_margin"] = None
                    entry["read0_ratio"] = None
                    break
                margin = strobe - sense
                ratio = (strobe - rwl) / max(sense - rwl, 1e-15)
                if entry["read0_margin"] is None or margin < entry["read0_margin"]:
                    entry["read0_margin"] = margin
                if entry["read0_ratio"] is None or ratio < entry["read0_ratio"]:
                    entry["read0_ratio"] = ratio
        timing.append(entry)
    return timing


def relative_change(value, reference):
    """|value - reference| over reference in percent, None when either is missing."""
    if value is None or reference is None or reference <= 0:
        return None
    return 100 * abs(value - reference) / reference


def access_times(waves, read, vdd):
    """RWL crossing vdd/2 to each latch output crossing vdd/2 towards the word read, None where
    either is missing."""
    window = (read["edge"] + PERIOD / 2, read["edge"] + PERIOD + 10e-9)
    rwl = waves.crossing(f"v(xmacro.rwl{read['address']})", vdd / 2, True, *window)
    times = []
    for bit in range(16):
        rising = bool((read["expect"] >> bit) & 1)
        latched = waves.crossing(f"v(xmacro.q{bit})", vdd / 2, rising, *window)
        times.append(None if rwl is None or latched is None else latched - rwl)
    return times


def worst(values, pick):
    """Smallest or largest of the values, None when any is missing."""
    if not values or any(value is None for value in values):
        return None
    return pick(values)


def show(name, value, scale=1.0, missing=FAILED):
    number = missing if value is None else value * scale
    print(f"{name} = {number:.6g}")


def integrate(waves, name, start, stop):
    trace, times = waves.values[name], waves.time
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        total += 0.5 * (trace[index - 1] + trace[index]) * (right - left)
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"{name}: the run does not cover {start:.4g} to {stop:.4g} s")
    return total


def pull_up_charge(waves, source, current, high, start, stop):
    """Charge that a pin's driver delivers from its supply, high volts, from start to stop: the
    current into the pin while the driver's source rises or stays high. A CMOS driver charges the
    pin through its pull-up from that supply, and returns nothing of it while it pulls down, so a
    capacitor costs C high^2 a cycle. current is the source's branch current, which is negative
    while the source drives current into the pin."""
    if source not in waves.values or current not in waves.values:
        raise MeasureError(f"no trace {source if source not in waves.values else current}")
    times, volts, amps = waves.time, waves.values[source], waves.values[current]
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"{current}: the run does not cover {start:.4g} to {stop:.4g} s")
    if max(volts) > 1.1 * high or min(volts) < -0.1 * high:
        raise MeasureError(f"{source}: swings outside 0 to {high:g} V")
    flat = 1e-6 * high
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        step = volts[index] - volts[index - 1]
        pulling_up = step > flat or (abs(step) <= flat and volts[index] > high / 2)
        if pulling_up:
            total -= 0.5 * (amps[index - 1] + amps[index]) * (right - left)
    return total


def supply_windows(waves, mark, windows, name, scale=1e9):
    """Current a bit drawn from a supply over each window after mark, in nA by default."""
    values = []
    for start, stop in windows:
        charge = -integrate(waves, name, mark + start, mark + stop)
        # adding 0.0 turns the -0.0 of a stopped source into 0.0
        values.append(charge / (stop - start) / BITS * scale + 0.0)
    return values


def settled(windows, agree):
    """The later window, or None when the two differ by more than the share agree of it."""
    first, second = windows
    if second <= 0 or abs(first - second) > agree * abs(second):
        return None
    return second


def kept_word(waves, time, word, vddh):
    """dout still carries the word."""
    return dout_errors(waves, time, word, vddh) == 0
