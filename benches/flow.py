"""Stock OpenROAD flow on vco_cal"""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kainic.flow import FlowReportError, read_report, route_result, unrouted_count, violations, worst_slack  # noqa: E402

DESIGN = "vco_cal"
PLATFORM = "sky130hd"
CONFIG = ROOT / "flow/config.mk"
CONSTRAINTS = ROOT / "flow/vco_cal.sdc"
STA_SCRIPT = ROOT / "flow/corner_sta.tcl"
NET_SCRIPT = ROOT / "flow/routed_nets.tcl"

# Flow targets, run in this order
# The final design must exist after the last one, so the run never takes more
# than these six stages.
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

# Sign-off Liberty of each corner
# At 1.60 V the ss cells are slower at -40 C than at 100 C, and ff at -40 C
# and 1.95 V is the fastest library in the kit.
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE = 0.05

# Lines of a make log shown when a stage fails
TAIL = 30


class BenchError(RuntimeError):
    """A flow or timing run that failed."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def show_tail(log):
    lines = log.read_text(errors="replace").splitlines()
    for line in lines[-TAIL:]:
        print(f"  | {line}")


def run_logged(command, log, environment_variables=None, cwd=None):
    """Run a command with its output in a log; fail on a non-zero exit."""
    started = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd,
                                env=environment_variables)
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        show_tail(log)
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}; see {log}")
    return elapsed


def run_flow(work, logs, flow_home):
    """Run the flow's stages and return the folders of its results."""
    make = tool("make")
    started = time.monotonic()
    for number, stage in enumerate(STAGES, 1):
        print(f"flow: stage {number} of {len(STAGES)}, {stage}", flush=True)
        command = [make, "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", stage]
        elapsed = run_logged(command, logs / f"flow_{stage}.log")
        print(f"flow: {stage} took {elapsed:.1f} s", flush=True)
    print(f"flow: {len(STAGES)} stages took {time.monotonic() - started:.1f} s", flush=True)

    folders = {kind: work / kind / PLATFORM / DESIGN / "base" for kind in ("results", "reports", "logs")}
    for name in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.gds"):
        if not (folders["results"] / name).is_file():
            raise BenchError(f"no {name} after the last stage")
    return folders


def count_violations(folders, logs):
    """DRC, antenna and unrouted-net count of the routed design."""
    drc_report = read_report(folders["reports"] / "5_route_drc.rpt")
    route_log = read_report(folders["logs"] / "5_2_route.log")

    # Check the final database for nets without wire
    net_log = logs / "routed_nets.log"
    environment_variables = dict(os.environ, FLOW_ODB=str(folders["results"] / "6_final.odb"))
    run_logged([tool("openroad"), "-no_init", "-no_splash", "-exit", "-threads", "1", str(NET_SCRIPT)],
               net_log, environment_variables, cwd=logs)
    net_check = net_log.read_text(errors="replace")

    route = route_result(route_log)
    unrouted = unrouted_count(net_check)
    print(f"routing: {route.drc} DRC violations, {route.antenna_nets} antenna nets, {unrouted} unrouted nets",
          flush=True)
    return violations(drc_report, route_log, net_check)


def corner_slack(corner, folders, logs, pdk_root):
    """Worst setup or hold slack of one corner, with its Liberty alone."""
    liberty = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / CORNERS[corner]
    if not liberty.is_file():
        raise BenchError(f"missing Liberty {liberty}")
    log = logs / f"sta_{corner}.log"
    environment_variables = dict(
        os.environ,
        FLOW_LIBERTY=str(liberty),
        FLOW_NETLIST=str(folders["results"] / "6_final.v"),
        FLOW_SPEF=str(folders["results"] / "6_final.spef"),
        FLOW_SDC=str(CONSTRAINTS),
        FLOW_DERATE_LATE=f"{1 + DERATE:.2f}",
        FLOW_DERATE_EARLY=f"{1 - DERATE:.2f}",
    )
    print(f"sta: {corner} corner", flush=True)
    run_logged([tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], log, environment_variables,
               cwd=logs)
    text = log.read_text(errors="replace")

    # Show what was read
    for line in text.splitlines():
        if line.split(":")[0] in ("liberty", "netlist", "constraints", "parasitics", "derate") \
                or "unannotated" in line or line.startswith("Error"):
            print(f"sta: {corner}: {line}", flush=True)

    worst = worst_slack(text)
    print(f"sta: {corner}: worst {worst.check} slack {worst.slack:.4f} ns in group {worst.group} "
          f"at {worst.endpoint}", flush=True)
    return worst.slack


def main():
    run = Path(environment("SIGNOFF_DIR")).resolve()
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    for name in ("make", "openroad", "sta"):
        tool(name)

    # Start from an empty flow folder
    work = run / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    folders = run_flow(work, run, flow_home)
    total = count_violations(folders, run)
    slacks = {corner: corner_slack(corner, folders, run, pdk_root) for corner in CORNERS}

    print(f"violations = {total}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FlowReportError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
