"""OpenROAD flow and OpenSTA reports"""
import re
from dataclasses import dataclass
from pathlib import Path

# Clocks that every corner must time, both setup and hold
CLOCKS = ("clk_ref", "fdiv")

# Rounding of a four-digit slack and of its difference
ROUNDING = 3e-4

DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s+srcs:( \S+)*\s*$")
DRC_BOX = re.compile(r"^\s+bbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+$")

ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_COMPLETE = "[INFO DRT-0198] Complete detail routing."
ROUTE_UNROUTED = "Design has unrouted nets"
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")

UNROUTED_NET = re.compile(r"^unrouted net (\S+)$")
SIGNAL_COUNT = re.compile(r"^signal nets (\d+)$")
UNROUTED_COUNT = re.compile(r"^unrouted nets (\d+)$")

STA_GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
STA_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
STA_WORST = re.compile(r"^worst slack (max|min) (\S+)$")
STA_COMPLETE = "timing report complete"


class FlowReportError(ValueError):
    """A flow or timing report that is missing or cannot be read."""


@dataclass
class PathSlack:
    """The worst path of one group and check."""
    group: str
    check: str
    endpoint: str
    slack: float


@dataclass
class RouteResult:
    """Detailed routing as its log ends."""
    drc: int
    antenna_nets: int


def read_report(path):
    """Text of a report, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def drc_count(text):
    """Violations listed in a detailed-routing DRC report (empty when clean)."""
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_TYPE.match(line):
            if count != boxes:
                raise FlowReportError(f"DRC report line {number}: violation {count} has no bbox")
            count += 1
        elif DRC_SOURCES.match(line) and count > boxes:
            continue
        elif DRC_BOX.match(line) and count == boxes + 1:
            boxes += 1
        else:
            raise FlowReportError(f"DRC report line {number} not understood: {line!r}")
    if count != boxes:
        raise FlowReportError(f"DRC report ends inside violation {count}")
    return count


def route_result(text):
    """Last DRC count and antenna count of a detailed-routing log."""
    drc = None
    antenna = None
    complete = False
    for line in text.splitlines():
        line = line.strip()
        if ROUTE_UNROUTED in line:
            raise FlowReportError("the route log reports unrouted nets")
        if line == ROUTE_COMPLETE:
            complete = True
        found = ROUTE_VIOLATIONS.match(line)
        if found:
            drc = int(found.group(1))
        found = ANTENNA_NETS.match(line)
        if found:
            antenna = int(found.group(1))
    if drc is None or not complete:
        raise FlowReportError("the route log has no completed detailed routing")
    if antenna is None:
        raise FlowReportError("the route log has no antenna check")
    return RouteResult(drc, antenna)


def unrouted_count(text):
    """Unrouted signal nets from the output of flow/routed_nets.tcl."""
    names = []
    signal = None
    unrouted = None
    for line in text.splitlines():
        line = line.strip()
        if found := UNROUTED_NET.match(line):
            names.append(found.group(1))
        elif found := SIGNAL_COUNT.match(line):
            signal = int(found.group(1))
        elif found := UNROUTED_COUNT.match(line):
            unrouted = int(found.group(1))
    if signal is None or unrouted is None:
        raise FlowReportError("the net check printed no net counts")
    if signal == 0:
        raise FlowReportError("the net check found no signal nets")
    if unrouted != len(names):
        raise FlowReportError(f"the net check counts {unrouted} unrouted nets but names {len(names)}")
    return unrouted


def violations(drc_report, route_log, net_check):
    """Routing DRC violations, antenna violations and unrouted nets together."""
    listed = drc_count(drc_report)
    route = route_result(route_log)
    if listed != route.drc:
        raise FlowReportError(f"the DRC report lists {listed} violations but the route log ends at {route.drc}")
    return listed + route.antenna_nets + unrouted_count(net_check)


def path_slacks(text):
    """Worst path of each group and check in a report_checks -format end report."""
    paths = []
    group = None
    check = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if found := STA_GROUP.match(line):
            if group is not None and not any(p.group == group and p.check == check for p in paths):
                raise FlowReportError(f"timing report: group {group} ({check}) has no path")
            check = "setup" if found.group(1).startswith("max") else "hold"
            group = found.group(2)
            continue
        found = STA_ROW.match(line)
        if not found:
            continue
        if group is None:
            raise FlowReportError(f"timing report line {number}: a path outside any group")
        endpoint, required, actual, slack, status = found.groups()
        required, actual, slack = float(required), float(actual), float(slack)
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > ROUNDING:
            raise FlowReportError(f"timing report line {number}: slack {slack} does not follow "
                                  f"from required {required} and actual {actual}")
        if (status == "VIOLATED" and slack > 0) or (status == "MET" and slack < 0):
            raise FlowReportError(f"timing report line {number}: slack {slack} marked {status}")
        paths.append(PathSlack(group, check, endpoint, slack))
    if group is not None and not any(p.group == group and p.check == check for p in paths):
        raise FlowReportError(f"timing report: group {group} ({check}) has no path")
    return paths


def worst_slack(text, clocks=CLOCKS):
    """Worst setup or hold slack of a corner's report, and its path."""
    if STA_COMPLETE not in text.splitlines():
        raise FlowReportError("the timing report did not run to its end")
    paths = path_slacks(text)
    for clock in clocks:
        for check in ("setup", "hold"):
            if not any(p.group == clock and p.check == check for p in paths):
                raise FlowReportError(f"the timing report has no {check} path of clock {clock}")

    # Check the summary lines against the paths
    summary = {}
    for line in text.splitlines():
        if found := STA_WORST.match(line.strip()):
            try:
                summary["setup" if found.group(1) == "max" else "hold"] = float(found.group(2))
            except ValueError:
                raise FlowReportError(f"worst slack not a number: {line.strip()!r}") from None
    for check in ("setup", "hold"):
        if check not in summary:
            raise FlowReportError(f"the timing report has no worst {check} slack")
        worst_path = min(p.slack for p in paths if p.check == check)
        if abs(summary[check] - worst_path) > ROUNDING:
            raise FlowReportError(f"worst {check} slack {summary[check]} differs from its worst path {worst_path}")

    return min(paths, key=lambda p: p.slack)
