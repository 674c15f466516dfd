#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py  Loop logic through the kit's OpenROAD flow
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from neetick import flow_reports  # noqa: E402
from neetick.ngspice import cpu_minutes  # noqa: E402

CONFIG   = ROOT / "flow" / "neetick_ctrl" / "config.mk"
PLATFORM = "asap7"
DESIGN   = "neetick_ctrl"
VARIANT  = "base"


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- run
def run_flow(work):
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError(f"no ORFS flow at FLOW_HOME ({home})")
    work.mkdir(parents=True, exist_ok=True)
    log = work / "make.log"
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the flow exited with {result.returncode}, see {log}")


# ---------------------------------------------------------------- figures
def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    checks = flow_reports.read(reports / "6_neetick_checks.rpt")
    route = flow_reports.read(logs / "5_2_route.log")
    final = logs / "6_report.json"
    found = {
        "setup_slack_ns":          flow_reports.setup_slack_ns(checks, "slow"),
        "hold_slack_ns":           flow_reports.hold_slack_ns(checks, "fast"),
        "route_violations":        flow_reports.route_violations(route),
        "unconstrained_endpoints": flow_reports.unconstrained_endpoints(checks),
        "cell_count":              flow_reports.metric(final, "finish__design__instance__count__stdcell"),
        "area_um2":                flow_reports.metric(final, "finish__design__instance__area__stdcell"),
    }
    for corner in ("slow", "fast"):
        found[f"power_{corner}_mw"] = flow_reports.power_mw(checks, corner)
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve() / "orfs"
    try:
        run_flow(work)
        found = figures(work)
    except (BenchError, flow_reports.ReportError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"unconstrained_endpoints = {found['unconstrained_endpoints']}")
    print(f"cell_count = {found['cell_count']}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    print(f"power_slow_mw = {found['power_slow_mw']:.4f}")
    print(f"power_fast_mw = {found['power_fast_mw']:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
