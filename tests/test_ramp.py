import re

import numpy as np
import pytest

from tiqadc import bench_ramp, bench_ramp_fast, converter, measure
from tiqadc.measure import MeasureError

LADDER = 0.42 + 0.025 * np.arange(15)
VDD = 1.2
NS = 1e-9


# 1 MS/s timing

def test_fast_conversions_are_one_microsecond_apart():
    schedule = converter.Schedule([0.5] * 4, converter.FAST)
    assert schedule.hold(2) - schedule.hold(1) == pytest.approx(1e-6)
    assert schedule.capture(2) - schedule.hold(2) == pytest.approx(150 * NS)
    assert schedule.stop == pytest.approx(converter.FIRST_HOLD + 4e-6)


def test_fast_input_moves_between_the_strobe_and_the_track():
    schedule = converter.Schedule([0.1, 0.7, 0.3], converter.FAST)
    words = [float(word) for word in schedule.input_pwl().split()]
    times, levels = np.array(words[0::2]), np.array(words[1::2])
    assert np.all(np.diff(times) > 0)
    for index, level in enumerate([0.1, 0.7, 0.3]):
        assert np.interp(schedule.hold(index), times, levels) == pytest.approx(level)
        assert np.interp(schedule.strobe_fall(index) + NS, times, levels) == pytest.approx(level)
    for index, level in enumerate([0.7, 0.3], 1):
        # settled before smp rises, so the whole track time is left
        assert np.interp(schedule.capture(index - 1) - NS, times, levels) == pytest.approx(level)


def test_fast_pin_follows_the_rate():
    slow = converter.bench(converter.Schedule.warmed([0.5]), ["v(vin)"], "data.txt")
    fast = converter.bench(converter.Schedule.warmed([0.5], converter.FAST), ["v(vin)"], "data.txt")
    assert "xdut vin smp stb 0 b0 b1 b2 b3 vdd 0 tiq_adc" in slow
    assert "xdut vin smp stb vdd_bench b0 b1 b2 b3 vdd 0 tiq_adc" in fast


def test_converter_ports_put_fast_after_the_strobe():
    text = (converter.ROOT / "spice" / "tiq_adc.sp").read_text()
    ports = re.search(r"(?m)^\.subckt tiq_adc (.*)$", text).group(1).split()
    assert ports == ["vin", "smp", "stb", "fast", "b0", "b1", "b2", "b3", "vdd", "vss"]


def test_idle_bench_raises_fast_for_its_last_window_only():
    deck = converter.deck_body("idle.sp").splitlines()
    assert [line for line in deck if line.startswith("xdut ")] == ["xdut vin smp stb fast b0 b1 b2 b3 vdd 0 tiq_adc"]
    assert "xbuf_fast fast fast_in vdd_bench 0 sg13g2_buf_1" in deck
    source = next(line for line in deck if line.startswith("vfast "))
    words = source.split("PWL(", 1)[1].rstrip(")").split()
    times = [float(word.replace("u", "e-6")) for word in words[0::2]]
    levels = words[1::2]
    # low through the three windows with fast low, high from the fourth on
    assert levels[0] == "0" and times[1] == pytest.approx(240e-6) and levels[-1] == "{vdd}"


@pytest.mark.parametrize("rate", [converter.SLOW, converter.FAST])
def test_each_rate_sets_its_step_limit(rate):
    deck = converter.bench(converter.Schedule.warmed([0.5, 0.6], rate), ["v(vin)"], "data.txt")
    words = deck.split(".tran", 1)[1].split()
    step = float(words[3].replace("u", "e-6").replace("n", "e-9"))
    assert words[3] == rate.max_step
    assert 0.999 * 100 * NS <= step <= rate.period


def test_ramp_figures_are_unchanged_and_fast_adds_the_held_error():
    assert bench_ramp.FIGURES == ["code_errors", "sequence_faults", "undefined_codes", "power_uw", "charge_pc",
                                  "kick_mv", "latch_moves"]
    assert bench_ramp_fast.FIGURES == bench_ramp.FIGURES + ["held_error_lsb"]
    assert bench_ramp_fast.SEGMENT <= 16


# ramp figures from known waveforms

