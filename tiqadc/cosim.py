"""Co-simulation bench: the whole converter clocked and strobed by the sequencer's RTL in Icarus
through ngspice's d_cosim, with a window, a wake, a clear and a change to 1 MS/s."""

import dataclasses
import subprocess
import sys

import numpy as np

from . import converter, measure
from .measure import MeasureError
from .spicerun import ROOT, Setup, SimulationError

CLOCK = 50e-9
SLOW_CYCLES = 200
FAST_CYCLES = 20
# d_osc rises half a period after the start of the run
CLOCK_RISE = CLOCK / 2
RESET_RELEASE = 0.2e-6
ENABLE_RISE = 0.5e-6
# clock edges that the sequencer's reset synchroniser takes to let go
RESET_SYNC = 2
# smp falls three clocks before the capture edge, stb takes the second of them
HOLD_CYCLES = 3
CLEAR_WIDTH = 4 * CLOCK
EDGE_TOLERANCE = 20e-9
STEP_TAIL = 10e-9
# ends before the next hold at 1 MS/s, which comes 17 clocks after the last capture
TAIL = 10 * CLOCK
RUN_MINUTES = 15

# window, count and the conversions: target code, 1 MS/s period, clear raised in its period
LOW, HIGH, COUNT = 4, 11, 2
WARM_UP = 1
SCENARIO = [
    (7, False, False),
    # in the window, one result below it and back, then two above
    (5, False, False),
    (8, False, False),
    (11, False, False),
    (2, False, False),
    (4, False, False),
    (12, False, False),
    (14, False, False),
    # clear while outside, so wake falls and rises on the next result outside
    (15, False, True),
    (1, False, False),
    # fast raised here acts at this period's capture
    (9, False, False),
    # at 1 MS/s, a clear with the result inside, then two outside
    (6, True, True),
    (13, True, False),
    (3, True, False),
    (10, True, False),
]

SOURCES = [ROOT / "tb" / "tiq_seq_cosim.sv", ROOT / "rtl" / "tiq_seq.sv"]
BITS = ["b0", "b1", "b2", "b3"]
RESULT = ["r0", "r1", "r2", "r3"]
SAVES = ["v(vin)", "v(smp)", "v(stb)", "v(fast)", "v(valid)", "v(wake)",
         *(f"v({name})" for name in RESULT + BITS), "vdd#branch", *converter.LATCHES]


@dataclasses.dataclass
class Plan:
    """Codes to convert and the sequencer's schedule for them, from its RTL's counts.

    Conversion -1 is the period in which the sequencer takes enable.
    """

    codes: list
    fast: list
    clears: set
    low: int = LOW
    high: int = HIGH
    count: int = COUNT
    warm_up: int = WARM_UP

    def __post_init__(self):
        if not self.codes or len(self.fast) != len(self.codes):
            raise MeasureError(f"{len(self.codes)} codes and {len(self.fast)} rates")
        for code in self.codes + [self.low, self.high]:
            if not 0 <= code <= 15:
                raise MeasureError(f"code {code} is outside 0..15")
        if not 0 <= self.count <= 7:
            raise MeasureError(f"count {self.count} is outside 0..7")
        if any(not 0 <= index < len(self.codes) for index in self.clears):
            raise MeasureError(f"clears {sorted(self.clears)} lie outside the conversions")
        if len(self.codes) <= self.warm_up:
            raise MeasureError("no conversion after the warm-up")

    @classmethod
    def from_scenario(cls, scenario=SCENARIO, **window):
        return cls([code for code, _, _ in scenario], [fast for _, fast, _ in scenario],
                   {index for index, (_, _, clear) in enumerate(scenario) if clear}, **window)

    def cycles(self, index):
        return SLOW_CYCLES if index < 0 or not self.fast[index] else FAST_CYCLES

    def capture(self, index):
        """The period's last clock edge, where the code is registered and smp rises."""
        first = CLOCK_RISE + (np.ceil((RESET_RELEASE - CLOCK_RISE) / CLOCK) + RESET_SYNC) * CLOCK
        return first + (SLOW_CYCLES - 1 + sum(self.cycles(k) for k in range(index + 1))) * CLOCK

    def hold(self, index):
        return self.capture(index) - HOLD_CYCLES * CLOCK

    def strobe_rise(self, index):
        return self.hold(index) + CLOCK

    def middle(self, index):
        return self.capture(index - 1) + self.cycles(index) * CLOCK / 2

    @property
    def judged(self):
        return range(self.warm_up, len(self.codes))

    @property
    def stop(self):
        return self.capture(len(self.codes) - 1) + TAIL

    def rate(self, index):
        return converter.FAST if self.fast[index] else converter.SLOW

    def fast_changes(self):
        """Indices whose rate differs from the one before, the first against the reset rate."""
        return [index for index in range(len(self.codes))
                if self.fast[index] != (self.fast[index - 1] if index else False)]


