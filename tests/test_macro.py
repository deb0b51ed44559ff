import re

import numpy as np
import pytest

from tiqadc import bench_ramp, converter, measure, spicerun
from tiqadc.measure import MeasureError
from tiqadc.spicerun import SimulationError

from test_ramp import LADDER, NS, VDD, synthetic_runs


# droop of the supply pin

def dip(time, supply, start, stop, depth):
    supply[(time >= start) & (time < stop)] -= depth


def test_droop_peak_and_mean_of_a_known_dip():
    time = np.arange(0.0, 100e-9, NS / 10)
    supply = np.full(time.size, 1.2)
    dip(time, supply, 30e-9, 40e-9, 0.5e-3)
    peak, mean = measure.droop(time, supply, [20e-9], [60e-9])
    assert peak == pytest.approx(0.5e-3)
    # 10 ns of the 40 ns window
    assert mean == pytest.approx(0.125e-3, rel=0.02)


def test_droop_ignores_a_dip_outside_every_window():
    time = np.arange(0.0, 100e-9, NS)
    supply = np.full(time.size, 1.2)
    dip(time, supply, 70e-9, 80e-9, 0.1)
    assert measure.droop(time, supply, [20e-9], [60e-9]) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_droop_reads_a_rise_as_negative_fall():
    time = np.arange(0.0, 100e-9, NS)
    supply = 1.2 + 1e-3 * (time > 30e-9)
    peak, mean = measure.droop(time, supply, [20e-9], [60e-9])
    assert peak == pytest.approx(0.0, abs=1e-12) and mean == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [(0.3e-3, 0.8e-3), (0.8e-3, 0.3e-3)])
def test_droop_takes_the_worst_window_in_either_order(order):
    time = np.arange(0.0, 200e-9, NS / 10)
    supply = np.full(time.size, 1.2)
    dip(time, supply, 30e-9, 40e-9, order[0])
    dip(time, supply, 130e-9, 140e-9, order[1])
    peak, mean = measure.droop(time, supply, [20e-9, 120e-9], [60e-9, 160e-9])
    assert peak == pytest.approx(0.8e-3)
    assert mean == pytest.approx(0.2e-3, rel=0.02)


def test_a_short_spike_sets_the_peak_and_a_long_dip_the_mean():
    time = np.arange(0.0, 100e-9, NS / 10)
    supply = np.full(time.size, 1.2)
    dip(time, supply, 21e-9, 22e-9, 6e-3)
    dip(time, supply, 30e-9, 60e-9, 0.4e-3)
    peak, mean = measure.droop(time, supply, [20e-9], [60e-9])
    assert peak == pytest.approx(6e-3)
    assert mean == pytest.approx((6e-3 * 1 + 0.4e-3 * 30) / 40, rel=0.03)


@pytest.mark.parametrize("starts, stops", [([20e-9], [10e-9]), ([20e-9], [300e-9]), ([20e-9, 30e-9], [40e-9])])
def test_droop_refuses_bad_windows(starts, stops):
    time = np.arange(0.0, 100e-9, NS)
    with pytest.raises(MeasureError):
        measure.droop(time, np.full(time.size, 1.2), starts, stops)


def test_droop_refuses_a_garbled_trace():
    time = np.arange(0.0, 100e-9, NS)
    supply = np.full(time.size, 1.2)
    supply[5] = np.nan
    with pytest.raises(MeasureError):
        measure.droop(time, supply, [20e-9], [60e-9])


# the ramp's droop, from strobes that pull the pin down by known amounts

