"""Ramp bench: 128 conversions at 100 kS/s over a staircase that spans every threshold."""

import sys

import numpy as np

from . import converter, measure, view_model
from .spicerun import Setup

CONVERSIONS = 128
MARGIN_LSB = 1.5
SAVES = ["v(vin)", "v(xdut.vh)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "vdd#branch"]
FIGURES = ["code_errors", "sequence_faults", "undefined_codes", "power_uw", "charge_pc", "kick_mv", "latch_moves"]
# the behavioural view runs on the ramp's levels at this corner
VIEW_CORNER = "tt_1p20V_27C"
# The supply pin's droop is read against its level just before each strobe: its peak up to 20 ns
# after the strobe's fall, and its mean over the strobe.
DROOP_LEAD = 2e-9
DROOP_TAIL = 20e-9


def ramp_levels(thresholds):
    lsb = measure.lsb(thresholds)
    low, high = thresholds[0] - MARGIN_LSB * lsb, thresholds[-1] + MARGIN_LSB * lsb
    return list(np.linspace(low, high, CONVERSIONS))


def figures(runs, thresholds, vdd):
    """The ramp's figures over the judged conversions of every run, with the inputs and codes.

    held_error_lsb is the largest |vh at the strobe's fall - vin at the sampling instant|.
    """
    inputs, codes, before, after, energy, moves, span, droops = [], [], [], [], 0.0, 0, 0.0, []
    for schedule, data in runs:
        time, vh = data["time"], data["v(xdut.vh)"]
        latches = [data[node] for node in converter.LATCHES]
        for index in schedule.judged:
            sampled = converter.at(time, data["v(vin)"], schedule.hold(index))
            # a latch whose threshold lies within the judged margin of the input may take long to settle
            clear = [latches[k] for k in measure.judged_channels(sampled, thresholds)]
            moves += measure.latch_moves(time, clear, schedule.strobe_rise(index), schedule.strobe_fall(index), vdd)
            inputs.append(sampled)
            codes.append(converter.registered_code(data, schedule, index, vdd))
            before.append(converter.at(time, vh, schedule.strobe_rise(index) - 1e-9))
            after.append(converter.at(time, vh, schedule.strobe_fall(index)))
        if "v(vdd)" in data:
            rises = [schedule.strobe_rise(index) for index in schedule.judged]
            peak, _ = measure.droop(time, data["v(vdd)"], [rise - DROOP_LEAD for rise in rises],
                                    [rise + converter.STROBE + DROOP_TAIL for rise in rises])
            _, mean = measure.droop(time, data["v(vdd)"], rises, [rise + converter.STROBE for rise in rises])
            droops.append((peak, mean))
        power, _ = measure.average_power(time, -data["vdd#branch"], vdd,
                                         schedule.hold(schedule.warm_up), schedule.stop, schedule.period)
        energy += power * len(schedule.judged) * schedule.period
        span += len(schedule.judged) * schedule.period
    if not codes:
        raise measure.MeasureError("no judged conversion")
    power = energy / span
    conversions = span / len(codes)
    found = {
        "code_errors": measure.code_errors(inputs, codes, thresholds),
        "sequence_faults": measure.sequence_faults(codes),
        "undefined_codes": sum(code is None for code in codes),
        "power_uw": power * 1e6,
        "charge_pc": power / vdd * conversions * 1e12,
        "kick_mv": measure.kick(before, after) * 1e3,
        "latch_moves": moves,
        "held_error_lsb": measure.held_error(inputs, after, measure.lsb(thresholds)),
    }
    if droops:
        found["droop_peak_mv"] = max(peak for peak, _ in droops) * 1e3
        found["droop_mv"] = max(mean for _, mean in droops) * 1e3
    return found, inputs, codes


def view_errors(inputs, codes, thresholds, folder):
    """Judged conversions on which the behavioural view, given these thresholds, and the transistors differ."""
    model = view_model.codes(inputs, thresholds, folder)
    judged = [index for index, level in enumerate(inputs) if measure.judged(level, thresholds)]
    if not judged:
        raise measure.MeasureError("no input lies far enough from every threshold to be judged")
    differ = set(view_model.differences(codes, model))
    return [index for index in judged if index in differ]


def run(name, rate, segment, names):
    """Thresholds from the DC sweep, then the ramp at this rate. Prints the figures in names."""
    setup = Setup(name)
    thresholds = converter.dc_thresholds(setup)
    levels = converter.segments(ramp_levels(thresholds), segment)
    saves = SAVES + (["v(vdd)"] if setup.grid_ohms else [])
    runs, again = converter.simulate(setup, name, levels, saves, 45, rate=rate)
    found, inputs, codes = figures(runs, thresholds, setup.vdd)
    if rate == converter.SLOW and setup.corner == VIEW_CORNER:
        differ = view_errors(inputs, codes, thresholds, setup.folder / "view")
        for index in differ:
            print(f"# view differs at conversion {index}: vin {inputs[index]:.6f} V, transistors {codes[index]}")
        names = list(names) + ["model_code_errors"]
        found["model_code_errors"] = len(differ)
    if "droop_mv" in found:
        names = list(names) + ["droop_mv", "droop_peak_mv"]

    (setup.folder / "thresholds.txt").write_text("".join(f"{level:.6f}\n" for level in thresholds))
    with open(setup.folder / "codes.txt", "w") as table:
        table.write("vin_v code\n")
        for level, code in zip(inputs, codes):
            table.write(f"{level:.6f} {code if code is not None else 'x'}\n")

    for k, level in enumerate(thresholds, 1):
        print(f"thr{k}_v = {level:.6f}")
    for figure in names:
        value = found[figure]
        print(f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.4f}")
    print(f"extra_runs = {again}")


def main():
    run("ramp", converter.SLOW, converter.SEGMENT, FIGURES)


if __name__ == "__main__":
    sys.exit(main())
