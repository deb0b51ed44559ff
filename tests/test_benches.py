import re
from pathlib import Path

import numpy as np
import pytest

from tiqadc import bench_decision, bench_idle, bench_ramp, converter, measure, post_bank, post_noise
from tiqadc.measure import MeasureError
from tiqadc.spicerun import Setup, SimulationError

CASES = Path(__file__).parent / "cases"
LADDER = 0.42 + 0.025 * np.arange(15)


# conversion schedule

def test_schedule_edges_follow_the_hold():
    schedule = converter.Schedule([0.5] * 4)
    assert schedule.hold(2) == pytest.approx(converter.FIRST_HOLD + 20e-6)
    assert schedule.strobe_rise(2) - schedule.hold(2) == pytest.approx(50e-9)
    assert schedule.strobe_fall(2) - schedule.strobe_rise(2) == pytest.approx(50e-9)
    assert schedule.capture(2) - schedule.hold(2) == pytest.approx(150e-9)
    assert schedule.stop == pytest.approx(converter.FIRST_HOLD + 40e-6)


def test_input_moves_between_holds():
    schedule = converter.Schedule([0.1, 0.7, 0.3])
    words = [float(word) for word in schedule.input_pwl().split()]
    times, levels = words[0::2], words[1::2]
    assert np.all(np.diff(times) > 0)
    for index, level in enumerate([0.1, 0.7, 0.3]):
        assert np.interp(schedule.hold(index), times, levels) == pytest.approx(level)
        assert np.interp(schedule.capture(index), times, levels) == pytest.approx(level)


def test_bench_drives_through_kit_cells_and_sets_a_step():
    deck = converter.bench(converter.Schedule([0.5, 0.6]), ["v(vin)"], "out.txt")
    assert "rsrc vsrc vin 1k" in deck
    assert "xbuf_stb stb stb_in vdd_bench 0 sg13g2_buf_1" in deck
    assert deck.count("sg13g2_dfrbpq_1") == 4
    words = deck.split(".tran", 1)[1].split()
    assert float(words[1]) > converter.Schedule([0.5, 0.6]).stop
    step = words[3]
    assert step == converter.MAX_STEP and float(step.replace("u", "e-6").replace("n", "e-9")) >= 100e-9


def test_warm_up_comes_first_and_is_not_judged():
    schedule = converter.Schedule.warmed([0.3, 0.4])
    assert schedule.levels == [0.3] * converter.WARM_UP + [0.3, 0.4]
    assert list(schedule.judged) == [converter.WARM_UP, converter.WARM_UP + 1]


def test_segments_keep_the_order():
    assert converter.segments(list(range(5)), 2) == [[0, 1], [2, 3], [4]]


def test_registered_code_reads_q0_as_lsb():
    schedule = converter.Schedule([0.5])
    time = np.array([0.0, schedule.stop])
    data = {"time": time, "v(q0)": np.full(2, 1.2), "v(q1)": np.zeros(2), "v(q2)": np.full(2, 1.2), "v(q3)": np.zeros(2)}
    assert converter.registered_code(data, schedule, 0, 1.2) == 5


# ramp and decision plans

def test_ramp_spans_one_and_a_half_lsb_past_the_ends():
    levels = bench_ramp.ramp_levels(LADDER)
    lsb = measure.lsb(LADDER)
    judged = levels
    assert len(judged) == 128
    assert judged[0] == pytest.approx(LADDER[0] - 1.5 * lsb)
    assert judged[-1] == pytest.approx(LADDER[-1] + 1.5 * lsb)
    assert np.all(np.diff(judged) > 0)


def test_decision_starts_each_case_from_the_other_side():
    lsb = measure.lsb(LADDER)
    plan = bench_decision.cases(LADDER)
    assert len(plan) == 30
    for far, level, channel, side in plan:
        threshold = LADDER[channel - 1]
        if side == "above":
            assert level == pytest.approx(threshold + 0.25 * lsb)
            assert far < LADDER[0]
        else:
            assert level == pytest.approx(threshold - 0.25 * lsb)
            assert far > LADDER[-1]
        # the tested latch must change state
        assert (measure.ideal_code(far, LADDER) >= channel) != (measure.ideal_code(level, LADDER) >= channel)


