import numpy as np
import pytest

from tiqadc import converter, cosim
from tiqadc.measure import MeasureError

VDD = 1.2


def test_holds_follow_the_sequencer_count():
    holds = cosim.hold_times(3)
    # reset ends at 0.2 us, the first clock rises at 0.225 us, the synchroniser lets go at the
    # second rise, and smp falls on the 399th
    assert holds[0] == pytest.approx(0.225e-6 + 398 * 50e-9)
    assert np.diff(holds) == pytest.approx([10e-6, 10e-6])


def test_staircase_spans_one_and_a_half_lsb_past_the_window():
    levels = cosim.staircase()
    lsb = (0.76 - 0.40) / 14
    assert len(levels) == cosim.WARM_UP + 32
    assert levels[0] == levels[cosim.WARM_UP] == pytest.approx(0.40 - 1.5 * lsb)
    assert levels[-1] == pytest.approx(0.76 + 1.5 * lsb)
    assert np.all(np.diff(levels[cosim.WARM_UP:]) > 0)


def test_input_moves_only_after_each_hold():
    holds = cosim.hold_times(3)
    words = [float(word) for word in cosim.input_pwl([0.3, 0.5, 0.7], holds).split()]
    times, levels = words[0::2], words[1::2]
    for hold, level in zip(holds, [0.3, 0.5, 0.7]):
        assert np.interp(hold, times, levels) == pytest.approx(level)


def test_edges_in_each_direction():
    time = np.arange(6) * 1.0
    trace = np.array([0.0, 1.2, 1.2, 0.0, 0.0, 1.2])
    assert cosim.edges(time, trace, 0.6, rising=True) == pytest.approx([0.5, 4.5])
    assert cosim.edges(time, trace, 0.6, rising=False) == pytest.approx([2.5])


def synthetic(holds, codes, strobe_shift=0.0, drop_valid=None):
    time = np.arange(0, holds[-1] + 1e-6, 1e-9)
    data = {"time": time, "v(vin)": np.full(time.size, 0.5)}
    smp, stb, valid = np.full(time.size, VDD), np.zeros(time.size), np.zeros(time.size)
    bits = [np.zeros(time.size) for _ in range(4)]
    for index, (hold, code) in enumerate(zip(holds, codes)):
        smp[(time >= hold) & (time < hold + 150e-9)] = 0
        strobe = hold + 50e-9 + strobe_shift
        stb[(time >= strobe) & (time < strobe + 50e-9)] = VDD
        capture = hold + 150e-9
        if index != drop_valid:
            valid[(time >= capture) & (time < capture + 50e-9)] = VDD
        for bit in range(4):
            bits[bit][time >= capture] = VDD if code >> bit & 1 else 0
    data.update({"v(smp)": smp, "v(stb)": stb, "v(valid)": valid})
    data.update({f"v(r{bit})": bits[bit] for bit in range(4)})
    return data


def test_codes_read_at_each_valid_pulse():
    holds = cosim.hold_times(3)
    rows = cosim.conversions(synthetic(holds, [1, 6, 12]), holds, VDD)
    assert [code for *_, code in rows] == [1, 6, 12]
    assert [fall for fall, *_ in rows] == pytest.approx(holds, abs=2e-9)


def test_missing_result_or_misplaced_strobe_fails():
    holds = cosim.hold_times(3)
    with pytest.raises(MeasureError, match="2 valid pulses"):
        cosim.conversions(synthetic(holds, [1, 6, 12], drop_valid=1), holds, VDD)
    with pytest.raises(MeasureError, match="stb rose"):
        cosim.conversions(synthetic(holds, [1, 6, 12], strobe_shift=50e-9), holds, VDD)


def test_deck_drives_the_converter_through_bridges_and_kit_buffers():
    holds = cosim.hold_times(2)
    deck = cosim.deck([0.4, 0.5], holds, "seq.vvp", VDD, ["v(vin)"], "out.txt")
    assert 'd_cosim simulation="ivlng" sim_args=["seq.vvp"]' in deck
    assert "freq_array=[2e+07 2e+07]" in deck
    for pin in ("smp", "stb", "fast"):
        assert f"xbuf_{pin} {pin} {pin}_in vdd_bench 0 sg13g2_buf_1" in deck
    assert "xdut vin smp stb fast b0 b1 b2 b3 vdd 0 tiq_adc" in deck
    assert f".tran 1n {holds[-1] + converter.CAPTURE + converter.TAIL:.12g} 0 {converter.MAX_STEP}" in deck
