import math
from pathlib import Path

import numpy as np
import pytest

from tiqadc import bench_settling, converter
from tiqadc.bench_settling import CASES, RESISTANCES
from tiqadc.measure import MeasureError

CASES_FOLDER = Path(__file__).parent / "cases"
VDD = 1.2
LSB = 0.025
HOLD_CAPACITANCE = 21.5e-12


def exponential(start, level, tau, begin, hold, points=20001):
    time = np.linspace(0.0, hold + 1e-6, points)
    source = np.where(time < begin, start, level)
    vh = np.where(time < begin, start, level + (start - level) * np.exp(-(time - begin) / tau))
    return time, vh, source


def pwl_points(pwl):
    words = [float(word) for word in pwl.split()]
    return np.array(words[0::2]), np.array(words[1::2])


# error at the hold instant

@pytest.mark.parametrize("start, level", [(0.12, 0.55), (1.08, 0.55)])
def test_step_error_of_a_known_exponential(start, level):
    tau, track = 1e-6, 5e-6
    time, vh, source = exponential(start, level, tau, 1e-6, 1e-6 + track)
    expected = abs(start - level) * math.exp(-track / tau) / LSB
    assert bench_settling.step_error(time, vh, source, 1e-6 + track, level, LSB) == pytest.approx(expected, rel=1e-3)


def test_step_error_grows_with_the_time_constant():
    short = bench_settling.step_error(*exponential(0.12, 0.6, 1e-6, 1e-6, 6e-6), 6e-6, 0.6, LSB)
    long = bench_settling.step_error(*exponential(0.12, 0.6, 2e-6, 1e-6, 6e-6), 6e-6, 0.6, LSB)
    assert long / short == pytest.approx(math.exp(2.5), rel=1e-3)


def test_step_error_fails_when_the_source_is_not_at_its_level():
    time, vh, source = exponential(0.12, 0.55, 1e-6, 1e-6, 6e-6)
    with pytest.raises(MeasureError, match="not at its level"):
        bench_settling.step_error(time, vh, source, 6e-6, 0.6, LSB)
    with pytest.raises(MeasureError, match="not at its level"):
        bench_settling.step_error(time, vh, source, 0.5e-6, 0.55, LSB)


@pytest.mark.parametrize("change", ["nan_vh", "short_source", "outside", "zero_lsb", "time_back"])
def test_step_error_fails_on_garbled_input(change):
    time, vh, source = exponential(0.12, 0.55, 1e-6, 1e-6, 6e-6)
    when, lsb = 6e-6, LSB
    if change == "nan_vh":
        vh[100] = np.nan
    elif change == "short_source":
        source = source[:-1]
    elif change == "outside":
        when = 1.0
    elif change == "zero_lsb":
        lsb = 0.0
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        bench_settling.step_error(time, vh, source, when, 0.55, lsb)


# worst step

@pytest.mark.parametrize("pairs", [[("a", 0.02), ("b", 0.07)], [("b", 0.07), ("a", 0.02)]])
def test_worst_picks_the_largest_in_either_order(pairs):
    assert bench_settling.worst(pairs) == ("b", 0.07)
    assert bench_settling.worst(dict(pairs)) == ("b", 0.07)


def test_worst_fails_on_nothing_or_nan():
    with pytest.raises(MeasureError):
        bench_settling.worst([])
    with pytest.raises(MeasureError):
        bench_settling.worst([("a", 0.02), ("b", float("nan"))])
    with pytest.raises(MeasureError):
        bench_settling.worst([("a", "garbled")])


# largest source resistance

def single_pole(resistances, track, step):
    return [step / LSB * math.exp(-track / (resistance * HOLD_CAPACITANCE)) for resistance in resistances]


@pytest.mark.parametrize("track", [9.85e-6, 0.85e-6])
def test_largest_resistance_of_a_known_settling(track):
    step = 0.8 * VDD
    exact = track / (HOLD_CAPACITANCE * math.log(step / LSB / 0.1))
    errors = single_pole(RESISTANCES, track, step)
    found = bench_settling.largest_resistance(RESISTANCES, errors)
    assert found == pytest.approx(exact, rel=0.1)
    assert single_pole([found * 0.8], track, step)[0] < 0.1 < single_pole([found * 1.25], track, step)[0]


def test_largest_resistance_halves_with_the_track_time():
    step = 0.8 * VDD
    long = bench_settling.largest_resistance(RESISTANCES, single_pole(RESISTANCES, 4e-6, step))
    short = bench_settling.largest_resistance(RESISTANCES, single_pole(RESISTANCES, 2e-6, step))
    assert short / long == pytest.approx(0.5, rel=0.1)


def test_largest_resistance_interpolates_on_a_log_scale():
    assert bench_settling.largest_resistance([1e3, 4e3], [0.01, 1.0]) == pytest.approx(2e3)
    assert bench_settling.largest_resistance([1e3, 4e3, 16e3], [0.01, 0.05, 0.2]) == pytest.approx(8e3)


def test_largest_resistance_takes_the_first_crossing():
    assert bench_settling.largest_resistance([1e3, 4e3, 16e3, 64e3], [0.01, 1.0, 0.05, 2.0]) == pytest.approx(2e3)


