import argparse
import json
import math
import re
import sys

from .io import MeasurementError, read_lines

PROGRAM = "amebias.flow"

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.$")
DRC_METRIC = "detailedroute__route__drc_errors"
UNCONSTRAINED = 1e29  # OpenSTA reports an unconstrained design with a slack near 1e30


# SLACK
def worst_slack(path):
    """Worst setup and hold slack in ns from one corner's OpenSTA log, the smaller of the two."""
    slacks = {}
    for number, line in enumerate(read_lines(path), start=1):
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        kind, text = match.groups()
        if kind in slacks:
            raise MeasurementError(f"{path}, line {number}: worst slack {kind} is reported twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: worst slack {kind} '{text}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise MeasurementError(f"{path}, line {number}: worst slack {kind} is {text}, no path is constrained")
        slacks[kind] = value
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasurementError(f"{path}: no 'worst slack {kind}' line")
    return min(slacks.values())


# ROUTING
def route_violations(metrics_path, log_path):
    """DRC violations left by the detailed router, from its metrics and its log, which must agree."""
    try:
        metrics = json.loads("\n".join(read_lines(metrics_path)))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{metrics_path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise MeasurementError(f"{metrics_path}: no {DRC_METRIC}")
    metric = metrics[DRC_METRIC]
    if not isinstance(metric, int) or isinstance(metric, bool) or metric < 0:
        raise MeasurementError(f"{metrics_path}: {DRC_METRIC} is {metric!r}, not a count")

    # The router prints a count after every iteration, and the last one stands.
    counts = [int(match.group(1)) for line in read_lines(log_path)
              if (match := ROUTE_VIOLATIONS.search(line.strip()))]
    if not counts:
        raise MeasurementError(f"{log_path}: no 'Number of violations' line from the detailed router")
    if counts[-1] != metric:
        raise MeasurementError(f"{log_path}: last iteration left {counts[-1]} violations, "
                               f"{metrics_path} gives {metric}")
    return metric


def antenna_violations(path):
    """Nets that break the antenna rule, from check_antennas run once on the final layout."""
    counts = [int(match.group(1)) for line in read_lines(path) if (match := ANTENNA_NETS.search(line.strip()))]
    if len(counts) != 1:
        raise MeasurementError(f"{path}: expected one 'Found N net violations' line, found {len(counts)}")
    return counts[0]


# FIGURES
def figures(arguments):
    return {
        "slack_slow_ns": worst_slack(arguments.sta_slow),
        "slack_fast_ns": worst_slack(arguments.sta_fast),
        "violations": route_violations(arguments.route_metrics, arguments.route_log)
                      + antenna_violations(arguments.antennas),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Figures of the routed ctrl from the flow's reports.")
    parser.add_argument("--sta-slow", required=True, help="OpenSTA log of the final layout at the slow corner")
    parser.add_argument("--sta-fast", required=True, help="OpenSTA log of the final layout at the fast corner")
    parser.add_argument("--route-metrics", required=True, help="metrics JSON of the detailed routing step")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("--antennas", required=True, help="log of check_antennas on the final layout")
    arguments = parser.parse_args(argv)

    try:
        values = figures(arguments)
    except MeasurementError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