def test_same_side_cases_keep_the_tested_latch():
    lsb = measure.lsb(LADDER)
    plan = bench_decision.same_side_cases(LADDER)
    assert len(plan) == 2 * len(bench_decision.SAME_SIDE_CHANNELS)
    for far, level, channel, side in plan:
        threshold = LADDER[channel - 1]
        step = 1 if side == "above" else -1
        assert level == pytest.approx(threshold + step * 0.25 * lsb)
        assert far == pytest.approx(threshold + step * 1.5 * lsb)
        assert (measure.ideal_code(far, LADDER) >= channel) == (measure.ideal_code(level, LADDER) >= channel)


# bank figures

def test_bank_figures_from_a_known_sweep():
    lines = post_bank.figures(CASES / "bank_sweep.txt", 1.2)
    assert lines[0] == "# bank: operating point"
    figures = dict(line.split(" = ") for line in lines[1:])
    assert float(figures["thr1_v"]) == pytest.approx(0.42, abs=1e-4)
    assert float(figures["thr8_v"]) == pytest.approx(0.60, abs=1e-4)
    assert float(figures["span_v"]) == pytest.approx(0.35, abs=1e-4)
    assert float(figures["dnl_max_lsb"]) == pytest.approx(0.2, abs=2e-3)
    assert int(figures["missing_codes"]) == 0


def test_bank_fails_on_a_garbled_sweep():
    with pytest.raises(MeasureError):
        post_bank.figures(CASES / "wrdata_short_row.txt", 1.2)


FALLBACK_LOG = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def test_a_fallback_stands_with_every_channel_on_a_rail():
    lines = post_bank.figures(CASES / "bank_sweep.txt", 1.2, FALLBACK_LOG)
    assert lines[0] == "# bank: transient operating point, every channel on a rail at the first point"
    assert "=" not in lines[0]


def unsettled_sweep(tmp_path, channel, level):
    rows = (CASES / "bank_sweep.txt").read_text().splitlines()
    words = rows[1].split()
    words[channel] = f"{level:.8e}"
    rows[1] = "  ".join(words)
    path = tmp_path / "bank.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_a_fallback_with_a_channel_at_mid_supply_fails(tmp_path):
    path = unsettled_sweep(tmp_path, 5, 0.6)
    with pytest.raises(MeasureError, match=r"channels \[5\]"):
        post_bank.figures(path, 1.2, FALLBACK_LOG)
    assert post_bank.figures(path, 1.2)[0] == "# bank: operating point"


def test_the_bank_needs_its_ngspice_log(tmp_path, monkeypatch):
    (tmp_path / "bank.txt").write_text((CASES / "bank_sweep.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="no ngspice log"):
        post_bank.main()
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    post_bank.main()


# noise figures

def test_hold_capacitance_sums_the_plates():
    assert post_noise.hold_capacitance(CASES / "sample_block.sp") == pytest.approx(4.5e-12)
    assert post_noise.hold_capacitance(CASES / "sample_block.sp", "wcs") == pytest.approx(4.95e-12)
    assert post_noise.hold_capacitance(CASES / "sample_block.sp", "bcs") == pytest.approx(4.05e-12)


@pytest.mark.parametrize("name", ["sample_block_no_size.sp", "wrdata_good.txt"])
def test_hold_capacitance_needs_sized_plates(name):
    with pytest.raises(MeasureError):
        post_noise.hold_capacitance(CASES / name)


def test_noise_rows_are_read_in_order():
    rows = post_noise.read_noise(CASES / "noise_good.txt")
    assert [row[0] for row in rows] == list(range(1, 16))
    assert rows[8][2] == pytest.approx(2e-3)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "missing.txt", "wrdata_good.txt"])
def test_noise_rows_fail_when_garbled(name):
    with pytest.raises(MeasureError):
        post_noise.read_noise(CASES / name)


