"""Tests of the flow and timing report readers"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kainic.flow import FlowReportError, drc_count, read_report, route_result, unrouted_count, violations, worst_slack

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def case(name):
    return (CASES / name).read_text()


def report(paths, summary=True):
    """A report_checks -format end report of (group, check, slack) paths, in the order given."""
    lines = []
    for group, check, slack in paths:
        header = "max_delay/setup" if check == "setup" else "min_delay/hold"
        required = 4.0 if check == "setup" else 0.5
        actual = required - slack if check == "setup" else required + slack
        status = "VIOLATED" if slack < 0 else "MET"
        lines += [f"{header} group {group}", "",
                  "                                      Required    Actual",
                  "Endpoint                                 Delay     Delay     Slack",
                  "-" * 66,
                  f"reg_{group}/D (sky130_fd_sc_hd__dfrtp_1)    {required:.4f}    {actual:.4f}    {slack:.4f} ({status})",
                  ""]
    if summary:
        for check, name in (("setup", "max"), ("hold", "min")):
            lines.append(f"worst slack {name} {min(s for _, c, s in paths if c == check):.4f}")
    lines.append("timing report complete")
    return "\n".join(lines) + "\n"


# DRC report
def test_drc_report_known_count():
    print("route DRC report: four metal spacing violations")
    assert drc_count(case("flow_route_drc.rpt")) == 4


def test_drc_report_empty_is_clean():
    assert drc_count("") == 0


def test_drc_report_garbled_fails():
    print("route DRC report: a violation without its box, and a stray line")
    lines = case("flow_route_drc.rpt").splitlines()
    with pytest.raises(FlowReportError):
        drc_count("\n".join(lines[:-1]))
    with pytest.raises(FlowReportError):
        drc_count("\n".join(lines) + "\nrouting aborted\n")


# Route log
def test_route_log_known_counts():
    print("route log: last DRC count 4, one antenna net")
    route = route_result(case("flow_route_log.txt"))
    assert (route.drc, route.antenna_nets) == (4, 1)


def test_route_log_without_its_end_fails():
    print("route log: cut before detailed routing completes")
    text = case("flow_route_log.txt")
    with pytest.raises(FlowReportError):
        route_result(text.split("[INFO DRT-0198]")[0])
    with pytest.raises(FlowReportError):
        route_result(text.replace("[INFO ANT-0002]", "[INFO ANT-0099]"))


def test_route_log_with_unrouted_nets_fails():
    with pytest.raises(FlowReportError):
        route_result(case("flow_route_log.txt") + "Error: detail_route.tcl, 78 Design has unrouted nets.\n")


# Unrouted nets
def test_unrouted_known_count():
    print("net check: two nets without wire")
    assert unrouted_count(case("flow_routed_nets.txt")) == 2


def test_unrouted_garbled_fails():
    text = case("flow_routed_nets.txt")
    with pytest.raises(FlowReportError):
        unrouted_count(text.replace("unrouted nets 2", "unrouted nets 1"))
    with pytest.raises(FlowReportError):
        unrouted_count(text.replace("signal nets 242\n", ""))
    with pytest.raises(FlowReportError):
        unrouted_count("")


# Violations together
def test_violations_add_up():
    print("violations: 4 DRC, 1 antenna net, 2 unrouted nets")
    total = violations(case("flow_route_drc.rpt"), case("flow_route_log.txt"), case("flow_routed_nets.txt"))
    assert total == 7


def test_violations_refuse_a_report_that_disagrees_with_its_log():
    with pytest.raises(FlowReportError):
        violations("", case("flow_route_log.txt"), case("flow_routed_nets.txt"))


# Timing reports
def test_slow_corner_keeps_a_negative_slack():
    print("slow corner: fdiv setup misses by 0.2054 ns")
    worst = worst_slack(case("flow_sta_slow.txt"))
    assert worst.slack == pytest.approx(-0.2054, abs=1e-6)
    assert (worst.group, worst.check) == ("fdiv", "setup")


def test_fast_corner_known_hold_slack():
    print("fast corner: fdiv hold 0.1041 ns")
    worst = worst_slack(case("flow_sta_fast.txt"))
    assert worst.slack == pytest.approx(0.1041, abs=1e-6)
    assert (worst.group, worst.check) == ("fdiv", "hold")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_slacks_in_both_orders(reverse):
    print(f"worst slack, paths {'reversed' if reverse else 'in order'}")
    paths = [("clk_ref", "setup", 46.75), ("fdiv", "setup", 0.31),
             ("clk_ref", "hold", 0.12), ("fdiv", "hold", 0.27)]
    if reverse:
        paths.reverse()
    worst = worst_slack(report(paths))
    assert (worst.group, worst.check, worst.slack) == ("clk_ref", "hold", pytest.approx(0.12))

    paths = [("clk_ref", "setup", -0.05), ("fdiv", "setup", -0.40),
             ("clk_ref", "hold", 0.12), ("fdiv", "hold", 0.27)]
    if reverse:
        paths.reverse()
    worst = worst_slack(report(paths))
    assert (worst.group, worst.check, worst.slack) == ("fdiv", "setup", pytest.approx(-0.40))


def test_timing_report_missing_a_clock_fails():
    print("timing report with no hold path of fdiv")
    with pytest.raises(FlowReportError):
        worst_slack(report([("clk_ref", "setup", 1.0), ("fdiv", "setup", 0.3), ("clk_ref", "hold", 0.2)]))


def test_timing_report_garbled_fails():
    print("timing report: swapped sign, wrong status, no summary, cut short, empty")
    text = case("flow_sta_slow.txt")
    with pytest.raises(FlowReportError):
        worst_slack(text.replace("   -0.2054 (VIOLATED)", "    0.2054 (VIOLATED)"))
    with pytest.raises(FlowReportError):
        worst_slack(text.replace("-0.2054 (VIOLATED)", "-0.2054 (MET)"))
    with pytest.raises(FlowReportError):
        worst_slack(text.replace("worst slack max -0.2054\n", ""))
    with pytest.raises(FlowReportError):
        worst_slack(text.replace("worst slack max -0.2054", "worst slack max 0.2054"))
    with pytest.raises(FlowReportError):
        worst_slack(text.replace("timing report complete\n", ""))
    with pytest.raises(FlowReportError):
        worst_slack("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        read_report(tmp_path / "5_route_drc.rpt")


# Bench
def test_bench_fails_outside_signoff():
    print("flow bench without SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches/flow.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
