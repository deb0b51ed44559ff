"""Flow bench: the sequencer through the stock OpenROAD flow, then its routed timing and routing."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "tiq_seq"
SDC = ROOT / "flow" / "tiq_seq.sdc"
DERATE = 0.05

# Liberty of each corner, and its wire resistance and capacitance against the extraction rules
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

SLACKS = ("setup_slack_ns", "hold_slack_ns")


class FlowError(Exception):
    pass


def read_slacks(text):
    """The setup and hold slack of one corner, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in SLACKS:
            continue
        if match[1] in found:
            raise FlowError(f"{match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"unreadable {match[1]}: {match[2]!r}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{match[1]} = {match[2]} has no constrained path")
        found[match[1]] = value
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the timing report")
    return found


def setup_findings(text):
    """What check_setup printed between its markers: nothing for a fully constrained design."""
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.S | re.M)
    if not match:
        raise FlowError("the timing log has no check_setup section")
    return [line.strip() for line in match[1].splitlines() if line.strip()]


def worst(corners):
    """The lowest setup and hold slack over the corners."""
    if not corners:
        raise FlowError("no corner timed")
    return {name: min(slacks[name] for slacks in corners.values()) for name in SLACKS}


def route_violations(report, log):
    """Violations in the detailed router's report, checked against its last count in the log."""
    entries, fields = 0, 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if entries and not fields:
                raise FlowError("a violation without its place")
            entries, fields = entries + 1, 0
        elif line[0].isspace() and entries:
            fields += line.strip().startswith("bbox")
        else:
            raise FlowError(f"unreadable line in the router's report: {line!r}")
    if entries and not fields:
        raise FlowError("a violation without its place")

    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the router's log has no count of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"the router's report lists {entries} violations, its log {counts[-1]}")
    return entries


def sta_script(odb, corner, folder):
    library, scale = CORNERS[corner]
    spef = folder / f"{corner}.spef"
    return f"""
read_liberty {FLOW_HOME}/platforms/{PLATFORM}/lib/{library}
read_db {odb}
read_sdc {SDC}
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {FLOW_HOME}/platforms/{PLATFORM}/rcx_patterns.rules
adjust_rc -res_factor {scale} -cc_factor {scale} -gndc_factor {scale}
write_spef {spef}
read_spef {spef}

set_timing_derate -early -cell_delay {1 - DERATE}
set_timing_derate -early -net_delay {1 - DERATE}
set_timing_derate -late -cell_delay {1 + DERATE}
set_timing_derate -late -net_delay {1 + DERATE}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -fields {{slew cap fanout}} -digits 4
report_checks -path_delay min -fields {{slew cap fanout}} -digits 4
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
"""


def run(command, log, cwd=ROOT):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def time_corner(odb, corner, folder):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(sta_script(odb, corner, folder))
    log = folder / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log)
    text = log.read_text()
    findings = setup_findings(text)
    if findings:
        raise FlowError(f"check_setup at the {corner} corner: {findings[0]} (see {log})")
    return read_slacks(text)


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) if signoff_dir else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / stale, ignore_errors=True)

    try:
        run(["sh", str(ROOT / "flow" / "run.sh"), str(work)], work / "flow.log")
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        odb = results / "6_final.odb"
        for needed in (odb, reports / "5_route_drc.rpt", logs / "5_2_route.log"):
            if not needed.is_file():
                raise FlowError(f"the flow left no {needed}")

        violations = route_violations((reports / "5_route_drc.rpt").read_text(),
                                      (logs / "5_2_route.log").read_text())
        timing = work / "timing"
        timing.mkdir(exist_ok=True)
        corners = {corner: time_corner(odb, corner, timing) for corner in CORNERS}
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for corner, slacks in corners.items():
        print(f"{corner}: setup {slacks['setup_slack_ns']:.4f} ns, hold {slacks['hold_slack_ns']:.4f} ns")
    slacks = worst(corners)
    print(f"setup_slack_ns = {slacks['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slacks['hold_slack_ns']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