def test_noise_picks_the_worst_channel(tmp_path, monkeypatch):
    for name in ("bank_sweep.txt", "noise_good.txt"):
        (tmp_path / name.replace("_sweep", "").replace("_good", "")).write_text((CASES / name).read_text())
    monkeypatch.setattr(post_noise, "ROOT", CASES.parent.parent)
    monkeypatch.setattr(post_noise, "hold_capacitance", lambda path, corner: 4.5e-12)
    figures = dict(line.split(" = ") for line in post_noise.figures(tmp_path, 1.2, 27, "typ"))
    lsb = 0.025
    kt_c = 1.380649e-23 * 300.15 / 4.5e-12
    assert float(figures["noise_lsb"]) == pytest.approx(np.sqrt((2e-3 / 40) ** 2 + kt_c) / lsb, rel=1e-3)
    assert float(figures["noise9_lsb"]) > float(figures["noise8_lsb"])


# ngspice runs

def test_a_failed_simulation_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    setup = Setup("selftest")
    setup.folder = tmp_path
    deck = "* broken\nr1 a 0 1k\nvin a 0 1\nx1 a b nosuchcell\n.op\n.end\n"
    with pytest.raises(SimulationError):
        setup.run("broken", deck, 1)


# segments run again after a simulator stop

class FakeSetup:
    def __init__(self, folder, failures, latch_level=0.0, log=""):
        self.folder, self.failures, self.decks = folder, list(failures), []
        self.vdd, self.latch_level, self.log = 1.2, latch_level, log

    def preamble(self, title):
        return title + "\n"

    def supply(self, deck):
        return deck

    def run(self, name, deck, minutes):
        self.decks.append(deck)
        if self.failures:
            raise SimulationError(self.failures.pop(0))
        header = " ".join(["time", "v(vin)", *converter.LATCHES])
        rows = [" ".join([f"{time:g}", "0.1", *[f"{self.latch_level:g}"] * len(converter.LATCHES)])
                for time in (0.0, 1e-3)]
        (self.folder / f"{name}.txt").write_text("\n".join([header, *rows]) + "\n")
        return self.log


def reltol(options):
    return float(re.search(r"reltol=([0-9.e-]+)", options).group(1))


@pytest.mark.parametrize("ladder", [converter.RETRY_OPTIONS, bench_idle.RETRY_OPTIONS])
def test_retries_never_loosen_the_tolerance(ladder):
    tolerances = [reltol(options) for options in ladder]
    assert tolerances[0] <= 1e-4
    assert all(later <= earlier for earlier, later in zip(tolerances, tolerances[1:]))
    settings = [(reltol(options), "gear" in options) for options in ladder]
    assert len(set(settings)) == len(settings)


def test_a_stopped_segment_runs_again_with_gear(tmp_path):
    setup = FakeSetup(tmp_path, ["ramp0: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1e-05)"])
    runs, again = converter.simulate(setup, "ramp", [[0.5, 0.6]], ["v(vin)"], 1)
    assert again == 1 and len(runs) == 1
    assert "method=gear" not in setup.decks[0]
    assert "method=gear" in setup.decks[1]


def test_a_segment_runs_a_third_time_with_a_tighter_tolerance(tmp_path):
    setup = FakeSetup(tmp_path, ["Timestep too small"] * 2)
    runs, again = converter.simulate(setup, "ramp", [[0.5]], ["v(vin)"], 1)
    assert again == 2
    assert ".option reltol=1e-4\n" in setup.decks[0]
    assert reltol(setup.decks[2].split(".option", 1)[1]) < 1e-4


def test_a_segment_that_stops_at_every_setting_fails(tmp_path):
    setup = FakeSetup(tmp_path, ["Timestep too small"] * len(converter.RETRY_OPTIONS))
    with pytest.raises(SimulationError):
        converter.simulate(setup, "ramp", [[0.5]], ["v(vin)"], 1)


def test_other_simulator_errors_are_not_retried(tmp_path):
    setup = FakeSetup(tmp_path, ["ngspice failed (Error: unknown subckt)"])
    with pytest.raises(SimulationError):
        converter.simulate(setup, "ramp", [[0.5]], ["v(vin)"], 1)
    assert len(setup.decks) == 1


def test_a_clean_run_is_not_counted(tmp_path):
    runs, again = converter.simulate(FakeSetup(tmp_path, []), "ramp", [[0.5], [0.6]], ["v(vin)"], 1)
    assert again == 0 and len(runs) == 2


def test_latches_at_mid_supply_after_the_warm_up_fail(tmp_path):
    with pytest.raises(SimulationError, match="off their rails"):
        converter.simulate(FakeSetup(tmp_path, [], latch_level=0.6), "ramp", [[0.5]], ["v(vin)"], 1)


