"""Track settling bench: steps from either end of the range through a swept source resistance."""

import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import converter, measure
from .measure import MeasureError
from .spicerun import Setup

# The error includes the drop of vh's leakage across the source, which grows with the resistance
# and is not a settling tail, so it stays in the figure.
RESISTANCES = [1e3, 2e3, 3e3, 5e3, 7e3, 10e3, 20e3, 30e3, 50e3, 70e3, 100e3, 200e3]
# the lowest and highest level the converter reads, as fractions of vdd
ENDS = (0.1, 0.9)
# Both switch devices are weakest near 0.55 V at ss and cold. The far end is scanned too,
# because past a few kohm the source sets the time constant and the full-span step binds.
LEVELS = [0.45, 0.5, 0.525, 0.55, 0.575, 0.6, 0.65, 0.7, 0.75]
LIMIT_LSB = 0.1
# Each step starts from the end of the range held with the switch on for this long, which is
# eleven time constants of 200 kohm on the hold capacitor and the array.
SETTLE = 50e-6
FIRST_HOLD = 1e-6
# The input moves during the hold, before smp rises, so the whole track phase is left to settle.
INPUT_DELAY = 100e-9
MAX_STEP = "1u"
MINUTES = 30


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    fast: bool
    period: float
    resistances: tuple = tuple(RESISTANCES)

    @property
    def track(self):
        return self.period - converter.CAPTURE


# the pair alone at 1 MS/s, at 1 kohm only
CASES = [Case("slow", False, 10e-6), Case("fast", True, 1e-6), Case("pair", False, 1e-6, (RESISTANCES[0],))]


# measurement

def step_error(time, vh, source, when, level, lsb):
    """|vh - source| at the hold instant in LSB, with the source checked to sit at its level."""
    time = measure._scale("time", time)
    vh = measure._series("vh", vh, 2)
    source = measure._series("source", source, 2)
    measure._same_length("vh", vh, time)
    measure._same_length("source", source, time)
    when = measure._scalar("hold instant", when)
    level = measure._scalar("level", level)
    lsb = measure._scalar("lsb", lsb, positive=True)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"hold instant {when:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")
    held = float(np.interp(when, time, source))
    if abs(held - level) > 1e-6:
        raise MeasureError(f"source is at {held:.6f} V at the hold instant, not at its level {level:.6f} V")
    return abs(float(np.interp(when, time, vh)) - held) / lsb


def worst(errors):
    """The (key, error) pair with the largest error."""
    pairs = list(errors.items() if isinstance(errors, dict) else errors)
    if not pairs:
        raise MeasureError("no settling errors to compare")
    for key, value in pairs:
        measure._scalar(f"error of {key}", value)
    return max(pairs, key=lambda pair: float(pair[1]))


def largest_resistance(resistances, errors, limit=LIMIT_LSB):
    """The source resistance at which the error first passes limit, interpolated on a log scale in
    both resistance and error between the last point within it and the first point over it."""
    resistances = measure._scale("resistances", resistances)
    errors = measure._series("errors", errors, 2)
    measure._same_length("errors", errors, resistances)
    limit = measure._scalar("limit", limit, positive=True)
    if resistances[0] <= 0:
        raise MeasureError("resistances must be positive")
    if np.any(errors < 0):
        raise MeasureError("errors must not be negative")
    over = np.flatnonzero(errors > limit)
    if over.size == 0:
        raise MeasureError(f"within {limit:g} at every resistance up to {resistances[-1]:g}, so the largest is off the sweep")
    first = int(over[0])
    if first == 0:
        raise MeasureError(f"over {limit:g} already at {resistances[0]:g}, the smallest resistance of the sweep")
    low, high = max(errors[first - 1], 1e-12), errors[first]
    fraction = (math.log(limit) - math.log(low)) / (math.log(high) - math.log(low))
    return float(math.exp(math.log(resistances[first - 1]) + fraction * math.log(resistances[first] / resistances[first - 1])))


# decks

def schedule(case):
    """The measured hold instant of each step, and the end of the run."""
    starts = [FIRST_HOLD + index * (case.period + SETTLE) for index in range(len(LEVELS) + 1)]
    measured = [start + case.period for start in starts]
    return measured, measured[-1] + 0.5e-6


def targets(start, vdd):
    far = ENDS[1] * vdd if start < vdd / 2 else ENDS[0] * vdd
    return LEVELS + [far]


def source_pwl(case, start, vdd):
    levels = targets(start, vdd)
    measured, _ = schedule(case)
    points = [(0.0, start)]
    for hold, level in zip(measured, levels):
        begin = hold - case.period + INPUT_DELAY
        back = hold + INPUT_DELAY
        points += [(begin, start), (begin + converter.INPUT_EDGE, level),
                   (back, level), (back + converter.INPUT_EDGE, start)]
    return converter._pwl(points)


def smp_pwl(case):
    measured, _ = schedule(case)
    points = [(0.0, 1)]
    for hold in measured:
        for begin in (hold - case.period, hold):
            end = begin + converter.CAPTURE - converter.EDGE
            points += [(begin, 1), (begin + converter.EDGE, 0), (end, 0), (end + converter.EDGE, 1)]
    return converter._levels(converter._pwl(points))