def bin_middle(code, thresholds):
    """An input in the middle of code's bin, half an LSB past the end thresholds for 0 and 15."""
    thresholds = np.asarray(thresholds, float)
    lsb = measure.lsb(thresholds)
    if code == 0:
        return float(thresholds[0] - lsb / 2)
    if code == measure.CHANNELS:
        return float(thresholds[-1] + lsb / 2)
    return float(thresholds[code - 1] + thresholds[code]) / 2


def pwl(points):
    return " ".join(f"{time:.12g} {level}" for time, level in points)


def input_pwl(plan, levels):
    """Each level from its input delay after the previous hold, by the rate of its own period."""
    points = [(0.0, f"{levels[0]:.6f}")]
    for index in range(1, len(levels)):
        start = plan.hold(index - 1) + plan.rate(index).input_delay
        points += [(start, f"{levels[index - 1]:.6f}"), (start + converter.INPUT_EDGE, f"{levels[index]:.6f}")]
    return pwl(points)


def step_pwl(steps, initial=False):
    """A logic level from the core, 0 or {vdd}, switching at each (time, high) step."""
    level = {False: "0", True: "{vdd}"}
    points, now = [(0.0, level[initial])], initial
    for time, high in steps:
        points += [(time, level[now]), (time + converter.EDGE, level[high])]
        now = high
    return pwl(points)


def fast_steps(plan):
    """The core writes each new rate in the middle of the period before the one that runs at it."""
    return [(plan.middle(index - 1), plan.fast[index]) for index in plan.fast_changes() if index > 0]


def clear_steps(plan):
    steps = []
    for index in sorted(plan.clears):
        steps += [(plan.middle(index), True), (plan.middle(index) + CLEAR_WIDTH, False)]
    return steps


def forced_steps(plan):
    """A point every strobe step over each strobe, and over each valid pulse and its fall.

    A step that ngspice rejects after it has passed an edge of the sequencer sends it back behind
    Icarus, which can't go back with it ('time reversal'). At 1 MS/s valid falls while the sample
    switch still charges the hold capacitor to a new level, where steps of 5 to 10 ns were rejected.
    """
    points = [0.0]
    for index in range(len(plan.codes)):
        for begin in (plan.strobe_rise(index), plan.capture(index)):
            points += list(np.arange(begin, begin + CLOCK + STEP_TAIL, converter.STROBE_STEP))
    return " ".join(f"{time:.12g} 0" for time in sorted(points))


def pin_levels(value, width):
    return ["vdd_bench" if value >> bit & 1 else "0" for bit in reversed(range(width))]


