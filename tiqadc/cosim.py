"""The whole converter at typical, clocked and strobed by the sequencer's RTL in Icarus through ngspice's d_cosim."""

import subprocess
import sys

import numpy as np

from . import converter, measure
from .measure import MeasureError
from .spicerun import ROOT, Setup, SimulationError

CLOCK = 50e-9
CYCLES = 200
PERIOD = CYCLES * CLOCK
# d_osc rises half a period after the start of the run
CLOCK_RISE = CLOCK / 2
RESET_RELEASE = 0.2e-6
ENABLE_RISE = 0.5e-6
# clock edges that the sequencer's reset synchroniser takes to let go
RESET_SYNC = 2
WARM_UP = 1
JUDGED = 32
LOW_V, HIGH_V = 0.40, 0.76
MARGIN_LSB = 1.5
# smp must fall within this of the hold that the staircase was placed for
HOLD_TOLERANCE = 20e-9
STROBE_TAIL = 10e-9

OUTPUT = ROOT / "build" / "cosim"
SOURCES = [ROOT / "tb" / "tiq_seq_cosim.sv", ROOT / "rtl" / "tiq_seq.sv"]


def hold_times(conversions):
    """Where smp falls. The first period after enable only starts the sequencer, and each hold
    comes three clocks before its period ends."""
    first_edge = CLOCK_RISE + (np.ceil((RESET_RELEASE - CLOCK_RISE) / CLOCK) + RESET_SYNC) * CLOCK
    first_hold = first_edge + (2 * CYCLES - 4) * CLOCK
    return [first_hold + index * PERIOD for index in range(conversions)]


def staircase():
    """One level for each conversion, the warm-up ones at the first level."""
    lsb = (HIGH_V - LOW_V) / (measure.CHANNELS - 1)
    levels = np.linspace(LOW_V - MARGIN_LSB * lsb, HIGH_V + MARGIN_LSB * lsb, JUDGED)
    return [float(levels[0])] * WARM_UP + [float(level) for level in levels]


def input_pwl(levels, holds):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = holds[index - 1] + converter.SLOW.input_delay
        points += [(start, levels[index - 1]), (start + converter.INPUT_EDGE, levels[index])]
    return " ".join(f"{time:.12g} {level:.6f}" for time, level in points)


def strobe_steps(holds):
    """A point every strobe step from each strobe's rise until just after its fall.

    The other converter decks step only the strobe's first part. Here a step that ngspice rejects
    at the fall would send it back behind Icarus, which can't go back with it.
    """
    points = [0.0]
    for hold in holds:
        begin = hold + converter.HOLD_TO_STROBE
        points += list(np.arange(begin, begin + converter.STROBE + STROBE_TAIL, converter.STROBE_STEP))
    return " ".join(f"{time:.12g} 0" for time in points)


def deck(levels, holds, vvp, vdd, saves, data_file):
    half = f"{vdd / 2:g}"
    stop = holds[-1] + converter.CAPTURE + converter.TAIL
    digital_in = ["clk_d", "rst_d", "enable_d", "fast_d", "low3", "low2", "low1", "low0",
                  "high3", "high2", "high1", "high0", "count2", "count1", "count0", "clear_d",
                  "code3", "code2", "code1", "code0"]
    # window 0 to 15 and count 0, so every code lies inside and wake stays low
    driven = ["rst_a", "enable_a", "0", "0", "0", "0", "0",
              "vdd_bench", "vdd_bench", "vdd_bench", "vdd_bench", "0", "0", "0", "0"]
    lines = [
        "vdd vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        f"vin vsrc 0 PWL({input_pwl(levels, holds)})",
        f"rsrc vsrc vin {converter.SOURCE_RESISTANCE}",
        f"cpin vin 0 {converter.PIN_CAPACITANCE}",
        "",
        "* sequencer",
        f"vrst rst_a 0 PWL(0 0 {RESET_RELEASE:.12g} 0 {RESET_RELEASE + converter.EDGE:.12g} {{vdd}})",
        f"venable enable_a 0 PWL(0 0 {ENABLE_RISE:.12g} 0 {ENABLE_RISE + converter.EDGE:.12g} {{vdd}})",
        "aclk 0 clk_d clock",
        f".model clock d_osc cntl_array=[-1 1] freq_array=[{1 / CLOCK:.6g} {1 / CLOCK:.6g}]",
        f"acore [{' '.join(driven)}] [{' '.join(digital_in[1:16])}] tobits",
        "acode [b3 b2 b1 b0] [code3 code2 code1 code0] tobits",
        f".model tobits adc_bridge in_low={half} in_high={half}",
        f"aseq [{' '.join(digital_in)}] [smp_d stb_d fast_d r3_d r2_d r1_d r0_d valid_d wake_d] sequencer",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "aout [smp_d stb_d fast_d r3_d r2_d r1_d r0_d valid_d wake_d] "
        "[smp_in stb_in fast_in r3 r2 r1 r0 valid wake] tolevel",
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
        "* holds ngspice to the strobe step while the latches' write enable switches",
        f"vstep step 0 PWL({strobe_steps(holds)})",
        "rstep step 0 1meg",
        "",
        f".tran 1n {stop:.12g} 0 {converter.MAX_STEP}",
        "",
        *converter.control(saves, data_file),
    ]
    return "\n".join(lines)


