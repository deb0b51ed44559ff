from pathlib import Path

import pytest

from tiqadc import bench_flow
from tiqadc.bench_flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# routing violations

def test_violations_counted_from_the_report():
    assert bench_flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_clean_route_has_an_empty_report():
    assert bench_flow.route_violations("", case("flow_route_clean.log")) == 0


def test_report_must_agree_with_the_last_count():
    with pytest.raises(FlowError, match="lists 0"):
        bench_flow.route_violations("", case("flow_route.log"))
    with pytest.raises(FlowError, match="lists 3"):
        bench_flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_clean.log"))


def test_garbled_report_fails():
    with pytest.raises(FlowError, match="unreadable"):
        bench_flow.route_violations(case("flow_route_drc_garbled.rpt"), case("flow_route.log"))
    with pytest.raises(FlowError, match="without its place"):
        bench_flow.route_violations(case("flow_route_drc_no_place.rpt"), case("flow_route.log"))


def test_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no count"):
        bench_flow.route_violations("", "[INFO DRT-0194] Start detail routing.\n")


# slack

def test_slacks_of_one_corner():
    slacks = bench_flow.read_slacks(case("flow_sta_slow.log"))
    assert slacks == {"setup_slack_ns": pytest.approx(8.5161), "hold_slack_ns": pytest.approx(-0.0412)}


def test_missing_or_garbled_slack_fails():
    with pytest.raises(FlowError, match="no hold_slack_ns"):
        bench_flow.read_slacks(case("flow_sta_no_hold.log"))
    with pytest.raises(FlowError, match="unreadable setup_slack_ns"):
        bench_flow.read_slacks(case("flow_sta_garbled.log"))
    with pytest.raises(FlowError, match="printed twice"):
        bench_flow.read_slacks("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n")


def test_unconstrained_design_fails():
    text = case("flow_sta_unconstrained.log")
    with pytest.raises(FlowError, match="no constrained path"):
        bench_flow.read_slacks(text)
    findings = bench_flow.setup_findings(text)
    assert findings[0] == "Warning: There are 9 output ports missing set_output_delay."
    assert bench_flow.setup_findings(case("flow_sta_slow.log")) == []


def test_timing_log_without_check_setup_fails():
    with pytest.raises(FlowError, match="no check_setup"):
        bench_flow.setup_findings("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\n")


def test_worst_slack_over_corners_either_order():
    slow = {"setup_slack_ns": 3.0, "hold_slack_ns": 0.4}
    fast = {"setup_slack_ns": 9.0, "hold_slack_ns": -0.1}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert bench_flow.worst(corners) == {"setup_slack_ns": 3.0, "hold_slack_ns": -0.1}
    with pytest.raises(FlowError):
        bench_flow.worst({})


# timing session

def test_each_corner_reads_its_own_liberty_and_rc():
    slow = bench_flow.sta_script(Path("a.odb"), "slow", Path("t"))
    fast = bench_flow.sta_script(Path("a.odb"), "fast", Path("t"))
    assert "sg13g2_stdcell_slow_1p08V_125C.lib" in slow and "fast_1p32V" not in slow
    assert "sg13g2_stdcell_fast_1p32V_m40C.lib" in fast and "slow_1p08V" not in fast
    assert "-res_factor 1.11 " in slow and "-res_factor 0.89 " in fast


def test_derate_is_five_percent_late_and_early():
    script = bench_flow.sta_script(Path("a.odb"), "slow", Path("t"))
    for kind in ("cell_delay", "net_delay"):
        assert f"-late -{kind} 1.05\n" in script
        assert f"-early -{kind} 0.95\n" in script
    assert script.index("read_spef") < script.index("set_timing_derate") < script.index("worst_slack")
