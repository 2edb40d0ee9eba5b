#!/usr/bin/env python3
"""Figures of the decimator's flow run."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Slacks above this mean that no path was timed
UNTIMED_NS = 1e6

SLACK_LINE = re.compile(r"^slack (setup|hold) (\w+) (\S+)$")
POWER_LINE = re.compile(r"^power total typical (\S+)$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)\.?\s*$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")


class ReportError(Exception):
    """A report that is missing, incomplete or unreadable."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def corner_slacks(text):
    """Slack in ns for each check and corner of the corner report."""
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"unreadable slack line {line!r}")
        check, corner, value = match.groups()
        slack = number(value, line)
        if abs(slack) >= UNTIMED_NS:
            raise ReportError(f"no path timed: {line!r}")
        slacks[check, corner] = slack
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise ReportError(f"no {check} slack at the {corner} corner")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[check, corner] for corner in CORNERS)


def power_uw(text):
    """Typical total power in uW."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("power"):
            match = POWER_LINE.match(line)
            if not match:
                raise ReportError(f"unreadable power line {line!r}")
            values.append(number(match.group(1), line))
    if len(values) != 1:
        raise ReportError(f"expected one power line, found {len(values)}")
    if values[0] <= 0:
        raise ReportError(f"power of {values[0]} W is not positive")
    return values[0] * 1e6


def route_violations(text):
    """Violations left by the last iteration of detailed routing."""
    if "Complete detail routing" not in text:
        raise ReportError("detailed routing did not complete")
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS_LINE.search(line)
            if not match:
                raise ReportError(f"unreadable violations line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the routing log gives no violation count")
    return counts[-1]


def antenna_violations(text):
    """Antenna violations of the last check after detailed routing."""
    counts = []
    for line in text.splitlines():
        if "ANT-0002" in line:
            match = ANTENNA_LINE.search(line)
            if not match:
                raise ReportError(f"unreadable antenna line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the routing log gives no antenna count")
    return counts[-1]


def figures(work):
    work = Path(work)
    slacks = corner_slacks(read_text(work / "reports" / "decimator_corners.rpt"))
    result = {}
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slacks[check, corner]
    result["setup_slack_ns"] = worst_slack(slacks, "setup")
    result["hold_slack_ns"] = worst_slack(slacks, "hold")
    route_log = read_text(work / "logs" / "5_2_route.log")
    result["route_violations"] = route_violations(route_log)
    result["antenna_violations"] = antenna_violations(route_log)
    result["power_uw"] = power_uw(read_text(work / "reports" / "decimator_corners.rpt"))
    return result


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: flow_reports.py WORK_FOLDER")
    try:
        result = figures(arguments[0])
    except ReportError as error:
        raise SystemExit(f"flow_reports: {error}") from None
    for name, value in result.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")


if __name__ == "__main__":
    main(sys.argv[1:])