def test_a_fallback_operating_point_is_reported(tmp_path, capsys):
    log = "Warning: source stepping failed\nNote: Transient op started\n"
    converter.simulate(FakeSetup(tmp_path, [], latch_level=1.2, log=log), "ramp", [[0.5]], ["v(vin)"], 1)
    assert "ramp0: transient operating point, every latch on a rail" in capsys.readouterr().out


def test_a_gap_delays_the_later_conversions_only():
    schedule = converter.Schedule.warmed([0.1, 0.5, 0.1], gaps={1: 1e-3})
    start = schedule.warm_up
    assert schedule.hold(start + 1) - schedule.hold(start) == pytest.approx(1e-3 + converter.PERIOD)
    assert schedule.hold(start + 2) - schedule.hold(start + 1) == pytest.approx(converter.PERIOD)
    assert schedule.hold(start) == pytest.approx(converter.FIRST_HOLD + start * converter.PERIOD)



def test_a_run_with_a_gap_takes_the_longer_step():
    plain = converter.bench(converter.Schedule.warmed([0.5, 0.6]), ["v(vin)"], "out.txt")
    waiting = converter.bench(converter.Schedule.warmed([0.5, 0.6], gaps={1: 1e-3}), ["v(vin)"], "out.txt")
    assert plain.split(".tran", 1)[1].split()[3] == converter.MAX_STEP
    assert waiting.split(".tran", 1)[1].split()[3] == converter.GAP_MAX_STEP


def test_a_decision_run_warms_up_on_its_first_far_conversion(tmp_path):
    runs, _ = converter.simulate(FakeSetup(tmp_path, [], latch_level=1.2), "decision",
                                 [[0.1, 0.5, 0.9, 0.4]], ["v(vin)"], 1, {0: {1: 1e-3, 3: 1e-3}}, warmed=False)
    schedule = runs[0][0]
    assert schedule.levels == [0.1, 0.5, 0.9, 0.4]
    assert list(schedule.judged) == [1, 2, 3]
    assert schedule.hold(1) - schedule.hold(0) == pytest.approx(converter.PERIOD + 1e-3)
    assert schedule.hold(2) - schedule.hold(1) == pytest.approx(converter.PERIOD)

def test_strobe_source_pulses_once_per_conversion():
    schedule = converter.Schedule.warmed([0.1, 0.5], gaps={1: 1e-3})
    words = [float(word) for word in schedule.pulses_pwl(0, 1, converter.HOLD_TO_STROBE, converter.STROBE).split()]
    times, levels = np.array(words[0::2]), np.array(words[1::2])
    assert np.all(np.diff(times) > 0)
    for index in range(len(schedule.levels)):
        middle = schedule.strobe_rise(index) + converter.STROBE / 2
        assert np.interp(middle, times, levels) == 1
        assert np.interp(schedule.strobe_rise(index) - 10e-9, times, levels) == 0
        assert np.interp(schedule.strobe_fall(index) + 10e-9, times, levels) == 0
    assert np.interp(schedule.hold(schedule.warm_up + 1) - 0.5e-3, times, levels) == 0


def test_strobe_points_hold_the_step_without_changing_the_pulse():
    schedule = converter.Schedule.warmed([0.1, 0.5], gaps={1: 1e-3})
    plain = [float(word) for word in schedule.pulses_pwl(0, 1, converter.HOLD_TO_STROBE, converter.STROBE).split()]
    words = [float(word) for word in schedule.pulses_pwl(0, 1, converter.HOLD_TO_STROBE, converter.STROBE,
                                                         1e-9, 30e-9).split()]
    times, levels = np.array(words[0::2]), np.array(words[1::2])
    assert np.all(np.diff(times) > 0)
    grid = np.linspace(0, times[-1], 200001)
    assert np.array_equal(np.interp(grid, times, levels), np.interp(grid, plain[0::2], plain[1::2]))
    for index in range(len(schedule.levels)):
        rise = schedule.strobe_rise(index)
        inside = times[(times >= rise) & (times <= rise + 30e-9)]
        assert inside[-1] > rise + 28.5e-9
        assert np.diff(inside).max() <= 1e-9 * (1 + 1e-6)
        assert not np.any((times > rise + 30e-9) & (times < schedule.strobe_fall(index) - 1e-9))