def edges(time, trace, level, rising):
    """Every crossing of trace through level in one direction, interpolated linearly."""
    time, trace = np.asarray(time, float), np.asarray(trace, float)
    above = trace > level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def conversions(data, holds, vdd):
    """Sampling instant, sampled input and registered code of each conversion.

    A missing, extra or misplaced hold, strobe or result fails.
    """
    time = data["time"]
    falls = edges(time, data["v(smp)"], vdd / 2, rising=False)
    strobes = edges(time, data["v(stb)"], vdd / 2, rising=True)
    results = edges(time, data["v(valid)"], vdd / 2, rising=True)
    for name, found in (("smp falls", falls), ("strobes", strobes), ("valid pulses", results)):
        if len(found) != len(holds):
            raise MeasureError(f"{len(found)} {name} for {len(holds)} conversions")
    late = np.abs(falls - np.array(holds))
    if late.max() > HOLD_TOLERANCE:
        worst = int(late.argmax())
        raise MeasureError(f"smp fell at {falls[worst] * 1e6:.4f} us, the hold was placed at {holds[worst] * 1e6:.4f} us")
    for name, edge, after in (("stb", strobes, converter.HOLD_TO_STROBE), ("valid", results, converter.CAPTURE)):
        offset = edge - falls - after
        if np.abs(offset).max() > HOLD_TOLERANCE:
            raise MeasureError(f"{name} rose {offset[np.abs(offset).argmax()] * 1e9:+.1f} ns off its place after smp fell")

    rows = []
    for fall, result in zip(falls, results):
        bits = [converter.at(time, data[f"v(r{bit})"], result + CLOCK / 2) for bit in range(4)]
        rows.append((fall, converter.at(time, data["v(vin)"], fall), measure.code_from_bits(bits, vdd)))
    return rows


def compile_sequencer(folder):
    vvp = folder / "tiq_seq_cosim.vvp"
    command = ["iverilog", "-g2012", "-s", "tiq_seq_cosim", "-o", str(vvp), *map(str, SOURCES)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("iverilog is not installed") from None
    if done.returncode:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def main():
    setup = Setup("cosim")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    try:
        vvp = compile_sequencer(setup.folder)
        thresholds = converter.dc_thresholds(setup)

        levels = staircase()
        holds = hold_times(len(levels))
        saves = ["v(vin)", "v(smp)", "v(stb)", "v(valid)", "v(r0)", "v(r1)", "v(r2)", "v(r3)", "vdd#branch"]
        body = deck(levels, holds, vvp, setup.vdd, saves, "cosim.txt")
        start = converter.children_cpu()
        _, stops = converter.run_until_done(setup, "cosim", setup.preamble("* converter with the sequencer in d_cosim"),
                                            body, converter.RETRY_OPTIONS, 120)
        cpu = converter.children_cpu() - start
        data = measure.read_wrdata(setup.folder / "cosim.txt", ["time", *saves])
        rows = conversions(data, holds, setup.vdd)
        power, _ = measure.average_power(data["time"], -data["vdd#branch"], setup.vdd,
                                         holds[WARM_UP], holds[-1], PERIOD)
    except (SimulationError, MeasureError) as error:
        print(f"cosim failed: {error}", file=sys.stderr)
        return 1

    judged = rows[WARM_UP:]
    inputs = [vin for _, vin, _ in judged]
    codes = [code for _, _, code in judged]
    with open(OUTPUT / "codes.txt", "w") as table:
        table.write("conversion hold_us vin_v code judged\n")
        for index, (fall, vin, code) in enumerate(rows):
            table.write(f"{index} {fall * 1e6:.4f} {vin:.6f} {'x' if code is None else code} "
                        f"{'no' if index < WARM_UP else 'yes'}\n")

    for stop in stops:
        print(f"# cosim {stop}")
    print("codes: " + " ".join("x" if code is None else str(code) for code in codes))
    for k, level in enumerate(thresholds, 1):
        print(f"thr{k}_v = {level:.6f}")
    print(f"code_errors = {measure.code_errors(inputs, codes, thresholds)}")
    print(f"sequence_faults = {measure.sequence_faults(codes)}")
    print(f"power_uw = {power * 1e6:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
