import numpy as np
import pytest

from tiqadc import converter, cosim
from tiqadc.measure import MeasureError

VDD = 1.2
NS = 1e-9
US = 1e-6
LADDER = 0.42 + 0.025 * np.arange(15)


def short_plan(**window):
    # warm-up, in, out, out (wake), clear while out, out (wake again), then two at 1 MS/s
    scenario = [(7, False, False), (5, False, False), (12, False, False), (14, False, False),
                (15, False, True), (1, False, False), (6, True, False), (9, True, False)]
    return cosim.Plan.from_scenario(scenario, **window)


# schedule

def test_holds_follow_the_sequencer_count():
    plan = cosim.Plan.from_scenario()
    # reset ends at 0.2 us, the first clock rises at 0.225 us, the synchroniser lets go at the
    # second rise, and smp falls on the 399th
    assert plan.hold(0) == pytest.approx(0.225 * US + 398 * 50 * NS)
    assert plan.capture(0) - plan.hold(0) == pytest.approx(150 * NS)
    assert plan.strobe_rise(0) - plan.hold(0) == pytest.approx(50 * NS)


def test_periods_shorten_at_the_boundary_after_fast():
    plan = short_plan()
    periods = np.diff([plan.hold(index) for index in range(8)])
    assert periods == pytest.approx([10 * US] * 5 + [1 * US, 1 * US])
    assert plan.fast_changes() == [6]


def test_scenario_wakes_on_the_second_result_outside_and_clears():
    plan = cosim.Plan.from_scenario()
    wake = cosim.expected_wake(plan.codes, plan.low, plan.high, plan.count, plan.clears)
    assert [int(level) for level in wake] == [0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1]
    assert sum(plan.fast) == 4 and plan.fast_changes() == [11]


def test_levels_sit_in_the_middle_of_each_bin():
    lsb = 0.025
    assert cosim.bin_middle(0, LADDER) == pytest.approx(LADDER[0] - lsb / 2)
    assert cosim.bin_middle(15, LADDER) == pytest.approx(LADDER[-1] + lsb / 2)
    for code in range(16):
        level = cosim.bin_middle(code, LADDER)
        assert np.count_nonzero(LADDER < level) == code
        assert np.min(np.abs(LADDER - level)) == pytest.approx(lsb / 2)


def pwl_at(text, time):
    words = [float(word.replace("{vdd}", str(VDD))) for word in text.split()]
    return float(np.interp(time, words[0::2], words[1::2]))


def test_input_moves_after_each_hold_at_its_own_rate():
    plan = short_plan()
    levels = [0.30 + 0.05 * index for index in range(8)]
    text = cosim.input_pwl(plan, levels)
    for index, level in enumerate(levels):
        assert pwl_at(text, plan.hold(index)) == pytest.approx(level)
        assert pwl_at(text, plan.strobe_rise(index) + 60 * NS) == pytest.approx(level)
    # the first 1 MS/s level is in place before smp rises for its track
    assert pwl_at(text, plan.capture(5)) == pytest.approx(levels[6])


def test_core_writes_fast_and_clear_in_the_middle_of_a_period():
    plan = short_plan()
    fast = cosim.step_pwl(cosim.fast_steps(plan))
    middle = plan.capture(4) + 5 * US
    assert pwl_at(fast, middle - NS) == 0 and pwl_at(fast, middle + 2 * NS) == VDD
    assert pwl_at(fast, plan.capture(7)) == VDD
    clear = cosim.step_pwl(cosim.clear_steps(plan))
    rise = plan.capture(3) + 5 * US
    assert pwl_at(clear, rise - NS) == 0
    assert pwl_at(clear, rise + 2 * NS) == VDD and pwl_at(clear, rise + 199 * NS) == VDD
    assert pwl_at(clear, rise + 202 * NS) == 0


def test_deck_drives_the_converter_through_bridges_and_kit_buffers():
    plan = short_plan()
    deck = cosim.deck(plan, [0.5] * 8, "seq.vvp", VDD, ["v(vin)"], "out.txt")
    assert 'd_cosim simulation="ivlng" sim_args=["seq.vvp"]' in deck
    assert "freq_array=[2e+07 2e+07]" in deck
    for pin in ("smp", "stb", "fast"):
        assert f"xbuf_{pin} {pin} {pin}_in vdd_bench 0 sg13g2_buf_1" in deck
    assert "xdut vin smp stb fast b0 b1 b2 b3 vdd 0 tiq_adc" in deck
    # low 4, high 11 and count 2 on the core's pins, and the core's fast apart from adc_fast
    assert ("acore [rst_a enable_a fast_a 0 vdd_bench 0 0 vdd_bench 0 vdd_bench vdd_bench "
            "0 vdd_bench 0 clear_a]") in deck
    assert "fast_core_d" in deck and "[smp_d stb_d adc_fast_d" in deck
    assert f".tran 1n {plan.stop:.12g} 0 {converter.FAST.max_step}" in deck


