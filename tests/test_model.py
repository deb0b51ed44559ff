import math
import re
from pathlib import Path

import numpy as np
import pytest

from tiqadc import bench_model, model
from tiqadc.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 1.2
GRID = np.linspace(0.0, VDD, 2401)
LADDER = 0.4 + 0.025 * np.arange(15)


def square_law(gain, threshold, vgs):
    """A square-law current with a small exponential tail below threshold."""
    over = vgs - threshold
    return np.where(over > 0, gain * over ** 2, 0.0) + 1e-11 * np.exp(np.minimum(over, 0.0) / 0.05)


def stacks(kn, vtn, kp, vtp, shift_n=0.0, shift_p=0.0):
    down = model.Stack(GRID, square_law(kn, vtn, GRID), square_law(kn, vtn + shift_n, GRID))
    up = model.Stack(GRID, square_law(kp, vtp, VDD - GRID), square_law(kp, vtp + shift_p, VDD - GRID))
    return down, up


def analytic_vm(kn, vtn, kp, vtp):
    ratio = math.sqrt(kp / kn)
    return (vtn + ratio * (VDD - vtp)) / (1 + ratio)


# threshold from the stacks' currents

def test_solve_gives_the_square_law_switching_voltage():
    for kn, kp in ((1e-4, 4e-4), (4e-4, 1e-4)):
        channel = model.solve(*stacks(kn, 0.3, kp, 0.35))
        assert channel.threshold == pytest.approx(analytic_vm(kn, 0.3, kp, 0.35), abs=1e-4)


def test_solve_slopes_are_the_two_transconductances():
    kn, kp = 1e-4, 4e-4
    vm = analytic_vm(kn, 0.3, kp, 0.35)
    channel = model.solve(*stacks(kn, 0.3, kp, 0.35))
    assert channel.gm_n == pytest.approx(2 * kn * (vm - 0.3), rel=1e-3)
    assert channel.gm_p == pytest.approx(2 * kp * (VDD - vm - 0.35), rel=1e-3)
    assert channel.current == pytest.approx(kn * (vm - 0.3) ** 2, rel=1e-3)


def test_gating_weight_is_the_current_lost_per_volt():
    kn = 1e-4
    channel = model.solve(*stacks(kn, 0.3, 4e-4, 0.35, shift_n=model.GATE_STEP))
    assert channel.gate_n == pytest.approx(channel.gm_n, rel=0.02)
    assert channel.gate_p == pytest.approx(0.0, abs=1e-12)


def test_swapped_stacks_fail():
    down, up = stacks(1e-4, 0.3, 4e-4, 0.35)
    with pytest.raises(model.ModelError):
        model.solve(up, down)


def test_stacks_that_never_cross_fail():
    down = model.Stack(GRID, square_law(1e-4, 0.3, GRID), square_law(1e-4, 0.3, GRID))
    up = model.Stack(GRID, np.full(GRID.size, 1.0), np.full(GRID.size, 1.0))
    with pytest.raises(model.ModelError):
        model.solve(down, up)


def test_stack_rejects_a_garbled_sweep():
    with pytest.raises(model.ModelError):
        model.Stack(GRID, np.full(GRID.size, np.nan), np.ones(GRID.size))
    with pytest.raises(model.ModelError):
        model.Stack(GRID[::-1], np.ones(GRID.size), np.ones(GRID.size))
    with pytest.raises(model.ModelError):
        model.Stack(GRID, np.ones(GRID.size - 1), np.ones(GRID.size))


# mismatch

