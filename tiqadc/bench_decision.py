"""Decision bench: each threshold approached from the far end of the range, 0.25 LSB on either side."""

import argparse
import sys

from . import converter, measure
from .spicerun import Setup

OVERDRIVE_LSB = 0.25
FAR_LSB = 1.5
CASES_PER_RUN = 3
# strobe low this long before each case of the idle runs
IDLE = 1e-3
IDLE_CHANNELS = [1, 8, 15]
SAME_SIDE_CHANNELS = [1, 2, 3, 8, 13, 14, 15]
SAVES = ["v(vin)", "v(xdut.vh)", "v(stb)", "v(b0)", "v(b1)", "v(b2)", "v(b3)",
         "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(xdut.en)", "v(xdut.en_w)"]


def cases(thresholds):
    """(far level, judged level, channel, side) for every threshold and side."""
    lsb = measure.lsb(thresholds)
    low, high = thresholds[0] - FAR_LSB * lsb, thresholds[-1] + FAR_LSB * lsb
    found = []
    for channel, level in enumerate(thresholds, 1):
        found.append((low, level + OVERDRIVE_LSB * lsb, channel, "above"))
        found.append((high, level - OVERDRIVE_LSB * lsb, channel, "below"))
    return found


def same_side_cases(thresholds, channels=SAME_SIDE_CHANNELS):
    """Cases that follow a conversion 1.5 LSB further on their own side, so the latch keeps its state."""
    lsb = measure.lsb(thresholds)
    found = []
    for channel in channels:
        level = thresholds[channel - 1]
        found.append((level + FAR_LSB * lsb, level + OVERDRIVE_LSB * lsb, channel, "above"))
        found.append((level - FAR_LSB * lsb, level - OVERDRIVE_LSB * lsb, channel, "below"))
    return found


def idle_cases(thresholds):
    """Cases that follow a long wait with the strobe low, one run from each end of the range."""
    every = cases(thresholds)
    return [[case for case in every if case[2] in IDLE_CHANNELS and case[3] == side] for side in ("above", "below")]


def strobe_edges(time, strobe, schedule, index, vdd):
    period = (time >= schedule.hold(index)) & (time < schedule.hold(index + 1))
    rise = measure.crossing(time[period], strobe[period], vdd / 2)
    fall = measure.crossing(time[period], -strobe[period], -vdd / 2)
    return rise, fall


def write_enable_delays(data, schedule, index, vdd):
    """en_w's delay after en at the strobe's rise and at its fall, in ns."""
    time, enable, write = data["time"], data["v(xdut.en)"], data["v(xdut.en_w)"]
    rise = measure.edge_delay(time, enable, write, vdd / 2, schedule.hold(index), schedule.strobe_fall(index) - 5e-9)
    fall = measure.edge_delay(time, enable, write, vdd / 2, schedule.strobe_fall(index) - 5e-9,
                              schedule.capture(index), rising=False)
    return rise, fall


def main(argv=None):
    options = argparse.ArgumentParser()
    options.add_argument("--same-side", action="store_true")
    options.add_argument("--fast", action="store_true")
    options = options.parse_args(argv)
    name = "decision_same" if options.same_side else "decision_fast" if options.fast else "decision"
    rate = converter.FAST if options.fast else converter.SLOW

    setup = Setup(name)
    thresholds = converter.dc_thresholds(setup)
    lsb = measure.lsb(thresholds)
    plan = same_side_cases(thresholds) if options.same_side else cases(thresholds)
    groups = converter.segments(plan, CASES_PER_RUN)
    waits = [] if options.same_side or options.fast else idle_cases(thresholds)
    levels = [[level for far, judged, _, _ in group for level in (far, judged)] for group in groups + waits]
    gaps = {len(groups) + run: {2 * number + 1: IDLE for number in range(len(group))}
            for run, group in enumerate(waits)}
    # the first far conversion of each run is its warm-up
    runs, again = converter.simulate(setup, name, levels, SAVES, 45, gaps, rate, warmed=False)

    worst, wrong, registered_wrong, skipped, moves = 0.0, 0, 0, 0, 0
    kicks, held, decided, rises, falls = [], [], [], [], []
    report = ["channel side idle_ms vin_v expected t_valid_ns wrong registered kick_mv held_error_lsb"]
    for run, (group, (schedule, data)) in enumerate(zip(groups + waits, runs)):
        time, vh, strobe = data["time"], data["v(xdut.vh)"], data["v(stb)"]
        bits = [data[f"v({bit})"] for bit in converter.BITS]
        latches = [data[node] for node in converter.LATCHES]
        idle_ms = IDLE * 1e3 if run >= len(groups) else 0.0
        for index in schedule.judged:
            rise, fall = strobe_edges(time, strobe, schedule, index, setup.vdd)
            sampled = converter.at(time, data["v(vin)"], schedule.hold(index))
            clear = [latches[k] for k in measure.judged_channels(sampled, thresholds)]
            moves += measure.latch_moves(time, clear, rise, fall, setup.vdd)
            delay_rise, delay_fall = write_enable_delays(data, schedule, index, setup.vdd)
            rises.append(delay_rise)
            falls.append(delay_fall)
        for number, (_, level, channel, side) in enumerate(group):
            index = 2 * number + 1
            rise, fall = strobe_edges(time, strobe, schedule, index, setup.vdd)
            before = converter.at(time, vh, schedule.strobe_rise(index) - 1e-9)
            after = converter.at(time, vh, fall)
            sampled = converter.at(time, data["v(vin)"], schedule.hold(index))
            kicks.append((before, after))
            held.append(sampled)
            decided.append(after)
            error = abs(after - sampled) / lsb
            if not measure.judged(level, thresholds, OVERDRIVE_LSB):
                skipped += 1
                report.append(f"{channel} {side} {idle_ms:g} {level:.6f} - skipped")
                continue
            expected = measure.ideal_code(level, thresholds)
            window = (time >= rise - 5e-9) & (time <= fall + 5e-9)
            t_valid, is_wrong = measure.t_valid(time[window], [bit[window] for bit in bits], rise, fall, expected, setup.vdd)
            registered = converter.registered_code(data, schedule, index, setup.vdd)
            worst = max(worst, t_valid)
            wrong += is_wrong
            registered_wrong += registered != expected
            report.append(f"{channel} {side} {idle_ms:g} {level:.6f} {expected} {t_valid:.3f} {int(is_wrong)} "
                          f"{'x' if registered is None else registered} {(after - before) * 1e3:.3f} {error:.4f}")
    (setup.folder / "cases.txt").write_text("\n".join(report) + "\n")

    for k, level in enumerate(thresholds, 1):
        print(f"thr{k}_v = {level:.6f}")
    print(f"t_valid_ns = {worst:.4f}")
    print(f"wrong_codes = {wrong}")
    print(f"registered_errors = {registered_wrong}")
    print(f"skipped_cases = {skipped}")
    print(f"kick_mv = {measure.kick([b for b, _ in kicks], [a for _, a in kicks]) * 1e3:.4f}")
    print(f"held_error_lsb = {measure.held_error(held, decided, lsb):.4f}")
    print(f"latch_moves = {moves}")
    print(f"en_w_rise_delay_ns = {min(rises):.3f}")
    print(f"en_w_rise_delay_max_ns = {max(rises):.3f}")
    print(f"en_w_fall_delay_ns = {min(falls):.3f}")
    print(f"en_w_fall_delay_max_ns = {max(falls):.3f}")
    print(f"extra_runs = {again}")


if __name__ == "__main__":
    sys.exit(main())
