from pathlib import Path

import numpy as np
import pytest

from tiqadc import measure
from tiqadc.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
NS = 1e-9


def ladder(first=0.4, step=0.02):
    return first + step * np.arange(15)


def from_steps(steps, first=0.4, lsb=0.02):
    return first + lsb * np.concatenate(([0.0], np.cumsum(steps)))


# wrdata reader

def test_read_wrdata_good():
    data = measure.read_wrdata(CASES / "wrdata_good.txt", ["v-sweep", "V(OUT)"])
    assert list(data) == ["v-sweep", "V(OUT)"]
    assert data["v-sweep"] == pytest.approx([0.0, 0.3, 0.6, 0.9, 1.2])
    assert data["V(OUT)"] == pytest.approx(data["v-sweep"] / 2)


@pytest.mark.parametrize("name", [
    "missing.txt",
    "wrdata_empty.txt",
    "wrdata_no_header.txt",
    "wrdata_short_row.txt",
    "wrdata_word.txt",
    "wrdata_nan.txt",
    "wrdata_one_row.txt",
    "wrdata_split.txt",
])
def test_read_wrdata_bad_file(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["v-sweep", "v(out)"])


def test_read_wrdata_missing_column():
    with pytest.raises(MeasureError, match="v\\(t9\\)"):
        measure.read_wrdata(CASES / "wrdata_good.txt", ["v-sweep", "v(t9)"])


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# crossings and thresholds

def test_crossing_interpolates_first_rising():
    x = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    y = [0.0, 0.2, 1.0, 0.0, 0.0, 1.0]
    assert measure.crossing(x, y, 0.6) == pytest.approx(1.5)