def test_kit_mismatch_reads_each_parameter():
    values = model.kit_mismatch(CASES / "kit_mismatch_good.lib")
    assert values["nmos"] == {"delvto": 0.004, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    assert values["pmos"]["delvto"] == 0.002 and values["pmos"]["factuo"] == 0.003


def test_kit_mismatch_fails_on_a_missing_parameter_or_file():
    with pytest.raises(model.ModelError, match="factuo"):
        model.kit_mismatch(CASES / "kit_mismatch_short.lib")
    with pytest.raises(model.ModelError):
        model.kit_mismatch(CASES / "no_such_file.lib")


def test_device_sigma_scales_with_area():
    parameters = {"delvto": 0.004, "factuo": 0.0, "dw": 0.0, "dl": 0.0}
    assert model.device_sigma((1.0, 1.0, 1), parameters)[0] == pytest.approx(0.004)
    assert model.device_sigma((4.0, 1.0, 2), parameters)[0] == pytest.approx(0.002)
    parameters = {"delvto": 0.0, "factuo": 0.0, "dw": 4e-9, "dl": 0.0}
    assert model.device_sigma((2.0, 1.0, 1), parameters)[1] == pytest.approx(2e-3)


def test_threshold_sigma_weights_each_device_by_its_share():
    parameters = {"nmos": {"delvto": 0.004, "factuo": 0.0, "dw": 0.0, "dl": 0.0},
                  "pmos": {"delvto": 0.002, "factuo": 0.0, "dw": 0.0, "dl": 0.0}}
    nmos, pmos = (1.0, 1.0, 1), (1.0, 1.0, 1)
    strong_n = model.Channel(0.5, 3e-6, 1e-6, 1e-7, 0.0, 0.0)
    strong_p = model.Channel(0.5, 1e-6, 3e-6, 1e-7, 0.0, 0.0)
    assert model.threshold_sigma(strong_n, nmos, pmos, parameters) == pytest.approx(math.hypot(3 * 4e-3, 2e-3) / 4)
    assert model.threshold_sigma(strong_p, nmos, pmos, parameters) == pytest.approx(math.hypot(4e-3, 3 * 2e-3) / 4)


def test_threshold_sigma_counts_the_current_factor():
    parameters = {kind: {"delvto": 0.0, "factuo": 0.01, "dw": 0.0, "dl": 0.0} for kind in ("nmos", "pmos")}
    channel = model.Channel(0.5, 1e-6, 1e-6, 1e-7, 0.0, 0.0)
    expected = 1e-7 * math.sqrt(2) * 0.01 / 2e-6
    assert model.threshold_sigma(channel, (1.0, 1.0, 1), (1.0, 1.0, 1), parameters) == pytest.approx(expected)


# the converter on a sine

def test_ramp_gives_known_codes():
    vin = [0.0, 0.399, 0.4, 0.41, 0.5, 0.55, 0.7499, 0.75, 1.0]
    assert list(model.quantize(vin, LADDER)) == [0, 0, 1, 1, 5, 7, 14, 15, 15]


def test_channel_noise_moves_a_code():
    noise = np.zeros((1, 15))
    noise[0, 4] = 0.002
    assert list(model.quantize([0.499], LADDER, noise)) == [5]
    assert list(model.quantize([0.499], LADDER)) == [4]


def test_ideal_sine_reaches_four_bits():
    sndr = model.sndr_db(model.quantize(model.sine(LADDER), LADDER))
    assert 25.0 < sndr < 26.5


def test_half_scale_sine_loses_six_db():
    full = model.sndr_db(model.quantize(model.sine(LADDER), LADDER))
    half = model.sndr_db(model.quantize(model.sine(LADDER, amplitude_lsb=model.AMPLITUDE_LSB / 2), LADDER))
    assert full - half == pytest.approx(6.0, abs=1.0)


def test_mismatch_and_noise_lower_the_sndr():
    ideal = model.sine_sndr(LADDER, np.zeros(15), np.zeros(15), 0.0, seed=1)
    spread = model.sine_sndr(LADDER, np.full(15, 0.0125), np.zeros(15), 0.0, seed=1)
    noisy = model.sine_sndr(LADDER, np.zeros(15), np.full(15, 0.0125), 0.0, seed=1)
    assert spread < ideal - 1.0 and noisy < ideal - 1.0
    assert model.sine_sndr(LADDER, np.full(15, 0.0125), np.zeros(15), 0.0, seed=1) == spread


def test_sndr_rejects_a_short_record():
    with pytest.raises(model.ModelError):
        model.sndr_db(np.arange(6), cycles=3)


def test_threshold_errors_follow_each_channel():
    swapped = LADDER.copy()
    swapped[[6, 7]] = swapped[[7, 6]]
    errors = model.threshold_errors(LADDER, swapped)
    assert errors[6] == pytest.approx(-1.0) and errors[7] == pytest.approx(1.0)
    assert np.abs(errors).max() == pytest.approx(1.0)
    reverse = model.threshold_errors(swapped, LADDER)
    assert reverse[6] == pytest.approx(1.0) and reverse[7] == pytest.approx(-1.0)


def test_threshold_errors_are_in_the_transistors_lsb():
    assert model.threshold_errors(LADDER + 0.005, LADDER) == pytest.approx(np.full(15, 0.2))
    assert model.threshold_errors(2 * LADDER, 2 * LADDER + 0.01) == pytest.approx(np.full(15, -0.2))


def test_threshold_errors_reject_a_short_set():
    with pytest.raises(model.ModelError):
        model.threshold_errors(LADDER[:14], LADDER[:14])


# noise

def test_input_noise_is_output_noise_over_gain():
    assert model.input_noise_v(1e-3, 50.0) == pytest.approx(20e-6)
    with pytest.raises(model.ModelError):
        model.input_noise_v(1e-3, 5.0)
    with pytest.raises(model.ModelError):
        model.input_noise_v(float("nan"), 50.0)


def test_sampled_noise_is_kt_over_c():
    assert model.sampled_noise_v(20e-12, 27.0) == pytest.approx(14.39e-6, rel=1e-3)


# ngspice results

def write_stacks(path, sign=1.0, rows=None):
    vectors = bench_model.stack_vectors()
    down, up = stacks(1e-4, 0.3, 4e-4, 0.35)
    columns = [GRID]
    for name in vectors:
        current = down.current if name.startswith("vdn") else up.current
        columns.append(-sign * current if name.startswith("vdn") else sign * current)
    table = np.column_stack(columns)[:rows]
    lines = [" ".join(["v-sweep", *vectors])] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_read_stacks_turns_source_currents_into_stack_currents(tmp_path):
    write_stacks(tmp_path / "stacks.txt")
    channels = [model.solve(down, up) for down, up in bench_model.read_stacks(tmp_path / "stacks.txt")]
    assert len(channels) == 15
    assert channels[14].threshold == pytest.approx(analytic_vm(1e-4, 0.3, 4e-4, 0.35), abs=1e-4)


def test_read_stacks_fails_on_reversed_currents(tmp_path):
    write_stacks(tmp_path / "stacks.txt", sign=-1.0)
    with pytest.raises(model.ModelError):
        bench_model.read_stacks(tmp_path / "stacks.txt")


def test_read_stacks_fails_on_a_truncated_file(tmp_path):
    write_stacks(tmp_path / "stacks.txt")
    text = (tmp_path / "stacks.txt").read_text()
    (tmp_path / "stacks.txt").write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError):
        bench_model.read_stacks(tmp_path / "stacks.txt")
    with pytest.raises(MeasureError):
        bench_model.read_stacks(tmp_path / "missing.txt")