def deck(plan, levels, vvp, vdd, saves, data_file):
    half = f"{vdd / 2:g}"
    sequencer_in = ["clk_d", "rst_d", "enable_d", "fast_core_d", "low3", "low2", "low1", "low0",
                    "high3", "high2", "high1", "high0", "count2", "count1", "count0", "clear_d",
                    "code3", "code2", "code1", "code0"]
    sequencer_out = ["smp_d", "stb_d", "adc_fast_d", "r3_d", "r2_d", "r1_d", "r0_d", "valid_d", "wake_d"]
    core = ["rst_a", "enable_a", "fast_a", *pin_levels(plan.low, 4), *pin_levels(plan.high, 4),
            *pin_levels(plan.count, 3), "clear_a"]
    max_step = converter.FAST.max_step if any(plan.fast) else converter.MAX_STEP
    lines = [
        "vdd vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        f"vin vsrc 0 PWL({input_pwl(plan, levels)})",
        f"rsrc vsrc vin {converter.SOURCE_RESISTANCE}",
        f"cpin vin 0 {converter.PIN_CAPACITANCE}",
        "",
        "* the core's pins",
        f"vrst rst_a 0 PWL({step_pwl([(RESET_RELEASE, True)])})",
        f"venable enable_a 0 PWL({step_pwl([(ENABLE_RISE, True)])})",
        f"vfast fast_a 0 PWL({step_pwl(fast_steps(plan), plan.fast[0])})",
        f"vclear clear_a 0 PWL({step_pwl(clear_steps(plan))})",
        "",
        "* sequencer",
        "aclk 0 clk_d clock",
        f".model clock d_osc cntl_array=[-1 1] freq_array=[{1 / CLOCK:.6g} {1 / CLOCK:.6g}]",
        f"acore [{' '.join(core)}] [{' '.join(sequencer_in[1:16])}] tobits",
        "acode [b3 b2 b1 b0] [code3 code2 code1 code0] tobits",
        f".model tobits adc_bridge in_low={half} in_high={half}",
        f"aseq [{' '.join(sequencer_in)}] [{' '.join(sequencer_out)}] sequencer",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"aout [{' '.join(sequencer_out)}] [smp_in stb_in fast_in r3 r2 r1 r0 valid wake] tolevel",
        f".model tolevel dac_bridge out_low=0 out_high={vdd:g} out_undef={half} "
        f"t_rise={converter.EDGE:g} t_fall={converter.EDGE:g}",
        "",
        "xbuf_smp smp smp_in vdd_bench 0 sg13g2_buf_1",
        "xbuf_stb stb stb_in vdd_bench 0 sg13g2_buf_1",
        "xbuf_fast fast fast_in vdd_bench 0 sg13g2_buf_1",
        "",
        "xdut vin smp stb fast b0 b1 b2 b3 vdd 0 tiq_adc",
        "",
        "* each bit drives the sequencer's input buffer",
        *(f"xload{bit} load{bit} b{bit} vdd_bench 0 sg13g2_buf_1" for bit in range(4)),
        "",
        "* holds ngspice to short steps where the latches' write enable and valid switch",
        f"vstep step 0 PWL({forced_steps(plan)})",
        "rstep step 0 1meg",
        "",
        f".tran 1n {plan.stop:.12g} 0 {max_step}",
        "",
        *converter.control(saves, data_file),
    ]
    return "\n".join(lines)


# measurement

def trace(data, name):
    """One saved vector, checked against the time axis."""
    if "time" not in data or name not in data:
        raise MeasureError(f"no vector {name!r} in the co-simulation data")
    # wrdata's digits can print two points close to an edge at one time, which _scale accepts
    time = measure._scale("time", data["time"])
    values = measure._series(name, data[name], 2)
    measure._same_length(name, values, time)
    return time, values