def test_bench_steps_only_the_strobe():
    deck = converter.bench(converter.Schedule.warmed([0.5]), ["v(vin)"], "data.txt")
    counts = {line.split()[0]: len(line.split()) for line in deck.splitlines() if "PWL(" in line}
    assert counts["vstb"] > counts["vsmp"] + 2 * 25
    assert counts["vclk"] == counts["vsmp"]


def test_a_stop_and_its_setting_are_printed(tmp_path, capsys):
    stop = ('ramp0: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 5.50684e-05, '
            'timestep = 1.25e-18: trouble with node "vin")')
    converter.simulate(FakeSetup(tmp_path, [stop]), "ramp", [[0.5]], ["v(vin)"], 1)
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "#   ramp0 stopped at reltol 1e-4: timestep too small at 55.068 us on node vin"
    assert lines[2].startswith("# ramp: 1 segment, ") and lines[2].endswith(" CPU-minutes of ngspice")
    assert len(lines) == 3 and "=" not in lines[1] + lines[2]


def test_a_stop_without_time_or_node_is_still_named():
    note = converter.stop_note(".option reltol=5e-5 method=gear\n", "Timestep too small")
    assert note == "stopped at reltol 5e-5 gear: timestep too small (see its log)"


# idle bench

IDLE_LOG = "\n".join(f"{name} = {value}" for name, value in zip(
    bench_idle.FIGURES, ["0.47", "0.48", "0.41", "0.40", "0.32", "0.33", "0.44", "0.45", "0.48", "0"])) + "\n"


class FakeIdleSetup(FakeSetup):
    def run(self, name, deck, minutes):
        self.decks.append(deck)
        if self.failures:
            raise SimulationError(self.failures.pop(0))
        return self.log


def test_idle_deck_keeps_its_measurements_and_drops_models_and_options():
    deck = converter.deck_body("idle.sp")
    assert "print i_idle_ua" in deck and "unsettled_latches" in deck
    assert not re.search(r"(?im)^\.(lib|include|option|end\b|param vdd)", deck)


def test_idle_runs_again_after_a_stop_and_prints_its_figures(tmp_path, monkeypatch, capsys):
    stop = 'idle: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 8.50503e-05, trouble with node "vin")'
    setup = FakeIdleSetup(tmp_path, [stop], log=IDLE_LOG)
    monkeypatch.setattr(bench_idle, "Setup", lambda name: setup)
    bench_idle.main()
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "#   idle stopped at reltol 5e-5 gear: timestep too small at 85.050 us on node vin"
    assert "i_idle_ua = 0.48" in out and "unsettled_latches = 0" in out and out[-1] == "extra_runs = 1"
    assert "method=gear" in setup.decks[0] and "method=gear" not in setup.decks[1]


def test_idle_fails_when_a_figure_is_missing(tmp_path, monkeypatch):
    setup = FakeIdleSetup(tmp_path, [], log=IDLE_LOG.replace("i_idle_ua", "i_idle"))
    monkeypatch.setattr(bench_idle, "Setup", lambda name: setup)
    with pytest.raises(measure.MeasureError):
        bench_idle.main()


def test_idle_fails_after_the_last_setting(tmp_path, monkeypatch):
    setup = FakeIdleSetup(tmp_path, ["Timestep too small"] * len(bench_idle.RETRY_OPTIONS), log=IDLE_LOG)
    monkeypatch.setattr(bench_idle, "Setup", lambda name: setup)
    with pytest.raises(SimulationError):
        bench_idle.main()


def test_a_segment_that_stops_everywhere_names_each_stop(tmp_path):
    stop = 'ramp0: ngspice failed (Timestep too small; time = 9.50503e-05, trouble with node "smp")'
    setup = FakeSetup(tmp_path, [stop] * len(converter.RETRY_OPTIONS))
    with pytest.raises(SimulationError) as failure:
        converter.simulate(setup, "ramp", [[0.5]], ["v(vin)"], 1)
    assert str(failure.value).count("timestep too small at 95.050 us on node smp") == len(converter.RETRY_OPTIONS)
    assert "reltol 2e-5 gear" in str(failure.value)
