import argparse
import json
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
COMPLAINT = re.compile(r"warning|error", re.IGNORECASE)


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text()


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no count under {key}")
    return value


def routing_violations(report, metrics):
    entries = 0
    for number, line in enumerate(read_text(report).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif not (line[0].isspace() and entries and re.match(r"\s+(srcs:|bbox =)", line)):
            raise FlowError(f"{report}:{number}: unread line")

    # the router's own count must agree with its report
    counted = read_metric(metrics, "detailedroute__route__drc_errors")
    if counted != entries:
        raise FlowError(f"{report}: {entries} violations listed, {metrics} counts {counted}")
    return entries


def antenna_violations(report, metrics):
    text = read_text(report)
    counted = read_metric(metrics, "detailedroute__antenna__violating__nets")
    if counted == 0 and text.strip():
        raise FlowError(f"{report}: lists violations that {metrics} does not count")
    return counted


def corner_slack(log):
    found = {}
    for number, line in enumerate(read_text(log).splitlines(), 1):
        if COMPLAINT.search(line):
            raise FlowError(f"{log}:{number}: {line.strip()}")
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, field = match.groups()
        if kind in found:
            raise FlowError(f"{log}:{number}: second worst {kind} slack")
        try:
            value = float(field)
        except ValueError:
            raise FlowError(f"{log}:{number}: slack {field!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{log}:{number}: slack {field} is not finite")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{log}: no worst {kind} slack")
    return found["max"], found["min"]


def worst(values):
    if not values:
        raise FlowError("no corner")
    corner = min(values, key=values.get)
    return values[corner], corner


def summary(drc, antenna, metrics, corners):
    violations = routing_violations(drc, metrics) + antenna_violations(antenna, metrics)
    setup = {}
    hold = {}
    for corner, log in corners.items():
        setup[corner], hold[corner] = corner_slack(log)
    return violations, setup, hold


def corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=LOG")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="violations and worst slack of the trim logic flow")
    parser.add_argument("--drc", required=True, help="router violation report")
    parser.add_argument("--antenna", required=True, help="antenna report after routing")
    parser.add_argument("--metrics", required=True, help="metrics of the routing step")
    parser.add_argument("--sta", required=True, nargs="+", type=corner_argument, help="CORNER=LOG")
    args = parser.parse_args(argv)

    corners = dict(args.sta)
    if len(corners) != len(args.sta):
        parser.error("a corner is named twice")
    try:
        violations, setup, hold = summary(args.drc, args.antenna, args.metrics, corners)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in corners:
        print(f"{corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")
    worst_setup, setup_corner = worst(setup)
    worst_hold, hold_corner = worst(hold)
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
