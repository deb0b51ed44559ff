import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
CHANNELS = 15
BITS = 4
RAIL_BAND = 0.1


class MeasureError(ValueError):
    """Raised when a figure cannot be measured from the given input."""


# input checks

def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number:g}")
    return number


def _series(name, values, min_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < min_length:
        raise MeasureError(f"{name} has {array.size} points, needs at least {min_length}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name} is not finite at index {bad[0]}")
    return array


def _scale(name, values):
    array = _series(name, values, 2)
    if np.any(np.diff(array) < 0) or array[-1] <= array[0]:
        raise MeasureError(f"{name} does not increase")
    return array


def _same_length(name, array, reference):
    if array.size != reference.size:
        raise MeasureError(f"{name} has {array.size} points, expected {reference.size}")


def _threshold_set(thr):
    thr = _series("thresholds", thr)
    if thr.size != CHANNELS:
        raise MeasureError(f"expected {CHANNELS} thresholds, got {thr.size}")
    return thr


def _code(name, value, allow_none=True):
    if value is None and allow_none:
        return None
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} is not an integer code: {value!r}")
    if not 0 <= value < 1 << BITS:
        raise MeasureError(f"{name} is outside 0..{(1 << BITS) - 1}: {value}")
    return int(value)


def _window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, values)