def test_ramp_droop_is_the_worst_strobe_mean_and_its_peak_the_largest_spike():
    runs = synthetic_runs(converter.SLOW, segment=64)
    for number, (schedule, data) in enumerate(runs):
        supply = np.full(data["time"].size, VDD)
        for index in schedule.judged:
            rise, fall = schedule.strobe_rise(index), schedule.strobe_fall(index)
            depth = 0.9e-3 if (number, index) == (1, 7) else 0.4e-3
            spike = 7e-3 if (number, index) == (0, 3) else 5e-3
            supply[(data["time"] > rise + 10 * NS) & (data["time"] < rise + 30 * NS)] -= depth
            supply[(data["time"] > fall) & (data["time"] < fall + 2 * NS)] -= spike
        data["v(vdd)"] = supply
    found, _, _ = bench_ramp.figures(runs, LADDER, VDD)
    # 20 ns of each 50 ns strobe
    assert found["droop_mv"] == pytest.approx(0.9 * 20 / 50, rel=0.06)
    assert found["droop_peak_mv"] == pytest.approx(7.0, rel=1e-3)


def test_ramp_has_no_droop_without_the_pin():
    found, _, _ = bench_ramp.figures(synthetic_runs(converter.SLOW, segment=64), LADDER, VDD)
    assert "droop_mv" not in found


# the macro's netlist, the schematic's wire estimates and the grid

def test_a_netlist_that_defines_the_converter_is_the_macro(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt tiq_array a b\n.ends\n")
    assert not spicerun.defines(cells, "tiq_adc")
    (tmp_path / "top.spice").write_text("* flat\n.SUBCKT tiq_adc vin smp\n.ends\n")
    cells.write_text('.include "top.spice"\n')
    assert spicerun.defines(cells, "tiq_adc")
    assert not spicerun.defines(cells, "tiq_ad")


def test_the_estimated_top_holds_every_estimate_inside_the_converter(tmp_path):
    path = spicerun.estimated_top(tmp_path)
    text = path.read_text()
    body = re.search(r"(?ms)^\.subckt tiq_adc .*?^\.ends tiq_adc", text).group(0)
    wires = [line for line in spicerun.WIRES.read_text().splitlines() if line.startswith("cwire_")]
    assert len(wires) == 13
    assert all(wire in body for wire in wires)
    assert "cwire_" not in spicerun.TOP.read_text()


class Grid:
    supply = spicerun.Setup.supply

    def __init__(self, ohms):
        self.grid_ohms = ohms


def test_the_grid_feeds_the_pin_through_its_resistance():
    deck = Grid(5.0).supply("vdd vdd 0 {vdd}\nvbench vdd_bench 0 {vdd}")
    assert "vdd vdd_grid 0 {vdd}\nrgrid vdd_grid vdd 5\n" in deck
    assert Grid(0.0).supply("vdd vdd 0 {vdd}") == "vdd vdd 0 {vdd}"


@pytest.mark.parametrize("deck", ["vdd vdd_pin 0 {vdd}", "vdd vdd 0 {vdd}\nvdd vdd 0 {vdd}"])
def test_the_grid_needs_one_supply_line(deck):
    with pytest.raises(SimulationError):
        Grid(5.0).supply(deck)


def test_the_macro_sweep_reads_the_converter_outputs():
    deck = converter.whole_sweep([f"v(xdut.t{k})" for k in range(1, 16)], "bank.txt")
    assert "xdut vin smp stb 0 b0 b1 b2 b3 vdd 0 tiq_adc" in deck
    assert "vdd vdd 0 {vdd}" in deck
    saved = re.search(r"(?m)^save (.*)$", deck).group(1).split()
    assert saved == [f"v(xdut.t{k})" for k in range(1, 16)]
    assert "wrdata bank.txt " + " ".join(saved) in deck
    assert deck.endswith(".endc\n.end\n")


# the behavioural view against the transistors

def test_view_errors_count_only_judged_differences(tmp_path):
    inputs = [0.40, 0.4205, 0.4575, 0.4825]
    # the second level lies within 0.25 LSB of a threshold, so its code is not judged
    codes = [0, 5, 2, 3]
    assert bench_ramp.view_errors(inputs, codes, LADDER, tmp_path) == []
    assert bench_ramp.view_errors(inputs, [0, 1, 2, 4], LADDER, tmp_path) == [3]
    assert bench_ramp.view_errors(inputs, [None, 1, 2, 3], LADDER, tmp_path) == [0]
