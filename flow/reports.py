#!/usr/bin/env python3
"""Figures of the stock flow's reports for refbuf_tmr"""

import json
import os
import re
import sys

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
GROUP_KIND = {"max": "max_delay/setup", "min": "min_delay/hold"}
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)

SECTION = re.compile(r"^== corner (\S+) path_delay (max|min)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
HEADER = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
ROW = re.compile(
    r"^(?P<endpoint>\S+)(?: \([^)]*\))?\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
    r"\s+(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)$"
)
NO_PATHS = "No paths found."


class ReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def decimals(text):
    return len(text.split(".")[1])


def parse_corner_report(text, name="corner report"):
    """Slacks of every endpoint, keyed by (corner, max or min), from corners.tcl's report."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        where = f"{name}:{number}"
        if not line or HEADER.match(line):
            continue
        section = SECTION.match(line)
        if section:
            current = (section.group(1), section.group(2))
            if current in sections:
                raise ReportError(f"{where}: corner {current[0]} {current[1]} given twice")
            sections[current] = []
            continue
        if current is None:
            raise ReportError(f"{where}: text before the first corner")
        group = GROUP.match(line)
        if group:
            if group.group(1) != GROUP_KIND[current[1]]:
                raise ReportError(f"{where}: {group.group(1)} group under path_delay {current[1]}")
            continue
        if line == NO_PATHS:
            continue
        row = ROW.match(line)
        if not row:
            raise ReportError(f"{where}: unparsed line: {line}")
        required = float(row.group("required"))
        actual = float(row.group("actual"))
        slack = float(row.group("slack"))
        margin = actual - required if current[1] == "min" else required - actual
        tolerance = 1.5 * 10.0 ** -min(decimals(row.group(key)) for key in ("required", "actual", "slack"))
        if abs(margin - slack) > tolerance:
            raise ReportError(f"{where}: slack {slack} does not match required {required} and actual {actual}")
        if (slack < 0) != (row.group("state") == "VIOLATED"):
            raise ReportError(f"{where}: slack {slack} marked {row.group('state')}")
        sections[current].append(slack)
    for corner in CORNERS:
        for delay in DELAYS:
            if not sections.get((corner, delay)):
                raise ReportError(f"{name}: no timed endpoint at corner {corner}, path_delay {delay}")
    return sections


def corner_figures(sections):
    """Worst slack and number of violating endpoints of each corner, setup and hold together."""
    figures = {}
    for corner in CORNERS:
        slacks = sections[(corner, "max")] + sections[(corner, "min")]
        figures[corner] = (min(slacks), sum(1 for slack in slacks if slack < 0))
    return figures


def parse_route_metrics(text, name="route metrics"):
    """DRC errors of the detailed router and antenna violations, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name}: not JSON ({error})")
    if not isinstance(metrics, dict):
        raise ReportError(f"{name}: not a table of metrics")
    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{name}: {key} missing or not a count")
        counts[key] = value
    return counts


def main(argv):
    if len(argv) != 3:
        print("usage: reports.py CORNER_REPORT ROUTE_METRICS", file=sys.stderr)
        return 2
    corner_path, route_path = argv[1], argv[2]
    try:
        print(f"reports: reading {corner_path}")
        figures = corner_figures(parse_corner_report(read_text(corner_path), corner_path))
        print(f"reports: reading {route_path}")
        route = parse_route_metrics(read_text(route_path), route_path)
    except ReportError as error:
        print(f"reports: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"reports: {corner} corner, {figures[corner][1]} setup or hold violations")
    print(f"reports: {route[ROUTE_KEYS[0]]} routing DRC errors, "
          f"{route[ROUTE_KEYS[1]]} antenna nets and {route[ROUTE_KEYS[2]]} antenna pins")
    violations = sum(route.values()) + sum(count for _, count in figures.values())
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {figures['slow'][0]:.3f}")
    print(f"slack_fast_ns = {figures['fast'][0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
