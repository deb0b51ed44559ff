"""Decision bench: each threshold approached from the far end of the range, 0.25 LSB on either side."""

import sys

from . import converter, measure
from .spicerun import Setup

OVERDRIVE_LSB = 0.25
FAR_LSB = 1.5
CASES_PER_RUN = 5


def cases(thresholds):
    """(far level, judged level, channel, side) for every threshold and side."""
    lsb = measure.lsb(thresholds)
    low, high = thresholds[0] - FAR_LSB * lsb, thresholds[-1] + FAR_LSB * lsb
    found = []
    for channel, level in enumerate(thresholds, 1):
        found.append((low, level + OVERDRIVE_LSB * lsb, channel, "above"))
        found.append((high, level - OVERDRIVE_LSB * lsb, channel, "below"))
    return found


def main():
    setup = Setup("decision")
    thresholds = converter.dc_thresholds(setup)
    plan = cases(thresholds)
    groups = converter.segments(plan, CASES_PER_RUN)
    saves = ["v(vin)", "v(xdut.vh)", "v(stb)", "v(b0)", "v(b1)", "v(b2)", "v(b3)"]
    levels = [[level for far, judged, _, _ in group for level in (far, judged)] for group in groups]
    runs, again = converter.simulate(setup, "decision", levels, saves, 45)

    worst, wrong, skipped, kicks = 0.0, 0, 0, []
    report = ["channel side vin_v expected t_valid_ns wrong kick_mv"]
    for group, (schedule, data) in zip(groups, runs):
        time, vh, strobe = data["time"], data["v(xdut.vh)"], data["v(stb)"]
        bits = [data[f"v({name})"] for name in converter.BITS]
        for number, (_, level, channel, side) in enumerate(group):
            index = schedule.warm_up + 2 * number + 1
            period = (time >= schedule.hold(index)) & (time < schedule.hold(index + 1))
            rise = measure.crossing(time[period], strobe[period], setup.vdd / 2)
            fall = measure.crossing(time[period], -strobe[period], -setup.vdd / 2)
            before = converter.at(time, vh, schedule.strobe_rise(index) - 1e-9)
            after = converter.at(time, vh, fall)
            kicks.append((before, after))
            if not measure.judged(level, thresholds, OVERDRIVE_LSB):
                skipped += 1
                report.append(f"{channel} {side} {level:.6f} - skipped")
                continue
            expected = measure.ideal_code(level, thresholds)
            window = (time >= rise - 5e-9) & (time <= fall + 5e-9)
            t_valid, is_wrong = measure.t_valid(time[window], [bit[window] for bit in bits], rise, fall, expected, setup.vdd)
            worst = max(worst, t_valid)
            wrong += is_wrong
            report.append(f"{channel} {side} {level:.6f} {expected} {t_valid:.3f} {int(is_wrong)} {(after - before) * 1e3:.3f}")
    (setup.folder / "cases.txt").write_text("\n".join(report) + "\n")

    for k, level in enumerate(thresholds, 1):
        print(f"thr{k}_v = {level:.6f}")
    print(f"t_valid_ns = {worst:.4f}")
    print(f"wrong_codes = {wrong}")
    print(f"skipped_cases = {skipped}")
    print(f"kick_mv = {measure.kick([b for b, _ in kicks], [a for _, a in kicks]) * 1e3:.4f}")
    print(f"extra_runs = {again}")


if __name__ == "__main__":
    sys.exit(main())
