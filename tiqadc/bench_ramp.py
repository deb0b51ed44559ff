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
    ramp = list(np.linspace(low, high, CONVERSIONS))
    return [ramp[0]] * converter.WARM_UP + ramp


def main():
    setup = Setup("ramp")
    thresholds = converter.dc_thresholds(setup)
    schedule = converter.Schedule(ramp_levels(thresholds))
    saves = ["v(vin)", "v(xdut.vh)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "vdd#branch"]
    setup.run("ramp", setup.preamble("* ramp of 128 conversions") + converter.bench(schedule, saves, "ramp.txt"), 45)
    data = measure.read_wrdata(setup.folder / "ramp.txt", ["time", *saves])
    data["current"] = -data["vdd#branch"]

    judged = range(converter.WARM_UP, len(schedule.levels))
    inputs = [converter.at(data["time"], data["v(vin)"], schedule.hold(index)) for index in judged]
    codes = [converter.registered_code(data, schedule, index, setup.vdd) for index in judged]
    before = [converter.at(data["time"], data["v(xdut.vh)"], schedule.strobe_rise(index) - 1e-9) for index in judged]
    after = [converter.at(data["time"], data["v(xdut.vh)"], schedule.strobe_fall(index)) for index in judged]
    power, charge = measure.average_power(data["time"], data["current"], setup.vdd,
                                          schedule.hold(converter.WARM_UP), schedule.stop, schedule.period)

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
    print(f"charge_pc = {charge * 1e12:.4f}")
    print(f"kick_mv = {measure.kick(before, after) * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())
