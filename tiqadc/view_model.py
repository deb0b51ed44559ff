"""The converter's behavioural view in Icarus, run over the levels of a bench to compare its codes."""

import re
import subprocess
from pathlib import Path

from . import converter, measure
from .bench_logic import ROOT, LogicError, summary, tool

VIEW = ROOT / "views" / "tiq_adc.sv"
TESTBENCH = ROOT / "tb" / "tiq_adc_view_tb.sv"
TOP = "tiq_adc_view_tb"
BENCH = (TOP, re.compile(r"SUMMARY tiq_adc_view_tb conversions=(\d+)"))
CONVERSION = re.compile(r"conversion (\d+) code (\d+|x)")
COMPILE_MINUTES = 1
RUN_MINUTES = 5


def _run(command, minutes, cwd):
    try:
        return subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} had not finished after {minutes} minutes") from None


def simulate(top, testbench, folder, plusargs=()):
    """Compile the view with one testbench, run it, and return the log. A failed compile or run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiler, simulator = tool("iverilog"), tool("vvp")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    compiled = _run([compiler, "-g2012", "-I", str(VIEW.parent), "-s", top, "-o", str(image),
                     str(VIEW), str(testbench)], COMPILE_MINUTES, folder)
    (folder / f"{top}.compile.log").write_text(compiled.stdout)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"{top} did not compile:\n{compiled.stdout.strip()}")

    done = _run([simulator, "-n", str(image)] + list(plusargs), RUN_MINUTES, folder)
    (folder / f"{top}.log").write_text(done.stdout)
    if done.returncode != 0:
        last = done.stdout.strip().splitlines()[-3:]
        raise LogicError(f"{top} stopped with exit code {done.returncode}: {' / '.join(last)}")
    return done.stdout


def read_codes(log, count):
    """The code of every conversion in the testbench's log, None for an unknown code.

    Every line must be a conversion, in order, or the one summary, which must count all of them.
    """
    codes = []
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if line.startswith(f"SUMMARY {TOP} "):
            if number != len(lines) - 1:
                raise LogicError(f"{TOP} printed more after its summary: {lines[number + 1]}")
            continue
        found = CONVERSION.fullmatch(line.strip())
        if not found:
            raise LogicError(f"{TOP} printed an unexpected line: {line}")
        if int(found[1]) != len(codes):
            raise LogicError(f"{TOP} printed conversion {found[1]} in place of {len(codes)}")
        codes.append(None if found[2] == "x" else measure._code(f"code {len(codes)}", int(found[2]), False))
    [conversions] = summary(log, BENCH)
    if not conversions == len(codes) == count:
        raise LogicError(f"{TOP} counted {conversions} conversions and printed {len(codes)}, {count} expected")
    return codes


def codes(levels, thresholds, folder, period=converter.PERIOD, first_hold=converter.FIRST_HOLD):
    """The view's code for each input level in volts, one conversion each, None where it is unknown.

    thresholds in volts, channel 1 first, replace the view's default table. None keeps it.
    """
    levels = measure._series("levels", levels)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = folder / "view_levels.txt"
    stimulus.write_text("".join(f"{level!r}\n" for level in levels.tolist()))
    plusargs = [f"+levels={stimulus.resolve()}"]
    if thresholds is not None:
        table = folder / "view_thresholds.txt"
        table.write_text("# thresholds in volts, channel 1 first\n" +
                         "".join(f"{level!r}\n" for level in measure._threshold_set(thresholds).tolist()))
        plusargs.append(f"+tiq_adc_thresholds={table.resolve()}")

    schedule = {"period_ns": period, "first_hold_ns": first_hold, "hold_to_strobe_ns": converter.HOLD_TO_STROBE,
                "strobe_ns": converter.STROBE, "capture_ns": converter.CAPTURE}
    plusargs += [f"+{name}={seconds * 1e9:.6f}" for name, seconds in schedule.items()]
    return read_codes(simulate(TOP, TESTBENCH, folder, plusargs), levels.size)


def differences(transistor_codes, model_codes):
    """Indices of the conversions whose codes differ. An unknown code (None) on either side differs."""
    if len(transistor_codes) != len(model_codes):
        raise measure.MeasureError(f"{len(transistor_codes)} transistor codes for {len(model_codes)} model codes")
    found = []
    for index, (transistor, model) in enumerate(zip(transistor_codes, model_codes)):
        transistor = measure._code(f"transistor code {index}", transistor)
        model = measure._code(f"model code {index}", model)
        if transistor is None or model is None or transistor != model:
            found.append(index)
    return found
