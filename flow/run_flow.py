#!/usr/bin/env python3
# SAR logic flow run

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
WORK_DIR = PROJECT_DIR / "build" / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "sar_logic.sdc"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]

# One corner is loaded at a time, so a generated or propagated clock never
# mixes the slow and fast libraries.
STA_SCRIPT = """\
if {[catch {
  read_liberty $::env(STA_LIBERTY)
  read_db $::env(STA_RESULTS)/6_final.odb
  set ::clock_tree_built 1
  read_sdc $::env(STA_SDC)
  read_spef $::env(STA_RESULTS)/6_final.spef
  report_checks -path_delay $::env(STA_CHECK) -group_path_count 1 -digits 3
  puts "worst_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd $::env(STA_CHECK)]]]"
} message]} {
  puts "STA failed: $message"
  exit 1
}
exit 0
"""


class FlowError(Exception):
    pass


def log(message):
    print(f"[flow] {message}", flush=True)


def flow_environment():
    environment = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise FlowError(f"{name} is not set")
    environment.setdefault("NUM_CORES", "2")
    return environment


def make_command(environment, *targets):
    return ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK_DIR}", *targets]


def flow_variable(environment, name):
    result = subprocess.run(make_command(environment, f"print-{name}"), env=environment,
                            capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or not match or not match.group(1).strip():
        raise FlowError(f"the flow does not define {name}")
    return match.group(1).split()


def run_stage(environment, stage):
    log_path = WORK_DIR / f"make_{stage}.log"
    start = time.monotonic()
    with open(log_path, "w") as log_file:
        result = subprocess.run(make_command(environment, stage), env=environment,
                                stdout=log_file, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        raise FlowError(f"stage {stage} failed (exit {result.returncode}), see {log_path}")
    log(f"{stage} done in {time.monotonic() - start:.0f} s")


def worst_slack(environment, results, corner, liberty, check):
    script = WORK_DIR / "final_sta.tcl"
    script.write_text(STA_SCRIPT)
    report = WORK_DIR / f"final_sta_{corner}_{check}.log"
    sta_environment = dict(environment, STA_LIBERTY=str(liberty), STA_RESULTS=str(results),
                           STA_SDC=str(SDC), STA_CHECK=check)
    with open(report, "w") as report_file:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                env=sta_environment, stdout=report_file, stderr=subprocess.STDOUT)
    text = report.read_text(errors="replace")
    match = re.search(r"^worst_slack_ns (\S+)$", text, re.M)
    if result.returncode != 0 or not match:
        raise FlowError(f"no {check} slack at the {corner} corner, see {report}")
    slack = float(match.group(1))
    if abs(slack) > 1e6:
        raise FlowError(f"the {corner} corner has no constrained {check} path, see {report}")
    return slack


def route_violations(reports, logs):
    metrics_path = logs / "5_2_route.json"
    drc_report = reports / "5_route_drc.rpt"
    if not metrics_path.exists() or not drc_report.exists():
        raise FlowError("the detailed router left no metrics or DRC report")
    metrics = json.loads(metrics_path.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"no violation count in {metrics_path}")
    count = int(metrics["detailedroute__route__drc_errors"])
    listed = drc_report.read_text(errors="replace").count("violation type")
    if listed != count:
        raise FlowError(f"{drc_report} lists {listed} violations against {count} in the metrics")
    return count


def main():
    start = time.monotonic()
    environment = flow_environment()

    # start from a clean work area
    if WORK_DIR.exists():
        shutil.rmtree(WORK_DIR)
    WORK_DIR.mkdir(parents=True)
    log(f"running {environment['FLOW_HOME']} on rtl/sar_logic.sv into {WORK_DIR}")

    # run the stock flow
    for stage in STAGES:
        log(f"{stage} started")
        run_stage(environment, stage)

    # time each corner alone
    platform, design, variant = "sky130hd", "sar_logic", environment.get("FLOW_VARIANT", "base")
    results = WORK_DIR / "results" / platform / design / variant
    reports = WORK_DIR / "reports" / platform / design / variant
    logs = WORK_DIR / "logs" / platform / design / variant
    slow_liberty, = flow_variable(environment, "SLOW_LIB_FILES")
    fast_liberty, = flow_variable(environment, "FAST_LIB_FILES")
    log(f"timing the routed design with {Path(slow_liberty).name}")
    setup_slack = worst_slack(environment, results, "slow", slow_liberty, "max")
    log(f"timing the routed design with {Path(fast_liberty).name}")
    hold_slack = worst_slack(environment, results, "fast", fast_liberty, "min")
    fast_setup_slack = worst_slack(environment, results, "fast", fast_liberty, "max")
    slow_hold_slack = worst_slack(environment, results, "slow", slow_liberty, "min")
    log(f"setup slack at the fast corner {fast_setup_slack:.3f} ns, "
        f"hold slack at the slow corner {slow_hold_slack:.3f} ns")

    # count the router's leftovers
    violations = route_violations(reports, logs)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"finished in {time.monotonic() - start:.0f} s wall, "
        f"{children.ru_utime + children.ru_stime:.0f} s CPU")
    print(f"setup_slack_ns = {setup_slack:.3f}")
    print(f"hold_slack_ns = {hold_slack:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"[flow] FAILED: {error}", flush=True)
        sys.exit(1)