def test_steps_are_forced_over_each_strobe_and_valid_fall():
    plan = short_plan()
    times = np.array([float(word) for word in cosim.forced_steps(plan).split()[0::2]])
    assert np.all(np.diff(times) > 0)
    for index in range(8):
        for edge in (plan.strobe_rise(index) + 25 * NS, plan.capture(index) + cosim.CLOCK):
            assert np.min(np.abs(times - edge)) <= 0.5 * NS
            assert np.max(np.diff(times[(times > edge - 20 * NS) & (times < edge + 5 * NS)])) <= 1.001 * NS


# measurement

def test_edges_in_each_direction():
    time = np.arange(6) * 1.0
    trace = np.array([0.0, 1.2, 1.2, 0.0, 0.0, 1.2])
    assert cosim.edges(time, trace, 0.6, rising=True) == pytest.approx([0.5, 4.5])
    assert cosim.edges(time, trace, 0.6, rising=False) == pytest.approx([2.5])


def test_misplaced_counts_each_fault_once_in_either_order():
    assert cosim.misplaced([1.0, 2.0], [1.0, 2.0], 0.1) == 0
    assert cosim.misplaced([1.0, 2.5], [1.0, 2.0], 0.1) == 1
    assert cosim.misplaced([2.5, 1.0], [2.0, 1.0], 0.1) == 1
    assert cosim.misplaced([1.0], [1.0, 2.0], 0.1) == 1
    assert cosim.misplaced([1.0, 1.05, 2.0], [1.0, 2.0], 0.1) == 1
    assert cosim.misplaced([1.0, 2.0, 3.0, 4.0], [1.0, 2.0], 0.1) == 2


def test_wake_rules():
    # count 0 and 1 both wake on the first result outside
    assert cosim.expected_wake([5, 12], 4, 11, 0, set()) == [False, True]
    assert cosim.expected_wake([5, 12], 4, 11, 1, set()) == [False, True]
    # a result inside restarts the run
    assert cosim.expected_wake([12, 5, 12, 13], 4, 11, 2, set()) == [False, False, False, True]
    # the clear's own result starts the new run, and a wake raised there wins
    assert cosim.expected_wake([12, 13, 14, 15], 4, 11, 2, {2}) == [False, True, False, True]
    assert cosim.expected_wake([5, 13, 14], 4, 11, 1, {2}) == [False, True, True]
    # low above high leaves no code inside
    assert cosim.expected_wake([7], 9, 3, 1, set()) == [True]
    with pytest.raises(MeasureError, match="undefined"):
        cosim.expected_wake([5, None], 4, 11, 2, set())


def pulses(time, intervals):
    level = np.zeros(time.size)
    for start, stop in intervals:
        level[(time >= start) & (time < stop)] = VDD
    return level


def synthetic(plan, converted=None, registered=None, wake=None, stb_late=None, drop_valid=None,
              fast_late=False):
    """Waveforms of a right run of plan on the ladder, with the faults asked for."""
    count = len(plan.codes)
    converted = list(plan.codes) if converted is None else converted
    registered = list(converted) if registered is None else registered
    if wake is None:
        wake = cosim.expected_wake(registered, plan.low, plan.high, plan.count, plan.clears)
    time = np.arange(0, plan.stop, NS)
    holds = [plan.hold(index) for index in range(count)]
    captures = [plan.capture(index) for index in range(count)]
    clock = cosim.CLOCK

    strobes = [(hold + clock, hold + 2 * clock) for hold in holds]
    if stb_late is not None:
        strobes[stb_late] = (holds[stb_late] + 2 * clock, holds[stb_late] + 3 * clock)
    valid = [(capture, capture + clock) for index, capture in enumerate(captures) if index != drop_valid]
    first_fast = plan.fast_changes()[-1]
    fast_rise = captures[first_fast] if fast_late else captures[first_fast - 1]
    source = [float(word) for word in cosim.input_pwl(plan, [cosim.bin_middle(code, LADDER) for code in plan.codes]).split()]
    data = {
        "time": time,
        "v(vin)": np.interp(time, source[0::2], source[1::2]),
        "v(smp)": VDD - pulses(time, list(zip(holds, captures))),
        "v(stb)": pulses(time, strobes),
        "v(valid)": pulses(time, valid),
        "v(fast)": pulses(time, [(fast_rise, time[-1] + 1)]),
        "vdd#branch": np.full(time.size, -0.5e-6),
    }
    for bit in range(4):
        data[f"v(b{bit})"] = pulses(time, [(hold + 2 * clock, end) for hold, end, code in
                                           zip(holds, holds[1:] + [time[-1] + 1], converted) if code >> bit & 1])
        data[f"v(r{bit})"] = pulses(time, [(capture, end) for capture, end, code in
                                           zip(captures, captures[1:] + [time[-1] + 1], registered) if code >> bit & 1])
    data["v(wake)"] = pulses(time, [(capture, end) for capture, end, high in
                                    zip(captures, captures[1:] + [time[-1] + 1], wake) if high])
    return data


