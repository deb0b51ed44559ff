"""Transient decks of the whole converter: a schedule of conversions and the bench around tiq_adc."""

import dataclasses
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure
from .post_bank import CHANNELS
from .spicerun import ROOT, SimulationError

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
MAX_STEP = "1u"
WARM_UP = 2
# simulated past the last conversion, so that its whole period lies inside the run
TAIL = 0.5e-6
# conversions of one ngspice run, each with its own warm-up
SEGMENT = 16
# The converter's transients run at ngspice's default tolerance, which halves their CPU time
# against the 1e-4 of the DC and noise benches. A stopped segment runs again with gear
# integration and with other tolerances.
RETRY_OPTIONS = [".option reltol=1e-3\n", ".option reltol=1e-3 method=gear\n", ".option reltol=1e-4\n",
                 ".option reltol=1e-4 method=gear\n", ".option reltol=3e-4\n"]
# ngspice runs at once in a command bench
JOBS = int(os.environ.get("TIQ_JOBS", "4"))

BITS = ["b0", "b1", "b2", "b3"]
REGISTERED = ["q0", "q1", "q2", "q3"]


@dataclasses.dataclass
class Schedule:
    """One input level for each conversion. The first warm_up conversions are not judged."""

    levels: list
    period: float = PERIOD
    warm_up: int = 0

    @classmethod
    def warmed(cls, judged, period=PERIOD):
        return cls([judged[0]] * WARM_UP + list(judged), period, WARM_UP)

    @property
    def judged(self):
        return range(self.warm_up, len(self.levels))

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
        f".tran 1n {schedule.stop + TAIL:.12g} 0 {MAX_STEP}",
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


def simulate(setup, name, segments, saves, minutes):
    """Run each segment of judged levels as its own transient, several at once.

    Returns the schedule and data of each segment, and how many runs the stopped segments added.
    """

    def one(index):
        schedule = Schedule.warmed(segments[index])
        data_file = f"{name}{index}.txt"
        deck = bench(schedule, saves, data_file)
        # ngspice now and then stops with 'timestep too small' just after a strobe edge, in a state
        # that a change of integration method or tolerance avoids. A fifth stop fails the bench.
        for again, options in enumerate(RETRY_OPTIONS):
            try:
                setup.run(f"{name}{index}", setup.preamble(f"* {name}, segment {index}") + options + deck, minutes)
                break
            except SimulationError as error:
                if again == len(RETRY_OPTIONS) - 1 or "timestep too small" not in str(error).lower():
                    raise
        return schedule, measure.read_wrdata(setup.folder / data_file, ["time", *saves]), again

    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        runs = list(pool.map(one, range(len(segments))))
    return [(schedule, data) for schedule, data, _ in runs], sum(again for _, _, again in runs)


def segments(levels, size=SEGMENT):
    return [levels[start:start + size] for start in range(0, len(levels), size)]


def at(time, trace, when):
    return float(np.interp(when, time, trace))


def registered_code(data, schedule, index, vdd):
    """The code in the kit flip-flops, half a period after the capture edge."""
    when = schedule.capture(index) + schedule.period / 2
    return measure.code_from_bits([at(data["time"], data[f"v({name})"], when) for name in REGISTERED], vdd)


def dc_thresholds(setup, minutes=10):
    """The bank's DC thresholds: the bank deck, strobe held on, with this corner's header and cells.

    A DC sweep of the whole converter failed to converge at ss, where a latch and the kit
    flip-flops fold at a threshold, so the sweep runs on the bank alone.
    """
    body = [line for line in (ROOT / "benches" / "bank.sp").read_text().splitlines()[1:]
            if not re.match(r"(?i)\.(lib|include|end\b|param\s+vdd\b)", line)]
    setup.run("bank", setup.preamble("* bank sweep for the thresholds") + "\n".join(body) + "\n.end\n", minutes)
    data = measure.read_wrdata(setup.folder / "bank.txt", ["v-sweep", *CHANNELS])
    return measure.thresholds(data["v-sweep"], [data[name] for name in CHANNELS], setup.vdd)