def edges(time, values, level, rising):
    """Every crossing of values through level in one direction, interpolated linearly."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    above = values > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def misplaced(found, expected, tolerance=EDGE_TOLERANCE):
    """Expected edges with no found edge near them, or found edges with no place, whichever is more.

    Each found edge serves one place, so a misplaced edge counts once and a glitch beside a right
    edge counts as extra.
    """
    found = sorted(found)
    used = [False] * len(found)
    missing = 0
    for place in expected:
        near = [index for index, time in enumerate(found) if not used[index] and abs(time - place) <= tolerance]
        if near:
            used[near[0]] = True
        else:
            missing += 1
    return max(missing, used.count(False))


def expected_places(plan):
    """The edges of smp, stb, valid and the fast pin that the schedule puts in every period."""
    conversions = range(len(plan.codes))
    holds = [plan.hold(index) for index in conversions]
    captures = [plan.capture(index) for index in conversions]
    changes = plan.fast_changes()
    return {
        ("v(smp)", False): holds,
        ("v(smp)", True): captures,
        ("v(stb)", True): [hold + CLOCK for hold in holds],
        ("v(stb)", False): [hold + 2 * CLOCK for hold in holds],
        ("v(valid)", True): captures,
        ("v(valid)", False): [capture + CLOCK for capture in captures],
        ("v(fast)", True): [plan.capture(index - 1) for index in changes if plan.fast[index]],
        ("v(fast)", False): [plan.capture(index - 1) for index in changes if not plan.fast[index]],
    }


def sequence_errors(data, plan, vdd):
    """Missing, extra or misplaced edges of smp, stb, valid and fast after reset is released.

    A period of the wrong length moves every later edge off its place.
    """
    errors = 0
    for (name, rising), places in expected_places(plan).items():
        time, values = trace(data, name)
        found = edges(time, values, vdd / 2, rising)
        errors += misplaced(found[found > RESET_RELEASE], places)
    return errors


def results(data, plan, vdd):
    """Sampled input, the converter's code at the capture edge, the registered result and the wake
    level after it, for each conversion."""
    time, vin = trace(data, "v(vin)")
    bits = [trace(data, f"v({name})")[1] for name in BITS]
    registered = [trace(data, f"v({name})")[1] for name in RESULT]
    _, wake = trace(data, "v(wake)")
    if time[0] > RESET_RELEASE or time[-1] < plan.capture(len(plan.codes) - 1) + CLOCK:
        raise MeasureError("the data do not cover every conversion")
    rows = []
    for index in range(len(plan.codes)):
        capture, after = plan.capture(index), plan.capture(index) + CLOCK / 2
        rows.append((
            converter.at(time, vin, plan.hold(index)),
            measure.code_from_bits([converter.at(time, bit, capture) for bit in bits], vdd),
            measure.code_from_bits([converter.at(time, bit, after) for bit in registered], vdd),
            measure.rail(converter.at(time, wake, after), vdd),
        ))
    return rows


def code_errors(rows, plan, thresholds):
    """Judged conversions whose result differs from the code of the DC thresholds or from the
    converter's code at the capture edge."""
    errors, judged = 0, 0
    for index in plan.judged:
        sampled, converted, result, _ = rows[index]
        if not measure.judged(sampled, thresholds):
            continue
        judged += 1
        errors += result is None or result != converted or result != measure.ideal_code(sampled, thresholds)
    if not judged:
        raise MeasureError("no input lies far enough from every threshold to be judged")
    return errors


def expected_wake(results, low, high, count, clears):
    """wake after each result by the window's rules.

    A clear acts before its own period's result is counted, and a wake raised by that result wins.
    """
    wake, run, levels = False, 0, []
    for index, code in enumerate(results):
        if code is None:
            raise MeasureError(f"result {index} is undefined, so wake can't be judged")
        if index in clears:
            run = 0
        outside = code < low or code > high
        run = min(run + 1, 7) if outside else 0
        if outside and run >= max(count, 1):
            wake = True
        elif index in clears:
            wake = False
        levels.append(wake)
    return levels


def wake_errors(data, rows, plan, vdd):
    """Results after which wake is at the wrong level or off its rails, plus wake edges away from
    every capture edge."""
    expected = expected_wake([result for _, _, result, _ in rows], plan.low, plan.high, plan.count, plan.clears)
    errors = sum(level is None or level != int(want) for (*_, level), want in zip(rows, expected))
    time, wake = trace(data, "v(wake)")
    captures = np.array([plan.capture(index) for index in range(len(plan.codes))])
    for rising in (True, False):
        for edge in edges(time, wake, vdd / 2, rising):
            if edge > RESET_RELEASE and np.min(np.abs(captures - edge)) > EDGE_TOLERANCE:
                errors += 1
    return errors, expected


