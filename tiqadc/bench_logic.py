"""Logic bench: the sequencer's self-checking testbench and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
THRESHOLDS = ROOT / "tests" / "cases" / "thresholds_tt.txt"
# the model comes first, so the sequencer takes its timescale
SOURCES = [ROOT / "tb" / "tiq_adc_model.sv", ROOT / "rtl" / "tiq_seq.sv"]
MINUTES = 20

BENCH = ("tiq_seq_tb", re.compile(r"SUMMARY tiq_seq_tb checks=(\d+) failures=(\d+)"))
RESET = ("tiq_seq_reset_tb", re.compile(r"SUMMARY tiq_seq_reset_tb samples=(\d+) unknown_outputs=(\d+) wrong_values=(\d+)"))


class LogicError(Exception):
    pass


def summary(log, bench):
    """The counts on the one summary line of a testbench's log. The first count must not be zero."""
    name, pattern = bench
    lines = [line.strip() for line in log.splitlines() if line.startswith(f"SUMMARY {name} ")]
    if not lines:
        raise LogicError(f"{name} printed no summary")
    if len(lines) > 1:
        raise LogicError(f"{name} printed {len(lines)} summaries")
    found = pattern.fullmatch(lines[0])
    if not found:
        raise LogicError(f"{name} printed a garbled summary: {lines[0]}")
    counts = [int(group) for group in found.groups()]
    if counts[0] == 0:
        raise LogicError(f"{name} checked nothing: {lines[0]}")
    return counts


def figures(bench_log, reset_log):
    """failures adds the testbench's failed checks to the reset test's wrong values."""
    _, failures = summary(bench_log, BENCH)
    _, unknown, wrong = summary(reset_log, RESET)
    return {"failures": failures + wrong, "unknown_outputs": unknown}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def simulate(top, testbench, folder, thresholds=THRESHOLDS):
    """Compile and run one testbench, and return its log. A failed compile or run raises."""
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    sources = [str(path) for path in SOURCES + [testbench]]
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image)] + sources,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"{top} did not compile:\n{compiled.stdout.strip()}")
    try:
        done = subprocess.run([tool("vvp"), "-n", str(image), f"+thresholds={Path(thresholds).resolve()}"], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{top} had not finished after {MINUTES} minutes") from None
    (folder / f"{top}.log").write_text(done.stdout)
    if done.returncode != 0:
        last = done.stdout.strip().splitlines()[-3:]
        raise LogicError(f"{top} stopped with exit code {done.returncode}: {' / '.join(last)}")
    return done.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench_log = simulate("tiq_seq_tb", ROOT / "tb" / "tiq_seq_tb.sv", folder)
        reset_log = simulate("tiq_seq_reset_tb", ROOT / "tb" / "tiq_seq_reset_tb.sv", folder)
        found = figures(bench_log, reset_log)
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    checks, failed = summary(bench_log, BENCH)
    samples, unknown, wrong = summary(reset_log, RESET)
    for line in bench_log.splitlines():
        if line.startswith(("FAIL", "COVER")):
            print(f"# {line}")
    print(f"# testbench: {failed} of {checks} checks failed; reset test: {unknown} unknown and "
          f"{wrong} wrong outputs in {samples} samples")
    print(f"failures = {found['failures']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
