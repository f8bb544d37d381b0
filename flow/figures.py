import json
import math
import re
import sys
from pathlib import Path

DESIGN_PATH = Path("sky130hd") / "dunring_trim" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)

SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (\S+)$")


class FlowReportError(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowReportError(f"cannot read {path}: {error}")
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics")
    return metrics


def count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
        raise FlowReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def drc_count(text, path="DRC count"):
    """The flow's KLayout DRC count, a lone whole number."""
    value = text.strip()
    if not value.isdigit():
        raise FlowReportError(f"{path}: {value!r} is not a count")
    return int(value)


def violations(route_metrics, finish_metrics, drc, route_path="route", finish_path="finish"):
    total = sum(count(route_metrics, key, route_path) for key in ROUTE_COUNTS)
    return total + drc + sum(count(finish_metrics, key, finish_path) for key in FINISH_COUNTS)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}")


def corner_slacks(text, path="corner report"):
    """Worst of setup and hold at each corner, from the lines 'CORNER CHECK SLACK'."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowReportError(f"{path}: slack {value!r} of {corner} {check} is no number")
        if not math.isfinite(slack) or (corner, check) in found:
            raise FlowReportError(f"{path}: bad or repeated line {line!r}")
        found[(corner, check)] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in found]
    if missing:
        raise FlowReportError(f"{path}: no slack for {', '.join(missing)}")
    return {corner: min(found[(corner, check)] for check in CHECKS) for corner in CORNERS}


def main(work):
    work = Path(work)
    logs = work / "logs" / DESIGN_PATH
    reports = work / "reports" / DESIGN_PATH
    route_path = logs / "5_2_route.json"
    finish_path = logs / "6_report.json"
    corner_path = reports / "6_corner_slack.rpt"
    drc_path = reports / "6_drc_count.rpt"
    try:
        drc = drc_count(read_text(drc_path), drc_path)
        total = violations(read_metrics(route_path), read_metrics(finish_path), drc,
                           route_path, finish_path)
        slacks = corner_slacks(read_text(corner_path), corner_path)
    except FlowReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print(f"violations = {total}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