def slow_power(data, plan, vdd):
    """Power over the judged conversions up to the first 1 MS/s period, or None without one whole."""
    last = plan.warm_up
    while last + 1 < len(plan.codes) and not plan.fast[last + 1]:
        last += 1
    if last == plan.warm_up:
        return None
    time, current = trace(data, "vdd#branch")
    power, _ = measure.average_power(time, -current, vdd, plan.hold(plan.warm_up), plan.hold(last),
                                     SLOW_CYCLES * CLOCK)
    return power


# runs

def compile_sequencer(folder):
    vvp = folder / "tiq_seq_cosim.vvp"
    command = ["iverilog", "-g2012", "-s", "tiq_seq_cosim", "-o", str(vvp), *map(str, SOURCES)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise SimulationError("iverilog is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError("iverilog had not finished after 2 minutes") from None
    if done.returncode:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def write_table(path, plan, rows, expected, thresholds):
    with open(path, "w") as table:
        table.write("conversion rate hold_us vin_v dc_code converter result wake expected_wake judged\n")
        for index, ((sampled, converted, result, wake), want) in enumerate(zip(rows, expected)):
            judged = index in plan.judged and measure.judged(sampled, thresholds)
            table.write(f"{index} {'1M' if plan.fast[index] else '100k'} {plan.hold(index) * 1e6:.4f} "
                        f"{sampled:.6f} {measure.ideal_code(sampled, thresholds)} "
                        f"{'x' if converted is None else converted} {'x' if result is None else result} "
                        f"{'x' if wake is None else wake} {int(want)} {'yes' if judged else 'no'}\n")


def main():
    setup = Setup("cosim")
    plan = Plan.from_scenario()
    start = converter.children_cpu()
    try:
        vvp = compile_sequencer(setup.folder)
        thresholds = converter.dc_thresholds(setup)
        levels = [bin_middle(code, thresholds) for code in plan.codes]
        # ngspice lowers the case of the deck, quoted paths too, so the vvp is named from its folder
        body = deck(plan, levels, vvp.name, setup.vdd, SAVES, "cosim.txt")
        log, stops = converter.run_until_done(setup, "cosim", setup.preamble("* converter with the sequencer in d_cosim"),
                                              body, converter.RETRY_OPTIONS, RUN_MINUTES)
        data = measure.read_wrdata(setup.folder / "cosim.txt", ["time", *SAVES])
        note = converter.warm_up_note("cosim", log, plan, data, setup.vdd)
        rows = results(data, plan, setup.vdd)
        codes = code_errors(rows, plan, thresholds)
        wakes, expected = wake_errors(data, rows, plan, setup.vdd)
        sequence = sequence_errors(data, plan, setup.vdd)
        power = slow_power(data, plan, setup.vdd)
    except (SimulationError, MeasureError) as error:
        print(f"cosim failed: {error}", file=sys.stderr)
        return 1
    cpu = converter.children_cpu() - start
    write_table(setup.folder / "codes.txt", plan, rows, expected, thresholds)

    print(note)
    for stop in stops:
        print(f"# cosim {stop}")
    print("# results: " + " ".join("x" if result is None else str(result) for _, _, result, _ in rows))
    print("# wake:    " + " ".join("x" if wake is None else str(wake) for *_, wake in rows))
    for k, level in enumerate(thresholds, 1):
        print(f"thr{k}_v = {level:.6f}")
    print(f"code_errors = {codes}")
    print(f"wake_errors = {wakes}")
    print(f"sequence_errors = {sequence}")
    if power is not None:
        print(f"power_uw = {power * 1e6:.4f}")
    print(f"extra_runs = {len(stops)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