def test_crossing_ignores_falling():
    with pytest.raises(MeasureError):
        measure.crossing([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.6)


def tanh_bank(vin, centres, vdd, width=0.003):
    return [vdd / 2 * (1 + np.tanh((vin - centre) / width)) for centre in centres]


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_thresholds_recovered(vdd):
    vin = np.linspace(0.0, vdd, int(round(vdd / 0.5e-3)) + 1)
    centres = 0.4213 + 0.0251 * np.arange(15) + 0.0007 * np.sin(np.arange(15))
    found = measure.thresholds(vin, tanh_bank(vin, centres, vdd), vdd)
    assert np.max(np.abs(found - centres)) < 1e-4


def test_thresholds_stuck_channel_named():
    vin = np.linspace(0.0, 1.2, 2401)
    channels = tanh_bank(vin, ladder(), VDD)
    channels[6] = np.zeros_like(vin)
    with pytest.raises(MeasureError, match="channel 7 "):
        measure.thresholds(vin, channels, VDD)
    channels[6] = np.full_like(vin, VDD)
    with pytest.raises(MeasureError, match="channel 7 "):
        measure.thresholds(vin, channels, VDD)


def test_thresholds_inverted_channel_fails():
    vin = np.linspace(0.0, 1.2, 2401)
    channels = tanh_bank(vin, ladder(), VDD)
    channels[14] = VDD - channels[14]
    with pytest.raises(MeasureError, match="channel 15 "):
        measure.thresholds(vin, channels, VDD)


def test_thresholds_wrong_count():
    vin = np.linspace(0.0, 1.2, 2401)
    with pytest.raises(MeasureError):
        measure.thresholds(vin, tanh_bank(vin, ladder()[:14], VDD), VDD)


# linearity

def test_lsb():
    assert measure.lsb(ladder(0.42, 0.025)) == pytest.approx(0.025)
    with pytest.raises(MeasureError):
        measure.lsb(ladder()[:14])
    with pytest.raises(MeasureError):
        measure.lsb(ladder()[::-1])
    thr = ladder()
    thr[3] = np.nan
    with pytest.raises(MeasureError):
        measure.lsb(thr)


def test_dnl_known_pattern():
    thr = ladder()
    thr[4] += 0.005
    expected = np.zeros(14)
    expected[3] = 0.25
    expected[4] = -0.25
    assert measure.dnl(thr) == pytest.approx(expected, abs=1e-12)
    assert measure.dnl_max(thr) == pytest.approx(0.25)


def test_dnl_endpoint_fit():
    # a wide first step widens the LSB by 10 % and narrows every other step
    steps = np.ones(14)
    steps[0] = 2.4
    dnl = measure.dnl(from_steps(steps))
    lsb = 15.4 / 14
    assert dnl[0] == pytest.approx(2.4 / lsb - 1)
    assert dnl[1:] == pytest.approx(np.full(13, 1 / lsb - 1))


@pytest.mark.parametrize("steps, worst", [
    ([0.5, 1.3, 1.2] + [1.0] * 11, 0.5),
    ([1.3, 1.2, 0.5] + [1.0] * 11, 0.5),
    ([1.6, 0.6, 0.8] + [1.0] * 11, 0.6),
    ([0.8, 0.6, 1.6] + [1.0] * 11, 0.6),
])
def test_dnl_max_both_orders(steps, worst):
    thr = from_steps(steps)
    assert measure.dnl_max(thr) == pytest.approx(worst)
    assert measure.dnl_max(thr[0] + thr[-1] - thr[::-1]) == pytest.approx(worst)


def test_missing_codes():
    thr = ladder()
    assert measure.missing_codes(thr) == 0
    thr[[4, 5]] = thr[[5, 4]]
    assert measure.missing_codes(thr) == 1
    thr = ladder()
    thr[9] = thr[8]
    assert measure.missing_codes(thr) == 1


# codes

def test_ideal_code():
    thr = ladder()
    assert measure.ideal_code(0.1, thr) == 0
    assert measure.ideal_code(0.47, thr) == 4
    assert measure.ideal_code(1.1, thr) == 15


def test_judged_margin():
    thr = ladder()
    lsb = 0.02
    assert measure.judged(thr[3] + 0.3 * lsb, thr)
    assert not measure.judged(thr[3] + 0.2 * lsb, thr)
    assert not measure.judged(thr[4] - 0.2 * lsb, thr)
    assert measure.judged(thr[3] + 0.25 * lsb, thr)
    assert measure.judged(thr[3] - 0.25 * lsb, thr)
    assert measure.judged(thr[3] + 0.5 * lsb, thr, margin_lsb=0.5)
    assert not measure.judged(thr[3] + 0.4 * lsb, thr, margin_lsb=0.5)


def test_judged_at_margin_despite_rounding():
    thr = 0.4213 + 0.0251 * np.arange(15) + 0.0007 * np.sin(np.arange(15))
    lsb = measure.lsb(thr)
    for threshold in thr:
        assert measure.judged(threshold - 0.25 * lsb, thr)
        assert measure.judged(threshold + 0.25 * lsb, thr)


def test_code_from_bits():
    assert measure.code_from_bits((1.2, 0.0, 1.15, 0.05), VDD) == 5
    assert measure.code_from_bits((0.0, 0.0, 0.0, 1.2), VDD) == 8
    assert measure.code_from_bits((1.2, 1.2, 1.2, 1.2), VDD) == 15
    assert measure.code_from_bits((0.11, 0.0, 0.0, 0.0), VDD) == 0
    assert measure.code_from_bits((1.2, 0.6, 1.2, 0.0), VDD) is None
    assert measure.code_from_bits((1.07, 0.0, 0.0, 0.0), VDD) is None
    assert measure.code_from_bits((0.13, 0.0, 0.0, 0.0), VDD) is None
    assert measure.code_from_bits((0.98, 0.0, 0.0, 0.0), 1.08) == 1
    with pytest.raises(MeasureError):
        measure.code_from_bits((1.2, 0.0, 0.0), VDD)
    with pytest.raises(MeasureError):
        measure.code_from_bits((1.2, np.nan, 0.0, 0.0), VDD)


def test_code_errors():
    thr = ladder()
    inputs = [0.35, 0.451, 0.443, 0.57, 0.70, 0.65]
    # right, wrong, not judged, undefined, right, right
    codes = [0, 4, 9, None, 15, 13]
    assert measure.code_errors(inputs, codes, thr) == 2
    assert measure.code_errors(inputs[::-1], codes[::-1], thr) == 2
    assert measure.code_errors(inputs, [0, 3, 9, 9, 15, 13], thr) == 0


def test_code_errors_bad_input():
    thr = ladder()
    with pytest.raises(MeasureError):
        measure.code_errors([0.35, 0.451], [0], thr)
    with pytest.raises(MeasureError):
        measure.code_errors([0.401, 0.419], [0, 1], thr)
    with pytest.raises(MeasureError):
        measure.code_errors([0.35], [16], thr)


def test_sequence_faults():
    ramp = [code for code in range(16) for _ in range(3)]
    assert measure.sequence_faults(ramp) == 0

    missing = [code for code in ramp if code != 7]
    assert measure.sequence_faults(missing) == 1

    backward = list(ramp)
    backward[20] = 5
    assert measure.sequence_faults(backward) == 1

    assert measure.sequence_faults([0, 1, 2, 4, 3, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14]) == 2
    assert measure.sequence_faults([3, 4, 5, 6], first=3, last=6) == 0
    assert measure.sequence_faults([3, 4, 6, 5], first=3, last=6) == 1
    assert measure.sequence_faults([3, 4, None, 5, 6], first=3, last=6) == 1


def test_sequence_faults_bad_input():
    with pytest.raises(MeasureError):
        measure.sequence_faults([3])
    with pytest.raises(MeasureError):
        measure.sequence_faults([3, 4], first=6, last=3)
    with pytest.raises(MeasureError):
        measure.sequence_faults([3, 17])


# decision time

def bit_waves(corners, extra=()):
    """Sample piecewise-linear bits on a non-uniform grid holding every corner."""
    times = {time for wave in corners for time, _ in wave}
    times.update(extra)
    rng = np.random.default_rng(4)
    times.update(rng.uniform(0.0, 200.0, 60))
    grid = np.array(sorted(times))
    waves = []
    for wave in corners:
        t, v = zip(*wave)
        waves.append(np.interp(grid, t, v))
    return grid * NS, waves


# code 10 before, code 5 expected; bit entries at 109.5, 118, 111.8 and 102.8 ns
SETTLE = [
    [(0, 0.0), (105, 0.0), (110, 1.2), (160, 1.2), (165, 0.0), (200, 0.0)],
    [(0, 1.2), (100, 1.2), (120, 0.0), (200, 0.0)],
    [(0, 0.0), (110, 0.0), (112, 1.2), (200, 1.2)],
    [(0, 1.2), (101, 1.2), (103, 0.0), (200, 0.0)],
]


def test_t_valid_settle():
    time, waves = bit_waves(SETTLE)
    result, wrong = measure.t_valid(time, waves, 100 * NS, 150 * NS, 5, VDD)
    assert not wrong
    assert result == pytest.approx(18.0, abs=1e-9)


def test_t_valid_follows_strobe_edges():
    time, waves = bit_waves(SETTLE)
    result, _ = measure.t_valid(time, waves, 95 * NS, 150 * NS, 5, VDD)
    assert result == pytest.approx(23.0, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.t_valid(time, waves, 150 * NS, 100 * NS, 5, VDD)


def test_t_valid_last_entry_counts():
    glitch = list(SETTLE)
    glitch[2] = [(0, 0.0), (110, 0.0), (112, 1.2), (124, 1.2), (125, 0.6), (127, 1.2), (200, 1.2)]
    time, waves = bit_waves(glitch)
    result, wrong = measure.t_valid(time, waves, 100 * NS, 150 * NS, 5, VDD)
    assert not wrong
    assert result == pytest.approx(26.6, abs=1e-9)


def test_t_valid_wrong_at_fall():
    time, waves = bit_waves(SETTLE)
    assert measure.t_valid(time, waves, 100 * NS, 150 * NS, 6, VDD) == (pytest.approx(50.0), True)

    slow = list(SETTLE)
    slow[1] = [(0, 1.2), (100, 1.2), (170, 0.0), (200, 0.0)]
    time, waves = bit_waves(slow)
    assert measure.t_valid(time, waves, 100 * NS, 150 * NS, 5, VDD) == (pytest.approx(50.0), True)


def test_t_valid_bad_input():
    time, waves = bit_waves(SETTLE)
    with pytest.raises(MeasureError):
        measure.t_valid(time, waves[:3], 100 * NS, 150 * NS, 5, VDD)
    with pytest.raises(MeasureError):
        measure.t_valid(time, waves, 100 * NS, 250 * NS, 5, VDD)
    waves[0][10] = np.inf
    with pytest.raises(MeasureError):
        measure.t_valid(time, waves, 100 * NS, 150 * NS, 5, VDD)


# power

def supply_current():
    """Pulses of 6 pC on 0.5 uA every 10 us, with a large first one as after the operating point."""
    period = 10e-6
    points = [(0.0, 0.5e-6)]
    for index in range(5):
        start = index * period + 2e-6
        peak = 0.5e-6 + (100e-3 if index == 0 else 1e-3)
        points += [(start, 0.5e-6), (start + 1e-9, peak), (start + 6e-9, peak), (start + 7e-9, 0.5e-6)]
    points.append((50e-6, 0.5e-6))
    corners = np.array([time for time, _ in points])
    coarse = np.arange(0.0, 50e-6, 0.7e-6)
    time = np.unique(np.concatenate((corners, coarse)))
    current = np.interp(time, corners, [value for _, value in points])
    return time, current, period


def test_average_power_known_pulse():
    time, current, period = supply_current()
    watts, charge = measure.average_power(time, current, VDD, 10e-6, 40e-6, period)
    assert charge == pytest.approx(11e-12, rel=1e-9)
    assert watts == pytest.approx(1.32e-6, rel=1e-9)


def test_average_power_bad_input():
    time, current, period = supply_current()
    with pytest.raises(MeasureError):
        measure.average_power(time, -current, VDD, 10e-6, 40e-6, period)
    with pytest.raises(MeasureError):
        measure.average_power(time, current, VDD, 10e-6, 35e-6, period)
    with pytest.raises(MeasureError):
        measure.average_power(time, current, VDD, 40e-6, 60e-6, period)
    with pytest.raises(MeasureError):
        measure.average_power(time, current[:-1], VDD, 10e-6, 40e-6, period)


# kick and noise

@pytest.mark.parametrize("before, after, worst", [
    ([0.6, 0.7, 0.8], [0.605, 0.69, 0.8], 0.01),
    ([0.8, 0.7, 0.6], [0.8, 0.69, 0.605], 0.01),
    ([0.6, 0.7, 0.8], [0.61, 0.696, 0.8], 0.01),
    ([0.8, 0.7, 0.6], [0.8, 0.696, 0.61], 0.01),
])
def test_kick(before, after, worst):
    assert measure.kick(before, after) == pytest.approx(worst)


def test_kick_bad_input():
    with pytest.raises(MeasureError):
        measure.kick([], [])
    with pytest.raises(MeasureError):
        measure.kick([0.6, 0.7], [0.6])
    with pytest.raises(MeasureError):
        measure.kick([0.6, np.nan], [0.6, 0.7])


def test_input_noise_known():
    # 50 uV from the stage and 45.52 uV of kT/C on 2 pF at 27 C
    assert measure.input_noise(1e-3, 20.0, 2e-12, 27.0, 0.026) == pytest.approx(0.0026006, rel=1e-4)
    # kT/C alone on 1 pF at 27 C and -40 C
    assert measure.input_noise(1e-9, 100.0, 1e-12, 27.0, 0.01) == pytest.approx(6.4374e-3, rel=1e-4)
    assert measure.input_noise(1e-9, 100.0, 1e-12, -40.0, 0.01) == pytest.approx(5.6736e-3, rel=1e-4)
    # stage noise alone
    assert measure.input_noise(4e-3, 40.0, 1.0, 27.0, 0.01) == pytest.approx(0.01, rel=1e-6)


def test_input_noise_bad_input():
    with pytest.raises(MeasureError, match="floor"):
        measure.input_noise(1e-3, 9.0, 2e-12, 27.0, 0.026)
    assert measure.input_noise(1e-3, 9.0, 2e-12, 27.0, 0.026, gain_floor=5.0) > 0
    with pytest.raises(MeasureError):
        measure.input_noise(1e-3, -20.0, 2e-12, 27.0, 0.026)
    with pytest.raises(MeasureError):
        measure.input_noise(np.nan, 20.0, 2e-12, 27.0, 0.026)
    with pytest.raises(MeasureError):
        measure.input_noise(1e-3, 20.0, 0.0, 27.0, 0.026)
    with pytest.raises(MeasureError):
        measure.input_noise(1e-3, 20.0, 2e-12, -300.0, 0.026)
    with pytest.raises(MeasureError):
        measure.input_noise(1e-3, 20.0, 2e-12, 27.0, 0.0)


# held error

def test_held_error_is_the_largest_difference_in_lsb():
    assert measure.held_error([0.40, 0.60], [0.401, 0.596], 0.02) == pytest.approx(0.2)
    assert measure.held_error([0.60, 0.40], [0.596, 0.401], 0.02) == pytest.approx(0.2)


def test_held_error_takes_the_sign_away():
    assert measure.held_error([0.5], [0.49], 0.025) == pytest.approx(0.4)


def test_held_error_needs_matching_inputs():
    with pytest.raises(MeasureError):
        measure.held_error([0.4, 0.5], [0.4], 0.02)
    with pytest.raises(MeasureError):
        measure.held_error([0.4], [float("nan")], 0.02)
    with pytest.raises(MeasureError):
        measure.held_error([0.4], [0.4], 0.0)


# latch moves

def _latch(levels, times):
    return np.interp(STROBE_TIME, times, levels)


STROBE_TIME = np.linspace(0.0, 200e-9, 2001)
RISE, FALL = 50e-9, 100e-9


def test_a_latch_that_stays_does_not_move():
    high = np.full(STROBE_TIME.size, 1.2)
    low = np.zeros(STROBE_TIME.size)
    assert measure.latch_moves(STROBE_TIME, [high, low], RISE, FALL, 1.2) == 0


def test_a_latch_that_changes_its_answer_is_not_a_move():
    rising = _latch([0.0, 0.0, 1.2, 1.2], [0.0, 60e-9, 62e-9, 200e-9])
    falling = _latch([1.2, 1.2, 0.0, 0.0], [0.0, 60e-9, 62e-9, 200e-9])
    assert measure.latch_moves(STROBE_TIME, [rising, falling], RISE, FALL, 1.2) == 0


def test_a_glitch_inside_the_strobe_is_a_move():
    glitch = _latch([0.0, 0.0, 1.2, 1.2, 0.0, 0.0], [0.0, 55e-9, 56e-9, 60e-9, 61e-9, 200e-9])
    dip = _latch([1.2, 1.2, 0.5, 1.2, 1.2], [0.0, 70e-9, 72e-9, 74e-9, 200e-9])
    small = _latch([1.2, 1.2, 0.7, 1.2, 1.2], [0.0, 70e-9, 72e-9, 74e-9, 200e-9])
    assert measure.latch_moves(STROBE_TIME, [glitch], RISE, FALL, 1.2) == 1
    assert measure.latch_moves(STROBE_TIME, [dip, small], RISE, FALL, 1.2) == 1
    assert measure.latch_moves(STROBE_TIME, [small, dip], RISE, FALL, 1.2) == 1


def test_a_glitch_outside_the_strobe_is_not_counted():
    early = _latch([0.0, 0.0, 1.2, 0.0, 0.0], [0.0, 20e-9, 21e-9, 22e-9, 200e-9])
    assert measure.latch_moves(STROBE_TIME, [early], RISE, FALL, 1.2) == 0


def test_a_latch_left_at_mid_supply_is_a_move():
    unresolved = _latch([0.0, 0.0, 0.6, 0.6], [0.0, 60e-9, 62e-9, 200e-9])
    assert measure.latch_moves(STROBE_TIME, [unresolved], RISE, FALL, 1.2) == 1


def test_latch_moves_refuses_bad_input():
    flat = np.zeros(STROBE_TIME.size)
    with pytest.raises(MeasureError):
        measure.latch_moves(STROBE_TIME, [], RISE, FALL, 1.2)
    with pytest.raises(MeasureError):
        measure.latch_moves(STROBE_TIME, [flat[:-1]], RISE, FALL, 1.2)
    with pytest.raises(MeasureError):
        measure.latch_moves(STROBE_TIME, [flat], FALL, RISE, 1.2)
    with pytest.raises(MeasureError):
        measure.latch_moves(STROBE_TIME, [flat], RISE, 195e-9, 1.2)


def test_rail_reads_both_rails_and_nothing_between():
    assert measure.rail(1.15, 1.2) == 1
    assert measure.rail(0.05, 1.2) == 0
    assert measure.rail(0.6, 1.2) is None
    assert measure.rail(1.0, 1.2) is None


def test_printed_figures_in_the_order_asked():
    log = "i_idle_ua = 4.7315070000e-01\nlow_track = -4.7e-07 from= 2.5e-05\nunsettled_latches = 2.0e+00\n"
    assert measure.printed(log, ["unsettled_latches", "i_idle_ua"]) == [2.0, 0.4731507]


@pytest.mark.parametrize("log", [
    "i_idle_ua = 4.7e-01\n",
    "i_idle_ua = 4.7e-01\nunsettled_latches = \n",
    "i_idle_ua = 4.7e-01\nunsettled_latches = two\n",
    "i_idle_ua = nan\nunsettled_latches = 0\n",
    "i_idle_ua = 4.7e-01\ni_idle_ua = 5e-01\nunsettled_latches = 0\n",
    "",
])
def test_printed_figures_fail_when_missing_or_garbled(log):
    with pytest.raises(measure.MeasureError):
        measure.printed(log, ["i_idle_ua", "unsettled_latches"])


def test_judged_channels_leave_out_the_threshold_near_the_input():
    thr = 0.4 + 0.02 * np.arange(15)
    assert measure.judged_channels(0.504, thr) == [k for k in range(15) if k != 5]
    assert measure.judged_channels(0.505, thr) == list(range(15))
    assert measure.judged_channels(0.46, thr) == [k for k in range(15) if k != 3]
    assert measure.judged_channels(0.2, thr) == list(range(15))


@pytest.mark.parametrize("value, margin", [(float("nan"), 0.25), (0.5, -0.1), ("x", 0.25)])
def test_judged_channels_fail_on_a_bad_input(value, margin):
    with pytest.raises(MeasureError):
        measure.judged_channels(value, 0.4 + 0.02 * np.arange(15), margin)


# write enable delay

def _ramp(time, at, rising=True, width=1e-9):
    """A 0 to 1.2 V step at `at` with a linear edge."""
    level = np.clip((time - at) / width, 0.0, 1.0) * 1.2
    return level if rising else 1.2 - level


def test_edge_delay_from_a_known_pair():
    time = np.linspace(0, 100e-9, 2001)
    enable, write = _ramp(time, 10e-9), _ramp(time, 25e-9)
    assert measure.edge_delay(time, enable, write, 0.6, 0, 50e-9) == pytest.approx(15.0, abs=0.01)


def test_edge_delay_of_falling_edges():
    time = np.linspace(0, 100e-9, 2001)
    enable, write = _ramp(time, 40e-9, rising=False), _ramp(time, 42e-9, rising=False)
    assert measure.edge_delay(time, enable, write, 0.6, 20e-9, 80e-9, rising=False) == pytest.approx(2.0, abs=0.01)


def test_edge_delay_fails_when_the_edges_are_swapped():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(MeasureError):
        measure.edge_delay(time, _ramp(time, 25e-9), _ramp(time, 10e-9), 0.6, 0, 50e-9)


def test_edge_delay_fails_without_an_edge_in_its_direction():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(MeasureError):
        measure.edge_delay(time, _ramp(time, 10e-9), _ramp(time, 25e-9, rising=False), 0.6, 0, 50e-9)


def test_edge_delay_fails_on_a_window_outside_the_run():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(MeasureError):
        measure.edge_delay(time, _ramp(time, 10e-9), _ramp(time, 25e-9), 0.6, 0, 200e-9)
