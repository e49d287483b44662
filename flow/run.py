#!/usr/bin/env python3
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "therm_counter" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "therm_counter"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
CORES = 2


class FlowError(Exception):
    pass


def corner_slacks(text):
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise FlowError(f"corner report line {number} unread: {line.strip()}")
        corner, check, value = fields
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"corner report line {number} has no slack: {line.strip()}") from None
        if not math.isfinite(slack):
            raise FlowError(f"corner report line {number} has no finite slack: {line.strip()}")
        if (corner, check) in slacks:
            raise FlowError(f"corner report gives {corner} {check} twice")
        slacks[corner, check] = slack
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError("corner report lacks " + ", ".join(missing))
    return tuple(min(slacks[corner, check] for corner in corners) for check in CHECKS)


def route_violations(text):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"route metrics unread: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics unread: not an object")

    # router's own count after its last iteration, plus nets that check_antennas flags afterwards
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metrics.get(key)
        if type(count) is not int or count < 0:
            raise FlowError(f"route metrics lack a count {key}")
        total += count
    return total


def figures(reports, logs, results):
    paths = {
        "corners": reports / "6_corner_slack.rpt",
        "route": logs / "5_2_route.json",
        "sdc": results / "6_final.sdc",
        "gds": results / "6_final.gds",
    }
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise FlowError("missing: " + ", ".join(missing))

    sdc = paths["sdc"].read_text()
    for line in DERATES:
        if line not in sdc.splitlines():
            raise FlowError(f"final constraints lack '{line}'")

    setup, hold = worst_slacks(corner_slacks(paths["corners"].read_text()))
    violations = route_violations(paths["route"].read_text())
    return setup, hold, violations


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    # a fresh run every time, so no stage is reused from an older netlist or constraint
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # an outer make must not hand its job server to the flow
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    log = work / "make.log"
    command = [
        "make", "-f", str(Path(flow_home, "Makefile")),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
    ]
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=work, env=environment, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"flow stopped with status {status}, see {log}")

    return (
        work / "reports" / PLATFORM / DESIGN / "base",
        work / "logs" / PLATFORM / DESIGN / "base",
        work / "results" / PLATFORM / DESIGN / "base",
    )


def main(work=WORK):
    try:
        setup, hold, violations = figures(*run_flow(work))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
