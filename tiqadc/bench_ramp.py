"""Ramp bench: 128 conversions at 100 kS/s over a staircase that spans every threshold."""

import sys

import numpy as np

from . import converter, measure
from .spicerun import Setup

CONVERSIONS = 128
MARGIN_LSB = 1.5


def ramp_levels(thresholds):
    lsb = measure.lsb(thresholds)
    low, high = thresholds[0] - MARGIN_LSB * lsb, thresholds[-1] + MARGIN_LSB * lsb
    return list(np.linspace(low, high, CONVERSIONS))


def main():
    setup = Setup("ramp")
    thresholds = converter.dc_thresholds(setup)
    saves = ["v(vin)", "v(xdut.vh)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "vdd#branch"]
    runs, again = converter.simulate(setup, "ramp", converter.segments(ramp_levels(thresholds)), saves, 45)

    inputs, codes, before, after, energy, moves = [], [], [], [], 0.0, 0
    for schedule, data in runs:
        time, vh = data["time"], data["v(xdut.vh)"]
        latches = [data[node] for node in converter.LATCHES]
        for index in schedule.judged:
            sampled = converter.at(time, data["v(vin)"], schedule.hold(index))
            # a latch whose threshold lies within the judged margin of the input may take long to settle
            clear = [latches[k] for k in measure.judged_channels(sampled, thresholds)]
            moves += measure.latch_moves(time, clear, schedule.strobe_rise(index), schedule.strobe_fall(index), setup.vdd)
            inputs.append(sampled)
            codes.append(converter.registered_code(data, schedule, index, setup.vdd))
            before.append(converter.at(time, vh, schedule.strobe_rise(index) - 1e-9))
            after.append(converter.at(time, vh, schedule.strobe_fall(index)))
        power, _ = measure.average_power(time, -data["vdd#branch"], setup.vdd,
                                         schedule.hold(schedule.warm_up), schedule.stop, schedule.period)
        energy += power * len(schedule.judged) * schedule.period
    power = energy / (len(codes) * converter.PERIOD)

    (setup.folder / "thresholds.txt").write_text("".join(f"{level:.6f}\n" for level in thresholds))
    with open(setup.folder / "codes.txt", "w") as table:
        table.write("vin_v code\n")
        for level, code in zip(inputs, codes):
            table.write(f"{level:.6f} {code if code is not None else 'x'}\n")

    for k, level in enumerate(thresholds, 1):
        print(f"thr{k}_v = {level:.6f}")
    print(f"code_errors = {measure.code_errors(inputs, codes, thresholds)}")
    print(f"sequence_faults = {measure.sequence_faults(codes)}")
    print(f"undefined_codes = {sum(code is None for code in codes)}")
    print(f"power_uw = {power * 1e6:.4f}")
    print(f"charge_pc = {power / setup.vdd * converter.PERIOD * 1e12:.4f}")
    print(f"kick_mv = {measure.kick(before, after) * 1e3:.4f}")
    print(f"latch_moves = {moves}")
    print(f"extra_runs = {again}")


if __name__ == "__main__":
    sys.exit(main())
