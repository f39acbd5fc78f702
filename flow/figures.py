#!/usr/bin/env python3
"""Route and timing figures of the routed sequencer, from the flow's reports."""
import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"\tsrcs:.*")
BOX = re.compile(r"\tbbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"worst (setup|hold) slack (\S+) ns")
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")

# The timer reports an unconstrained design as a slack of about 1e30.
LARGEST_SLACK_NS = 1e6


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text()


def route_violations(report):
    """Count the violations in a detailed router's DRC report (three lines each)."""
    lines = [line for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"DRC report has {len(lines)} lines, not three for each violation")
    for start in range(0, len(lines), 3):
        for pattern, line in zip((VIOLATION, SOURCES, BOX), lines[start:start + 3]):
            if not pattern.fullmatch(line):
                raise ReportError(f"DRC report line not understood: {line!r}")
    return len(lines) // 3


def last_route_count(log):
    """The violation count after the router's last iteration."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ReportError("route log gives no violation count")
    return int(counts[-1])


def worst_slack(log):
    """Worst of setup and hold slack in ns from one corner's STA log."""
    warnings = [line for line in log.splitlines() if line.startswith(("Warning", "[WARNING", "Error", "[ERROR"))]
    if warnings:
        raise ReportError("STA log has warnings or errors: " + "; ".join(warnings[:5]))
    found = {}
    for line in log.splitlines():
        if not line.startswith("worst "):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise ReportError(f"STA log line not understood: {line!r}")
        check = match.group(1)
        if check in found:
            raise ReportError(f"STA log gives worst {check} slack twice")
        value = float(match.group(2))
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise ReportError(f"worst {check} slack {match.group(2)} ns: no constrained path")
        found[check] = value
    for check in ("setup", "hold"):
        if check not in found:
            raise ReportError(f"STA log gives no worst {check} slack")
    return min(found.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed router's DRC report (5_route_drc.rpt)")
    parser.add_argument("--route-log", required=True, help="detailed routing log (5_2_route.log)")
    parser.add_argument("--slow", required=True, help="STA log at the slow corner")
    parser.add_argument("--fast", required=True, help="STA log at the fast corner")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read(args.drc))
        logged = last_route_count(read(args.route_log))
        if logged != violations:
            raise ReportError(f"DRC report lists {violations} violations but the route log ends at {logged}")
        slow = worst_slack(read(args.slow))
        fast = worst_slack(read(args.fast))
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
