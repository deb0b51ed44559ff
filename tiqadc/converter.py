"""Transient decks of the whole converter: a schedule of conversions and the bench around tiq_adc."""

import dataclasses

import numpy as np

from . import measure

PERIOD = 10e-6
HOLD_TO_STROBE = 50e-9
STROBE = 50e-9
CAPTURE = 150e-9
EDGE = 1e-9
FIRST_HOLD = 5e-6
# the input moves this long after the previous hold, so it has settled by the next one
INPUT_STEP_DELAY = 1e-6
INPUT_EDGE = 10e-9
PIN_CAPACITANCE = "1p"
SOURCE_RESISTANCE = "1k"
MAX_STEP = "100n"
WARM_UP = 3

BITS = ["b0", "b1", "b2", "b3"]
REGISTERED = ["q0", "q1", "q2", "q3"]


@dataclasses.dataclass
class Schedule:
    """One input level for each conversion. The first WARM_UP conversions are not judged."""

    levels: list
    period: float = PERIOD

    def hold(self, index):
        return FIRST_HOLD + index * self.period

    def strobe_rise(self, index):
        return self.hold(index) + HOLD_TO_STROBE

    def strobe_fall(self, index):
        return self.strobe_rise(index) + STROBE

    def capture(self, index):
        return self.hold(index) + CAPTURE

    @property
    def stop(self):
        return self.hold(len(self.levels))

    def input_pwl(self):
        points = [(0.0, self.levels[0])]
        for index in range(1, len(self.levels)):
            start = self.hold(index - 1) + INPUT_STEP_DELAY
            points += [(start, self.levels[index - 1]), (start + INPUT_EDGE, self.levels[index])]
        return " ".join(f"{time:.12g} {level:.6f}" for time, level in points)


def bench(schedule, saves, data_file):
    """The stimulus, loads and analysis around xdut. Kit cells run from their own supply."""
    period = schedule.period
    low_smp = CAPTURE - 2 * EDGE
    lines = [
        "vdd vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        f"vin vsrc 0 PWL({schedule.input_pwl()})",
        f"rsrc vsrc vin {SOURCE_RESISTANCE}",
        f"cpin vin 0 {PIN_CAPACITANCE}",
        "",
        f"vsmp smp_in 0 PULSE({{vdd}} 0 {schedule.hold(0):.12g} {EDGE:g} {EDGE:g} {low_smp:.12g} {period:.12g})",
        f"vstb stb_in 0 PULSE(0 {{vdd}} {schedule.strobe_rise(0):.12g} {EDGE:g} {EDGE:g} {STROBE - EDGE:.12g} {period:.12g})",
        f"vclk clk_in 0 PULSE(0 {{vdd}} {schedule.capture(0):.12g} {EDGE:g} {EDGE:g} {period / 2:.12g} {period:.12g})",
        "xbuf_smp smp smp_in vdd_bench 0 sg13g2_buf_1",
        "xbuf_stb stb stb_in vdd_bench 0 sg13g2_buf_1",
        "xbuf_clk clk clk_in vdd_bench 0 sg13g2_buf_1",
        "",
        "xdut vin smp stb b0 b1 b2 b3 vdd 0 tiq_adc",
        "",
        *(f"xflop{bit} q{bit} clk b{bit} vdd_bench vdd_bench 0 sg13g2_dfrbpq_1" for bit in range(4)),
        "",
        f".tran 1n {schedule.stop:.12g} 0 {MAX_STEP}",
        "",
        ".control",
        "save " + " ".join(saves),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(saves),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def at(time, trace, when):
    return float(np.interp(when, time, trace))


def registered_code(data, schedule, index, vdd):
    """The code in the kit flip-flops, half a period after the capture edge."""
    when = schedule.capture(index) + schedule.period / 2
    return measure.code_from_bits([at(data["time"], data[f"v({name})"], when) for name in REGISTERED], vdd)


def dc_thresholds(setup, minutes=10):
    """Thresholds of the whole converter by a DC sweep of vin, strobe and track held on."""
    deck = setup.preamble("* converter thresholds, strobe held on") + "\n".join([
        "vdd vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "vin vsrc 0 0",
        f"rsrc vsrc vin {SOURCE_RESISTANCE}",
        f"cpin vin 0 {PIN_CAPACITANCE}",
        "vsmp smp_in 0 {vdd}",
        "vstb stb_in 0 {vdd}",
        "xbuf_smp smp smp_in vdd_bench 0 sg13g2_buf_1",
        "xbuf_stb stb stb_in vdd_bench 0 sg13g2_buf_1",
        "xdut vin smp stb b0 b1 b2 b3 vdd 0 tiq_adc",
        *(f"xflop{bit} q{bit} 0 b{bit} vdd_bench vdd_bench 0 sg13g2_dfrbpq_1" for bit in range(4)),
        ".dc vin 0 {vdd} 0.5m",
        ".control",
        "save " + " ".join(f"v(xdut.t{k})" for k in range(1, 16)),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata dc_sweep.txt " + " ".join(f"v(xdut.t{k})" for k in range(1, 16)),
        ".endc",
        ".end",
        ""])
    setup.run("thresholds", deck, minutes)
    names = ["v-sweep"] + [f"v(xdut.t{k})" for k in range(1, 16)]
    data = measure.read_wrdata(setup.folder / "dc_sweep.txt", names)
    return measure.thresholds(data["v-sweep"], [data[f"v(xdut.t{k})"] for k in range(1, 16)], setup.vdd)