def figures(plan, data):
    rows = cosim.results(data, plan, VDD)
    return (cosim.code_errors(rows, plan, LADDER), cosim.wake_errors(data, rows, plan, VDD)[0],
            cosim.sequence_errors(data, plan, VDD))


@pytest.fixture(scope="module")
def plan():
    return short_plan()


def test_a_right_run_has_no_error(plan):
    data = synthetic(plan)
    assert figures(plan, data) == (0, 0, 0)
    assert cosim.slow_power(data, plan, VDD) == pytest.approx(0.6e-6)


def test_wake_one_result_early_or_late_counts_once(plan):
    wake = cosim.expected_wake(plan.codes, plan.low, plan.high, plan.count, plan.clears)
    assert [int(level) for level in wake] == [0, 0, 0, 1, 0, 1, 1, 1]
    early = list(wake)
    early[2] = True
    assert figures(plan, synthetic(plan, wake=early)) == (0, 1, 0)
    late = list(wake)
    late[5] = False
    assert figures(plan, synthetic(plan, wake=late)) == (0, 1, 0)


def test_wake_that_ignores_the_clear_counts_once(plan):
    wake = cosim.expected_wake(plan.codes, plan.low, plan.high, plan.count, plan.clears)
    cleared = min(plan.clears)
    assert wake[cleared] is False and wake[cleared - 1] is True
    held = list(wake)
    held[cleared] = True
    assert figures(plan, synthetic(plan, wake=held)) == (0, 1, 0)


def test_wake_glitch_between_results_counts(plan):
    data = synthetic(plan)
    time = data["time"]
    data["v(wake)"] = data["v(wake)"] + pulses(time, [(plan.hold(1) - 3 * US, plan.hold(1) - 2 * US)])
    assert figures(plan, data) == (0, 2, 0)


def test_repeated_time_points_are_read(plan):
    data = synthetic(plan)
    index = np.searchsorted(data["time"], plan.hold(3)) + 1
    repeated = {name: np.insert(values, index, values[index]) for name, values in data.items()}
    assert figures(plan, repeated) == (0, 0, 0)


def test_strobe_one_clock_late_counts_its_two_edges(plan):
    assert figures(plan, synthetic(plan, stb_late=2)) == (0, 0, 2)


def test_missing_valid_pulse_counts(plan):
    assert figures(plan, synthetic(plan, drop_valid=3)) == (0, 0, 2)


def test_fast_one_period_late_moves_the_schedule(plan):
    assert figures(plan, synthetic(plan, fast_late=True)) == (0, 0, 1)
    late = cosim.Plan.from_scenario([(7, False, False), (5, False, False), (12, False, False),
                                     (14, False, False), (15, False, True), (1, False, False),
                                     (6, False, False), (9, True, False)])
    # six edges of each of the last two conversions, and the fast pin, away from their places
    assert cosim.sequence_errors(synthetic(late), plan, VDD) == 13


def test_wrong_code_and_result_unlike_the_converter_count(plan):
    wrong = list(plan.codes)
    wrong[2] += 1
    assert figures(plan, synthetic(plan, converted=wrong, registered=list(plan.codes)))[0] == 1
    assert figures(plan, synthetic(plan, converted=wrong))[0] == 1
    # the warm-up is not judged
    warm = list(plan.codes)
    warm[0] = 3
    assert figures(plan, synthetic(plan, converted=warm))[0] == 0


def test_missing_or_garbled_input_fails(plan):
    data = synthetic(plan)
    missing = {name: values for name, values in data.items() if name != "v(wake)"}
    with pytest.raises(MeasureError, match="wake"):
        cosim.results(missing, plan, VDD)
    garbled = dict(data, **{"v(stb)": np.where(data["time"] > 30 * US, np.nan, data["v(stb)"])})
    with pytest.raises(MeasureError, match="not finite"):
        cosim.sequence_errors(garbled, plan, VDD)
    short = dict(data, **{"v(r0)": data["v(r0)"][:-5]})
    with pytest.raises(MeasureError, match="points"):
        cosim.results(short, plan, VDD)
    backward = dict(data, time=data["time"][::-1])
    with pytest.raises(MeasureError, match="time does not increase"):
        cosim.sequence_errors(backward, plan, VDD)
    cut = {name: values[data["time"] < plan.capture(5)] for name, values in data.items()}
    with pytest.raises(MeasureError, match="cover"):
        cosim.results(cut, plan, VDD)


def test_plan_rejects_a_code_outside_the_range():
    with pytest.raises(MeasureError, match="outside"):
        cosim.Plan.from_scenario([(7, False, False), (16, False, False)])