def deck(case, start, vdd, data_file):
    """One copy of the clock buffer, switch and array for each source resistance, on one source."""
    fast = "vdd_bench" if case.fast else "0"
    _, stop = schedule(case)
    lines = [
        "vdd vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        f"vsrc src 0 PWL({source_pwl(case, start, vdd)})",
        f"vsmp smp_in 0 PWL({smp_pwl(case)})",
        "vstb stb_in 0 0",
    ]
    for index, resistance in enumerate(case.resistances):
        ports = " ".join([f"t{k}_{index}" for k in range(1, 16)] + [f"tb{k}_{index}" for k in range(1, 16)])
        lines += [
            "",
            f"rsrc{index} src vin{index} {resistance:g}",
            f"cpin{index} vin{index} 0 {converter.PIN_CAPACITANCE}",
            f"xbuf_smp{index} smp{index} smp_in vdd_bench 0 sg13g2_buf_1",
            f"xbuf_stb{index} stb{index} stb_in vdd_bench 0 sg13g2_buf_1",
            f"xclkbuf{index} smp{index} stb{index} smp_t{index} smp_c{index} en{index} en_b{index} en_w{index} vdd 0 tiq_clkbuf",
            f"xsample{index} vin{index} vh{index} smp_t{index} smp_c{index} {fast} vdd 0 tiq_sample",
            f"xarray{index} vh{index} en{index} en_b{index} {ports} vdd 0 tiq_array",
        ]
    lines += ["", f".tran 1n {stop:.12g} 0 {MAX_STEP}", ""]
    lines += converter.control(saves(case), data_file)
    return "\n".join(lines)


def saves(case):
    return ["v(src)"] + [f"v(vh{index})" for index in range(len(case.resistances))]


def read(path, case):
    return measure.read_wrdata(path, ["time", *saves(case)])


def errors(case, start, vdd, lsb, data):
    """Error in LSB of each step (rows) at each resistance (columns)."""
    measured, _ = schedule(case)
    table = np.empty((len(measured), len(case.resistances)))
    for row, (hold, level) in enumerate(zip(measured, targets(start, vdd))):
        for column in range(len(case.resistances)):
            table[row, column] = step_error(data["time"], data[f"v(vh{column})"], data["v(src)"], hold, level, lsb)
    return table


# bench

def main():
    setup = Setup("settling")
    thresholds = converter.dc_thresholds(setup)
    lsb = measure.lsb(thresholds)
    runs = [(case, start) for case in CASES for start in (ENDS[0] * setup.vdd, ENDS[1] * setup.vdd)]

    def one(run):
        case, start = run
        name = f"{case.name}_{'low' if start < setup.vdd / 2 else 'high'}"
        data_file = f"{name}.txt"
        title = setup.preamble(f"* settling, {case.name}, steps from {start:.3f} V")
        _, stops = converter.run_until_done(setup, name, title, deck(case, start, setup.vdd, data_file),
                                            converter.RETRY_OPTIONS, MINUTES)
        data = read(setup.folder / data_file, case)
        return errors(case, start, setup.vdd, lsb, data), [f"#   {name} {stop}" for stop in stops]

    begin = converter.children_cpu()
    with ThreadPoolExecutor(max_workers=max(1, converter.JOBS)) as pool:
        results = list(pool.map(one, runs))
    cpu_minutes = (converter.children_cpu() - begin) / 60
    for _, notes in results:
        for note in notes:
            print(note)
    print(f"# settling: {len(runs)} runs, {converter.JOBS} at a time, {cpu_minutes:.1f} CPU-minutes of ngspice")

    # table of every step
    report = ["case start_v level_v resistance_kohm error_lsb"]
    by_case = {}
    for (case, start), (table, _) in zip(runs, results):
        for level, row in zip(targets(start, setup.vdd), table):
            for resistance, value in zip(case.resistances, row):
                report.append(f"{case.name} {start:.4f} {level:.4f} {resistance / 1e3:g} {value:.5f}")
            by_case.setdefault(case.name, []).append(((start, level), row))
    (setup.folder / "steps.txt").write_text("\n".join(report) + "\n")

    # worst step at each resistance
    curves = {}
    for case in CASES:
        steps = by_case[case.name]
        curve = [worst([(key, row[column]) for key, row in steps]) for column in range(len(case.resistances))]
        curves[case.name] = [value for _, value in curve]
        (start, level), _ = curve[0]
        print(f"# {case.name}: worst at {case.resistances[0] / 1e3:g} kohm from {start:.3f} V to {level:.3f} V; "
              + ", ".join(f"{resistance / 1e3:g}k {error:.4g}" for resistance, error in zip(case.resistances, curves[case.name])))

    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"settle_slow_lsb = {curves['slow'][0]:.5f}")
    print(f"settle_fast_lsb = {curves['fast'][0]:.5f}")
    print(f"pair_alone_fast_lsb = {curves['pair'][0]:.5f}")
    print(f"rmax_slow_kohm = {largest_resistance(RESISTANCES, curves['slow']) / 1e3:.2f}")
    print(f"rmax_fast_kohm = {largest_resistance(RESISTANCES, curves['fast']) / 1e3:.2f}")
    print(f"extra_runs = {sum(len(notes) for _, notes in results)}")


if __name__ == "__main__":
    sys.exit(main())