def synthetic_runs(rate, segment=16, kick=0.0, offset=0.0, current=10e-6, warm_current=1e-3, worst=None):
    """Runs whose codes are right, whose vh moves by kick during each strobe and sits offset from
    vin before it, and whose supply draws current (warm_current in the warm-up)."""
    levels = bench_ramp.ramp_levels(LADDER)
    runs = []
    for number, part in enumerate(converter.segments(levels, segment)):
        schedule = converter.Schedule.warmed(part, rate)
        time = np.arange(0.0, schedule.stop + converter.TAIL, NS)
        vin = np.interp(time, *_pwl(schedule.input_pwl()))
        vh, supply = vin.copy(), np.full(time.size, current)
        supply[time < schedule.hold(schedule.warm_up)] = warm_current
        bits = np.zeros((4, time.size))
        latches = np.zeros((15, time.size))
        for index in range(len(schedule.levels)):
            inside = (time >= schedule.hold(index)) & (time < schedule.hold(index + 1))
            level = schedule.levels[index]
            extra = kick * (3 if worst == (number, index) else 1)
            vh[inside] = level + offset + extra * (time[inside] >= schedule.strobe_rise(index) + 10 * NS)
            code = measure.ideal_code(level, LADDER)
            written = time >= schedule.strobe_rise(index) + 20 * NS
            latches[:, inside & written] = VDD * (LADDER < level)[:, None]
            if index:
                latches[:, inside & ~written] = VDD * (LADDER < schedule.levels[index - 1])[:, None]
            captured = time >= schedule.capture(index) + NS
            for bit in range(4):
                bits[bit, inside & captured] = VDD * (code >> bit & 1)
                if index:
                    earlier = measure.ideal_code(schedule.levels[index - 1], LADDER)
                    bits[bit, inside & ~captured] = VDD * (earlier >> bit & 1)
        data = {"time": time, "v(vin)": vin, "v(xdut.vh)": vh, "vdd#branch": -supply}
        data.update({f"v(q{bit})": bits[bit] for bit in range(4)})
        data.update({node: latches[k] for k, node in enumerate(converter.LATCHES)})
        runs.append((schedule, data))
    return runs


def _pwl(words):
    values = [float(word) for word in words.split()]
    return values[0::2], values[1::2]


def test_fast_ramp_figures_from_known_waveforms():
    found, inputs, codes = bench_ramp.figures(synthetic_runs(converter.FAST, kick=2e-3, offset=0.5e-3), LADDER, VDD)
    assert len(codes) == 128
    assert found["code_errors"] == 0 and found["sequence_faults"] == 0 and found["latch_moves"] == 0
    # 10 uA at 1.2 V, warm-up left out, 10 pC in each 1 us conversion
    assert found["power_uw"] == pytest.approx(12.0, rel=1e-3)
    assert found["charge_pc"] == pytest.approx(10.0, rel=1e-3)
    assert found["kick_mv"] == pytest.approx(2.0, rel=1e-3)
    # vh at the strobe's fall is 2.5 mV from vin at the hold, 0.1 LSB of 25 mV
    assert found["held_error_lsb"] == pytest.approx(0.1, rel=1e-3)


def test_slow_ramp_charge_takes_the_ten_microsecond_period():
    found, _, _ = bench_ramp.figures(synthetic_runs(converter.SLOW, segment=64), LADDER, VDD)
    assert found["power_uw"] == pytest.approx(12.0, rel=1e-3)
    assert found["charge_pc"] == pytest.approx(100.0, rel=1e-3)


def test_a_negative_kick_and_offset_keep_their_size():
    found, _, _ = bench_ramp.figures(synthetic_runs(converter.FAST, kick=-2e-3, offset=-0.5e-3), LADDER, VDD)
    assert found["kick_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["held_error_lsb"] == pytest.approx(0.1, rel=1e-3)


def test_the_held_error_cancels_when_the_kick_undoes_the_offset():
    found, _, _ = bench_ramp.figures(synthetic_runs(converter.FAST, kick=-2e-3, offset=2e-3), LADDER, VDD)
    assert found["kick_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["held_error_lsb"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("worst", [(0, 1), (7, 16)])
def test_the_largest_kick_is_found_in_the_first_or_the_last_run(worst):
    found, _, _ = bench_ramp.figures(synthetic_runs(converter.FAST, kick=1e-3, worst=worst), LADDER, VDD)
    assert found["kick_mv"] == pytest.approx(3.0, rel=1e-3)
    assert found["held_error_lsb"] == pytest.approx(0.12, rel=1e-3)


def test_a_wrong_code_is_counted():
    runs = synthetic_runs(converter.FAST)
    schedule, data = runs[3]
    index = schedule.warm_up + 5
    window = (data["time"] >= schedule.capture(index)) & (data["time"] < schedule.hold(index + 1))
    data["v(q3)"][window] = VDD - data["v(q3)"][window]
    found, _, _ = bench_ramp.figures(runs, LADDER, VDD)
    assert found["code_errors"] == 1


def test_a_garbled_trace_fails():
    runs = synthetic_runs(converter.FAST)
    schedule, data = runs[2]
    data["v(xdut.vh)"][data["time"] > schedule.hold(schedule.warm_up)] = np.nan
    with pytest.raises(MeasureError):
        bench_ramp.figures(runs, LADDER, VDD)


def test_a_reversed_supply_current_fails():
    runs = [(schedule, dict(data, **{"vdd#branch": -data["vdd#branch"]})) for schedule, data in synthetic_runs(converter.FAST)]
    with pytest.raises(MeasureError):
        bench_ramp.figures(runs, LADDER, VDD)


def test_no_judged_conversion_fails():
    with pytest.raises(MeasureError):
        bench_ramp.figures([], LADDER, VDD)