@pytest.mark.parametrize("resistances, errors", [
    ([1e3, 2e3, 5e3], [0.01, 0.02, 0.05]),
    ([1e3, 2e3, 5e3], [0.2, 0.5, 1.0]),
    ([1e3, 2e3], [0.01]),
    ([2e3, 1e3], [0.01, 1.0]),
    ([0.0, 1e3], [0.01, 1.0]),
    ([1e3, 2e3], [0.01, float("nan")]),
    ([1e3, 2e3], [-0.01, 1.0]),
    ([1e3], [0.01]),
])
def test_largest_resistance_fails_off_the_sweep_or_on_garbled_input(resistances, errors):
    with pytest.raises(MeasureError):
        bench_settling.largest_resistance(resistances, errors)


# schedule and deck

@pytest.mark.parametrize("case", CASES)
def test_source_moves_while_the_switch_is_open(case):
    start = 0.1 * VDD
    times, levels = pwl_points(bench_settling.source_pwl(case, start, VDD))
    smp_times, smp_levels = pwl_points(bench_settling.smp_pwl(case).replace("{vdd}", "1"))
    assert np.all(np.diff(times) > 0) and np.all(np.diff(smp_times) > 0)
    measured, stop = bench_settling.schedule(case)
    assert stop > measured[-1]
    for hold, level in zip(measured, bench_settling.targets(start, VDD)):
        begin = hold - case.period
        assert np.interp(begin, times, levels) == pytest.approx(start)
        assert np.interp(begin + converter.CAPTURE, times, levels) == pytest.approx(level)
        assert np.interp(hold, times, levels) == pytest.approx(level)
        moving = (times > begin) & (times < begin + converter.CAPTURE)
        assert np.all(np.interp(times[moving], smp_times, smp_levels) == 0)
        track = (smp_times > begin + converter.CAPTURE) & (smp_times < hold)
        assert np.all(smp_levels[track] == 1)
        assert np.interp(hold - 0.5e-9, smp_times, smp_levels) == 1
        assert np.interp(hold + 2e-9, smp_times, smp_levels) == 0
        assert np.interp(hold + converter.CAPTURE + 2e-9, smp_times, smp_levels) == 1
        assert np.interp(hold + converter.CAPTURE, times, levels) == pytest.approx(start)
    assert case.track == pytest.approx({"slow": 9.85e-6, "fast": 0.85e-6, "pair": 0.85e-6}[case.name])


def test_targets_reach_the_far_end_of_the_range():
    assert bench_settling.targets(0.1 * VDD, VDD)[-1] == pytest.approx(0.9 * VDD)
    assert bench_settling.targets(0.9 * VDD, VDD)[-1] == pytest.approx(0.1 * VDD)
    assert 0.55 in bench_settling.targets(0.1 * VDD, VDD)


@pytest.mark.parametrize("case", CASES)
def test_deck_drives_each_copy_through_its_resistance_and_kit_buffers(case):
    deck = bench_settling.deck(case, 0.12, VDD, "out.txt")
    for index, resistance in enumerate(case.resistances):
        assert f"rsrc{index} src vin{index} {resistance:g}\n" in deck
        assert f"cpin{index} vin{index} 0 1p" in deck
        assert f"xbuf_smp{index} smp{index} smp_in vdd_bench 0 sg13g2_buf_1" in deck
        assert f"xsample{index} vin{index} vh{index} smp_t{index} smp_c{index} {'vdd_bench' if case.fast else '0'} vdd 0 tiq_sample" in deck
        assert f"xarray{index} vh{index} en{index} en_b{index} t1_{index} " in deck
    assert deck.count("tiq_array") == len(case.resistances)
    assert "vstb stb_in 0 0\n" in deck
    assert "wrdata out.txt v(src) v(vh0)" in deck


# table of a run

def test_errors_map_each_copy_to_its_column():
    case = CASES[1]
    start = 0.1 * VDD
    times, levels = pwl_points(bench_settling.source_pwl(case, start, VDD))
    time = np.union1d(times, np.linspace(0.0, bench_settling.schedule(case)[1], 5001))
    source = np.interp(time, times, levels)
    offsets = [0.001 * (index + 1) * (-1) ** index for index in range(len(case.resistances))]
    data = {"time": time, "v(src)": source}
    data.update({f"v(vh{index})": source + offset for index, offset in enumerate(offsets)})
    table = bench_settling.errors(case, start, VDD, LSB, data)
    assert table.shape == (len(bench_settling.targets(start, VDD)), len(case.resistances))
    assert table == pytest.approx(np.tile(np.abs(offsets) / LSB, (table.shape[0], 1)))


def test_read_fails_on_a_missing_or_garbled_run(tmp_path):
    case = CASES[2]
    with pytest.raises(MeasureError):
        bench_settling.read(tmp_path / "missing.txt", case)
    with pytest.raises(MeasureError):
        bench_settling.read(CASES_FOLDER / "wrdata_word.txt", case)
    partial = tmp_path / "partial.txt"
    partial.write_text("time v(src)\n0 0.12\n1e-6 0.12\n")
    with pytest.raises(MeasureError, match="v\\(vh0\\)"):
        bench_settling.read(partial, case)
    good = tmp_path / "good.txt"
    good.write_text("time v(src) v(vh0)\n0 0.12 0.12\n1e-6 0.12 0.1201\n")
    assert bench_settling.read(good, case)["v(vh0)"][1] == pytest.approx(0.1201)