# ngspice output

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasureError("no vector names requested")

    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    while lines and not lines[-1][1]:
        lines.pop()
    while lines and not lines[0][1]:
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path} is empty")

    # header
    _, header = lines[0]
    if any(_is_number(token) for token in header):
        raise MeasureError(f"{path} has no header line of vector names")
    columns = {}
    for index, label in enumerate(header):
        columns.setdefault(label.lower(), []).append(index)
    picks = {}
    for name in names:
        found = columns.get(str(name).lower(), [])
        if not found:
            raise MeasureError(f"{path} has no column {name!r} (header: {' '.join(header)})")
        if len(found) > 1:
            raise MeasureError(f"{path} has {len(found)} columns named {name!r}")
        picks[name] = found[0]

    # rows
    rows = []
    for number, fields in lines[1:]:
        # a blank line here means several sweeps were written into one file
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line inside the data")
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value in {' '.join(fields)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, needs at least 2")

    table = np.array(rows)
    return {name: table[:, index].copy() for name, index in picks.items()}


# thresholds and linearity

def printed(log, names):
    """Values that ngspice's print command wrote as "name = number", each exactly once."""
    names = [str(name).lower() for name in ([names] if isinstance(names, str) else names)]
    if not names:
        raise MeasureError("no figure names requested")
    found = {}
    for line in str(log).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in names and words[1] == "=":
            if len(words) != 3 or not _is_number(words[2]):
                raise MeasureError(f"unreadable line for {words[0]}: {line.strip()!r}")
            if words[0].lower() in found:
                raise MeasureError(f"{words[0]} is printed more than once")
            value = float(words[2])
            if not np.isfinite(value):
                raise MeasureError(f"{words[0]} is {words[2]}")
            found[words[0].lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return [found[name] for name in names]


def crossing(x, y, level):
    """First rising crossing of y through level, interpolated linearly in x."""
    x = _scale("x", x)
    y = _series("y", y, 2)
    _same_length("y", y, x)
    level = _scalar("level", level)

    below = y < level
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    if rising.size == 0:
        raise MeasureError(f"y never rises through {level:g}")
    i = int(rising[0])
    fraction = (level - y[i]) / (y[i + 1] - y[i])
    return float(x[i] + fraction * (x[i + 1] - x[i]))


def thresholds(vin, channels, vdd):
    """Input voltage at which each of the 15 channel outputs rises through vdd/2."""
    vin = _scale("vin", vin)
    vdd = _scalar("vdd", vdd, positive=True)
    channels = list(channels)
    if len(channels) != CHANNELS:
        raise MeasureError(f"expected {CHANNELS} channels, got {len(channels)}")

    result = np.empty(CHANNELS)
    for index, output in enumerate(channels):
        name = f"channel {index + 1}"
        output = _series(name, output, 2)
        _same_length(name, output, vin)
        try:
            result[index] = crossing(vin, output, vdd / 2)
        except MeasureError:
            raise MeasureError(f"{name} never rises through vdd/2 ({vdd / 2:g} V)") from None
    return result


def lsb(thr):
    thr = _threshold_set(thr)
    span = thr[-1] - thr[0]
    if span <= 0:
        raise MeasureError(f"threshold span T15 - T1 is {span:g} V, not positive")
    return float(span / (CHANNELS - 1))


def dnl(thr):
    """DNL of the 14 steps by endpoint fit, in LSB."""
    step = lsb(thr)
    return np.diff(_threshold_set(thr)) / step - 1.0


def dnl_max(thr):
    return float(np.max(np.abs(dnl(thr))))


def missing_codes(thr):
    return int(np.count_nonzero(np.diff(_threshold_set(thr)) <= 0))


# codes

def ideal_code(v, thr):
    v = _scalar("v", v)
    return int(np.count_nonzero(_threshold_set(thr) < v))


def judged(v, thr, margin_lsb=0.25):
    """True if v lies at least margin_lsb from every threshold."""
    return len(judged_channels(v, thr, margin_lsb)) == len(_threshold_set(thr))


def judged_channels(v, thr, margin_lsb=0.25):
    """Indices of the thresholds that lie at least margin_lsb from v."""
    v = _scalar("v", v)
    thr = _threshold_set(thr)
    margin = _scalar("margin_lsb", margin_lsb)
    if margin < 0:
        raise MeasureError(f"margin_lsb must not be negative, got {margin:g}")
    # benches place inputs exactly at the margin, so rounding must not drop them
    reach = (margin - 1e-9) * lsb(thr)
    return [k for k, level in enumerate(thr) if abs(v - level) >= reach]


def code_from_bits(bits, vdd):
    """Code from (b0, b1, b2, b3) voltages, or None if any bit is off its rails."""
    vdd = _scalar("vdd", vdd, positive=True)
    values = _series("bits", bits)
    if values.size != BITS:
        raise MeasureError(f"expected {BITS} bits, got {values.size}")

    band = RAIL_BAND * vdd
    code = 0
    for k, value in enumerate(values):
        if abs(value - vdd) <= band:
            code |= 1 << k
        elif abs(value) > band:
            return None
    return code


def code_errors(inputs, codes, thr):
    """Judged conversions whose code (None for undefined) differs from the ideal code."""
    inputs = _series("inputs", inputs)
    codes = [_code(f"code {index}", code) for index, code in enumerate(codes)]
    if len(codes) != inputs.size:
        raise MeasureError(f"{len(codes)} codes for {inputs.size} inputs")
    thr = _threshold_set(thr)

    errors = 0
    count = 0
    for v, code in zip(inputs, codes):
        if not judged(v, thr):
            continue
        count += 1
        if code is None or code != ideal_code(v, thr):
            errors += 1
    if count == 0:
        raise MeasureError("no input lies far enough from every threshold to be judged")
    return errors


def sequence_faults(codes, first=0, last=15):
    """Codes in first..last that never appear, plus backward steps, plus undefined codes."""
    first = _code("first", first, allow_none=False)
    last = _code("last", last, allow_none=False)
    if first > last:
        raise MeasureError(f"first code {first} is above last code {last}")
    codes = [_code(f"code {index}", code) for index, code in enumerate(codes)]
    if len(codes) < 2:
        raise MeasureError(f"{len(codes)} codes, needs at least 2")

    # an undefined code is a fault itself and is skipped when steps are compared
    defined = [code for code in codes if code is not None]
    undefined = len(codes) - len(defined)
    seen = set(defined)
    absent = sum(1 for code in range(first, last + 1) if code not in seen)
    backward = sum(1 for previous, code in zip(defined, defined[1:]) if code < previous)
    return absent + backward + undefined


# decision time

def t_valid(time, bits, t_rise, t_fall, expected, vdd):
    """Time in ns from the strobe's rise until b0..b3 hold the expected code up to its fall.

    Returns (t_valid_ns, wrong). A code that is wrong or undefined at the fall gives
    the whole window and wrong=True.
    """
    time = _scale("time", time)
    bits = list(bits)
    if len(bits) != BITS:
        raise MeasureError(f"expected {BITS} bit waveforms, got {len(bits)}")
    waves = [_series(f"b{k}", wave, 2) for k, wave in enumerate(bits)]
    for k, wave in enumerate(waves):
        _same_length(f"b{k}", wave, time)
    t_rise = _scalar("t_rise", t_rise)
    t_fall = _scalar("t_fall", t_fall)
    if t_fall <= t_rise:
        raise MeasureError(f"strobe falls at {t_fall:g} s, not after its rise at {t_rise:g} s")
    if t_rise < time[0] or t_fall > time[-1]:
        raise MeasureError("strobe window lies outside the simulated time")
    expected = _code("expected", expected, allow_none=False)
    vdd = _scalar("vdd", vdd, positive=True)

    band = RAIL_BAND * vdd
    window = (t_fall - t_rise) * 1e9
    settled = t_rise
    for k, wave in enumerate(waves):
        target = vdd if expected >> k & 1 else 0.0
        grid, values = _window(time, wave, t_rise, t_fall)
        excess = np.abs(values - target) - band
        if excess[-1] > 0:
            return window, True

        # last entry into the band before the fall
        outside = np.flatnonzero(excess > 0)
        if outside.size == 0:
            continue
        j = int(outside[-1])
        start, end = values[j], values[j + 1]
        edge = target + band if start > target else target - band
        entry = grid[j] + (edge - start) / (end - start) * (grid[j + 1] - grid[j])
        settled = max(settled, entry)

    return (settled - t_rise) * 1e9, False


def edge_delay(time, reference, delayed, level, start, stop, rising=True):
    """Delay in ns from the reference's edge through level to the delayed signal's edge in the same
    direction, both taken as the first such edge inside start..stop.

    A missing edge, or a delayed edge before the reference's, fails.
    """
    time = _scale("time", time)
    reference = _series("reference", reference, 2)
    delayed = _series("delayed", delayed, 2)
    _same_length("reference", reference, time)
    _same_length("delayed", delayed, time)
    level = _scalar("level", level)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("edge window lies outside the simulated time")
    sign = 1.0 if rising else -1.0
    edges = []
    for name, wave in (("reference", reference), ("delayed", delayed)):
        grid, values = _window(time, wave, start, stop)
        try:
            edges.append(crossing(grid, sign * values, sign * level))
        except MeasureError:
            raise MeasureError(f"{name} has no {'rising' if rising else 'falling'} edge "
                               f"between {start:g} and {stop:g} s") from None
    if edges[1] < edges[0]:
        raise MeasureError(f"delayed edge at {edges[1]:g} s comes before the reference's at {edges[0]:g} s")
    return (edges[1] - edges[0]) * 1e9


# power, kick and noise

def average_power(time, current, vdd, t_start, t_stop, period):
    """Power (W) and charge per conversion (C) from the current drawn from vdd (positive).

    t_stop - t_start must hold a whole number of conversion periods.
    """
    time = _scale("time", time)
    current = _series("current", current, 2)
    _same_length("current", current, time)
    vdd = _scalar("vdd", vdd, positive=True)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    period = _scalar("period", period, positive=True)
    if t_stop <= t_start:
        raise MeasureError(f"t_stop {t_stop:g} s is not after t_start {t_start:g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError("averaging window lies outside the simulated time")
    conversions = (t_stop - t_start) / period
    if round(conversions) < 1 or abs(conversions - round(conversions)) > 1e-6:
        raise MeasureError(f"window holds {conversions:g} periods, not a whole number")

    # trapezoid rule, since ngspice steps are not uniform
    grid, values = _window(time, current, t_start, t_stop)
    charge = float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))
    mean = charge / (t_stop - t_start)
    if mean <= 0:
        raise MeasureError(f"mean supply current is {mean:g} A, not positive (sign of the current?)")
    return vdd * mean, mean * period


def droop(time, supply, starts, stops):
    """Largest peak and largest mean fall of the supply pin below its level at a window's start,
    over the windows from each start to its stop."""
    time = _scale("time", time)
    supply = _series("supply", supply, 2)
    _same_length("supply", supply, time)
    starts, stops = _series("starts", starts), _series("stops", stops)
    _same_length("stops", stops, starts)
    peak = mean = 0.0
    for start, stop in zip(starts, stops):
        if stop <= start:
            raise MeasureError(f"window {start:g} s to {stop:g} s is empty")
        if start < time[0] or stop > time[-1]:
            raise MeasureError("droop window lies outside the simulated time")
        grid, values = _window(time, supply, start, stop)
        fall = values[0] - values
        peak = max(peak, float(np.max(fall)))
        mean = max(mean, float(np.sum(np.diff(grid) * (fall[1:] + fall[:-1]) / 2) / (stop - start)))
    return peak, mean


def kick(before, after):
    """Largest |after - before|, in the unit of the inputs."""
    before = _series("before", before)
    after = _series("after", after)
    _same_length("after", after, before)
    return float(np.max(np.abs(after - before)))


def held_error(vin_at_hold, vh_at_decision, lsb_v):
    """Largest |vh at the decision - vin at the sampling instant|, in LSB."""
    held = _series("vin_at_hold", vin_at_hold)
    decided = _series("vh_at_decision", vh_at_decision)
    _same_length("vh_at_decision", decided, held)
    lsb_v = _scalar("lsb_v", lsb_v, positive=True)
    return float(np.max(np.abs(decided - held)) / lsb_v)


def rail(value, vdd):
    """1 or 0 for a voltage within the rail band of vdd or ground, None between."""
    band = RAIL_BAND * vdd
    if abs(value - vdd) <= band:
        return 1
    if abs(value) <= band:
        return 0
    return None


def latch_moves(time, outputs, t_rise, t_fall, vdd, settle=10e-9):
    """Latch outputs that cross mid-supply in a strobe whose answer equals the stored one.

    The stored answer is read just before the rise and the new one settle after the fall. An
    output that is off its rails at either instant counts as a move too.
    """
    time = _scale("time", time)
    waves = [_series(f"output {k}", wave, 2) for k, wave in enumerate(outputs, 1)]
    if not waves:
        raise MeasureError("no latch outputs given")
    for k, wave in enumerate(waves, 1):
        _same_length(f"output {k}", wave, time)
    t_rise = _scalar("t_rise", t_rise)
    t_fall = _scalar("t_fall", t_fall)
    vdd = _scalar("vdd", vdd, positive=True)
    if t_fall <= t_rise:
        raise MeasureError(f"strobe falls at {t_fall:g} s, not after its rise at {t_rise:g} s")
    start, stop = t_rise - 1e-9, t_fall + settle
    if start < time[0] or stop > time[-1]:
        raise MeasureError("strobe window lies outside the simulated time")

    moves = 0
    for wave in waves:
        grid, values = _window(time, wave, start, stop)
        stored, answer = rail(values[0], vdd), rail(values[-1], vdd)
        if stored is None or answer is None:
            moves += 1
        elif stored == answer and np.any((values > vdd / 2) != bool(stored)):
            moves += 1
    return moves


def input_noise(onoise_rms, gain, c_hold, temp_c, lsb_v, gain_floor=10.0):
    """Input-referred rms noise in LSB from output noise, stage gain and the hold kT/C."""
    onoise = _scalar("onoise_rms", onoise_rms, positive=True)
    gain = _scalar("gain", gain, positive=True)
    c_hold = _scalar("c_hold", c_hold, positive=True)
    kelvin = _scalar("temp_c", temp_c) + ZERO_CELSIUS
    lsb_v = _scalar("lsb_v", lsb_v, positive=True)
    floor = _scalar("gain_floor", gain_floor, positive=True)
    if kelvin <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    if gain < floor:
        raise MeasureError(f"gain {gain:g} V/V is below the floor of {floor:g} V/V")

    volts = math.sqrt((onoise / gain) ** 2 + BOLTZMANN * kelvin / c_hold)
    return volts / lsb_v
