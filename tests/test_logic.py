import re
from pathlib import Path

import pytest

from tiqadc import bench_logic
from tiqadc.bench_logic import LogicError

CASES = Path(__file__).parent / "cases"
MODEL_TB = CASES / "tiq_adc_model_tb.sv"


def read(name):
    return (CASES / name).read_text()


# summaries

def test_figures_add_wrong_reset_values_to_failures():
    found = bench_logic.figures(read("logic_bench_good.txt"), read("logic_reset_good.txt"))
    assert found == {"failures": 8, "unknown_outputs": 2}


def test_summary_counts_in_order():
    assert bench_logic.summary(read("logic_bench_good.txt"), bench_logic.BENCH) == [4450801, 3]
    assert bench_logic.summary(read("logic_reset_good.txt"), bench_logic.RESET) == [1367, 2, 5]


@pytest.mark.parametrize("name", ["logic_bench_missing.txt", "logic_bench_garbled.txt", "logic_reset_good.txt"])
def test_bench_summary_missing_or_garbled_fails(name):
    with pytest.raises(LogicError):
        bench_logic.summary(read(name), bench_logic.BENCH)


def test_reset_summary_missing_fails():
    with pytest.raises(LogicError):
        bench_logic.figures(read("logic_bench_good.txt"), read("logic_bench_good.txt"))


@pytest.mark.parametrize("line", [
    "SUMMARY tiq_seq_tb checks=0 failures=0",
    "SUMMARY tiq_seq_tb checks=12 failures=-1",
    "SUMMARY tiq_seq_tb checks=12 failures=1.5",
    "SUMMARY tiq_seq_tb checks=12 failures=1 extra=2",
])
def test_bench_summary_without_checks_or_with_a_bad_count_fails(line):
    with pytest.raises(LogicError):
        bench_logic.summary(line + "\n", bench_logic.BENCH)


def test_two_summaries_fail():
    log = read("logic_bench_good.txt")
    with pytest.raises(LogicError):
        bench_logic.summary(log + log, bench_logic.BENCH)


# runs

def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench_logic.shutil, "which", lambda name: None)
    with pytest.raises(LogicError, match="iverilog is not installed"):
        bench_logic.simulate("tiq_adc_model_tb", MODEL_TB, tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial begin\n    $display(\"no end\");\nendmodule\n")
    with pytest.raises(LogicError, match="did not compile"):
        bench_logic.simulate("broken_tb", broken, tmp_path)


def test_converter_model_codes_and_unknown_strobe(tmp_path):
    log = bench_logic.simulate("tiq_adc_model_tb", MODEL_TB, tmp_path, CASES / "thresholds_ladder.txt")
    assert re.findall(r"^strobe (\S+)$", log, re.M) == ["xxxx"] * 4
    # 0.6 V after only 5 us of tracking at 100 kS/s is never valid
    assert re.findall(r"^code (\S+)$", log, re.M) == ["4", "0", "15", "x"]
    assert re.findall(r"^track (\S+)$", log, re.M) == ["4", "0", "15", "x"]


@pytest.mark.parametrize("table", ["thresholds_short.txt", "thresholds_long.txt", "thresholds_garbled.txt",
                                   "thresholds_missing.txt"])
def test_converter_model_rejects_a_bad_table(tmp_path, table):
    with pytest.raises(LogicError, match="exit code"):
        bench_logic.simulate("tiq_adc_model_tb", MODEL_TB, tmp_path, CASES / table)