def test_trip_level_is_where_t_falls_through_mid_supply(tmp_path):
    o1 = np.linspace(0, VDD, 121)
    t = np.where(o1 < 0.61, VDD, 0.0)
    (tmp_path / "trip.txt").write_text("v-sweep v(t)\n" + "".join(f"{a} {b}\n" for a, b in zip(o1, t)))
    assert bench_model.trip_level(tmp_path / "trip.txt", VDD) == pytest.approx(0.605, abs=1e-9)
    (tmp_path / "flat.txt").write_text("v-sweep v(t)\n" + "".join(f"{a} 0.0\n" for a in o1))
    with pytest.raises(MeasureError):
        bench_model.trip_level(tmp_path / "flat.txt", VDD)


def test_read_noise_takes_each_channel_once():
    gains, onoise = bench_model.read_noise((CASES / "noise_model_good.log").read_text())
    assert gains[0] == 21 and gains[14] == 35
    assert onoise[2] == pytest.approx(3e-3)


def test_read_noise_fails_on_a_missing_or_garbled_line():
    with pytest.raises(MeasureError, match="onoise9"):
        bench_model.read_noise((CASES / "noise_model_short.log").read_text())
    with pytest.raises(MeasureError, match="onoise4"):
        bench_model.read_noise((CASES / "noise_model_garbled.log").read_text())


# the design's sizes

def netlist_sizes():
    text = (ROOT / "spice" / "tiq_array.sp").read_text().replace("\n+", " ")
    rows = re.findall(r"^xch(\d+) .*?wn=([0-9.]+)u lenn=([0-9.]+)u ngn=(\d+) wp=([0-9.]+)u lenp=([0-9.]+)u ngp=(\d+)",
                      text, re.MULTILINE)
    return {int(row[0]): tuple(float(value) for value in row[1:]) for row in rows}


def test_model_sizes_are_the_netlists():
    sizes = netlist_sizes()
    assert sorted(sizes) == list(range(1, 16))
    for k, (nmos, pmos) in enumerate(zip(model.NMOS, model.PMOS), 1):
        assert sizes[k] == (*nmos, *pmos)


def test_table_holds_fifteen_thresholds(tmp_path):
    bench_model.write_table(tmp_path / "table.txt", LADDER, "tt_1p20V_27C")
    lines = (tmp_path / "table.txt").read_text().splitlines()
    values = [float(line) for line in lines if not line.startswith("#")]
    assert values == pytest.approx(list(LADDER), abs=1e-6)


# the datasheet's curves

def test_datasheet_reads_one_run_log(tmp_path):
    from tiqadc import plot_datasheet
    run = tmp_path / "bank" / "tt_1p20V_27C"
    run.mkdir(parents=True)
    (run / "post.log").write_text("# bank: operating point\n" + "".join(f"thr{k}_v = {0.4 + 0.025 * k}\n" for k in range(1, 16)))
    assert plot_datasheet.bank_thresholds(tmp_path, "tt_1p20V_27C")[14] == pytest.approx(0.775)
    (run / "command.log").write_text("")
    with pytest.raises(MeasureError):
        plot_datasheet.bank_thresholds(tmp_path, "tt_1p20V_27C")
    with pytest.raises(MeasureError):
        plot_datasheet.bank_thresholds(tmp_path, "ss_1p08V_m40C")


def test_datasheet_orders_the_samples_by_number(tmp_path):
    from tiqadc import plot_datasheet
    for number in (10, 2, 1):
        (tmp_path / "bank" / f"tt_1p20V_27C_sample_{number}").mkdir(parents=True)
    assert plot_datasheet.samples(tmp_path, "tt_1p20V_27C") == [
        "tt_1p20V_27C_sample_1", "tt_1p20V_27C_sample_2", "tt_1p20V_27C_sample_10"]
    with pytest.raises(MeasureError):
        plot_datasheet.samples(tmp_path, "ss_1p08V_m40C")
