#!/usr/bin/env python3
# ==============================================================================
# run.py                   stock OpenROAD flow run and its figures
# ==============================================================================

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
DESIGN = "winbidi_logic"
PLATFORM = "sky130hd"


class FlowError(Exception):
    pass


def arguments(argv):
    parser = argparse.ArgumentParser(description="Run the logic through the stock sky130hd flow.")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--cores", type=int, default=2,
                        help="threads for OpenROAD (default 2, which keeps its CPU time near its wall time)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in --dir and run nothing")
    return parser.parse_args(argv)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run_flow(work, cores):
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no flow Makefile under {flow_home}")

    # Yosys's abc hangs where TERM is dumb or unset, or TMPDIR is long.
    environment = dict(os.environ, TMPDIR="/tmp")
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"

    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    started = time.monotonic()
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env=environment).returncode
    print(f"flow: make exited {status} after {time.monotonic() - started:.0f} s, log in {work / 'flow.log'}")
    if status:
        raise FlowError(f"the flow stopped with exit {status}")


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def metrics(path):
    if not path.is_file():
        raise FlowError(f"no report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} unreadable: {error}") from error


def metric(values, key, path):
    if key not in values:
        raise FlowError(f"{path} has no {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def counted_lines(path, pattern):
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return sum(1 for line in path.read_text().splitlines() if re.match(pattern, line))


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    route = metrics(logs / "5_2_route.json")
    finish = metrics(logs / "6_report.json")

    # The router's count and its marker file must agree.
    route_violations = metric(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")
    markers = counted_lines(reports / "5_route_drc.rpt", r"\s*violation type:")
    if markers != route_violations:
        raise FlowError(f"5_route_drc.rpt lists {markers} violations, the router counted {route_violations}")

    # check_antennas after the router's own repair: its metric and its last
    # line in the route log must agree.
    antenna_violations = metric(route, "detailedroute__antenna__violating__nets", logs / "5_2_route.json")
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no log {route_log}")
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log.read_text())
    if not found:
        raise FlowError(f"{route_log} holds no antenna check")
    if int(found[-1]) != antenna_violations:
        raise FlowError(f"{route_log} ends on {found[-1]} antenna violations, its metric on {antenna_violations}")

    setup = metric(finish, "finish__timing__setup__ws", logs / "6_report.json")
    hold = metric(finish, "finish__timing__hold__ws", logs / "6_report.json")
    cells = metric(finish, "finish__design__instance__count__stdcell", logs / "6_report.json")
    area = metric(finish, "finish__design__instance__area__stdcell", logs / "6_report.json")
    return {
        "route_violations":   route_violations,
        "antenna_violations": antenna_violations,
        "setup_slack_ns":     setup,
        "hold_slack_ns":      hold,
        "cells":              cells,
        "cell_area_um2":      area,
    }


def main(argv=None):
    args = arguments(argv)
    work = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not args.reports_only:
            run_flow(work, args.cores)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
