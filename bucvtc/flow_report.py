# ============================================================================
# flow_report.py    routing and slack figures of the logic's flow
# ============================================================================

import argparse
import json
import math
import pathlib
import sys

ROOT    = pathlib.Path(__file__).resolve().parents[1]
WORK    = ROOT / "build" / "flow"
DESIGN  = pathlib.Path("sky130hd") / "bucvtc_control" / "base"
CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

# Detailed-route DRC errors and the nets that still break the antenna rule
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# OpenSTA gives an untimed check a slack of about 1e30
NO_PATH_NS = 1e6


class FlowReportError(RuntimeError):
    pass


# ---- slack of each corner ----------------------------------------------------

def corner_slacks(text):
    """{(corner, check): slack in ns} from the flow's table of corner, check and slack."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns"]:
        raise FlowReportError("the slack table has no heading 'corner check slack_ns'")
    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise FlowReportError(f"slack line not understood: {' '.join(fields)}")
        corner, check, value = fields
        try:
            slack = float(value)
        except ValueError:
            raise FlowReportError(f"slack is not a number: {' '.join(fields)}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise FlowReportError(f"no path timed for {check} at {corner}: {value}")
        if (corner, check) in slacks:
            raise FlowReportError(f"{check} at {corner} is listed twice")
        slacks[corner, check] = slack
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Least slack of each check over the corners, each of which must be there."""
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError("the slack table lacks " + ", ".join(missing))
    return {check: min(slacks[corner, check] for corner in corners) for check in CHECKS}


# ---- routing -------------------------------------------------------------------

def route_violations(metrics):
    """Violations left after detailed routing, from the route step's metrics."""
    if not isinstance(metrics, dict):
        raise FlowReportError("the route metrics are not a JSON object")
    total = 0
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise FlowReportError(f"the route metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"{key} is not a count: {value!r}")
        total += value
    return total


# ---- main ------------------------------------------------------------------

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucvtc.flow_report")
    parser.add_argument("--work", type=pathlib.Path, default=WORK, help="WORK_HOME of the flow run")
    arguments = parser.parse_args(argv)

    reports = arguments.work / "reports" / DESIGN
    logs = arguments.work / "logs" / DESIGN
    try:
        slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
        worst = worst_slacks(slacks)
        try:
            metrics = json.loads(read(logs / "5_2_route.json"))
        except json.JSONDecodeError as error:
            raise FlowReportError(f"the route metrics are not JSON: {error}") from None
        violations = route_violations(metrics)
    except FlowReportError as error:
        sys.exit(f"flow_report: {error}")

    run = arguments.work / "run.txt"
    if run.exists():
        print("flow: " + ", ".join(" ".join(line.split()) for line in run.read_text().splitlines()))
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    main()
