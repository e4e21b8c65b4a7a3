#!/usr/bin/env python3
"""Slack, route violations, cells and area of one run of flow/run.sh."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SECTION = re.compile(r"^== (\S+) (\S+)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
LOGS = Path("logs/ihp-sg13g2/rubato_ctrl/base")


def read_slacks(text):
    """Worst slack of each (corner, check) section of timing.rpt."""
    sections = {}
    current = None
    for line in text.splitlines():
        section = SECTION.match(line)
        if section:
            current = (section.group(1), section.group(2))
            if current in sections:
                raise ValueError(f"section {' '.join(current)} appears twice")
            if current[0] not in CORNERS or current[1] not in CHECKS:
                raise ValueError(f"unknown section: {line.strip()}")
            sections[current] = []
            continue
        if "slack" not in line or "(" not in line:
            continue
        slack = SLACK.match(line)
        if not slack:
            raise ValueError(f"unreadable slack line: {line.strip()!r}")
        if current is None:
            raise ValueError("slack before the first section")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ValueError(f"slack and verdict disagree: {line.strip()!r}")
        sections[current].append(value)
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = sections.get((corner, check))
            if values is None:
                raise ValueError(f"no section {corner} {check}")
            if not values:
                raise ValueError(f"no path in section {corner} {check}")
            worst[corner, check] = min(values)
    return worst


def worst_over_corners(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def read_metric(path, key):
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error.msg})") from None
    if key not in metrics:
        raise ValueError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{path}: {key} is not a number: {value!r}")
    return value


def figures(run, tag=""):
    """Figure names and values of one run; tag names a second clock."""
    run = Path(run)
    try:
        text = (run / "timing.rpt").read_text()
    except OSError as error:
        raise ValueError(f"{run / 'timing.rpt'}: {error.strerror}") from None
    slacks = read_slacks(text)
    violations = read_metric(run / LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise ValueError(f"route violations is not a count: {violations}")
    report = run / LOGS / "6_report.json"
    cells = read_metric(report, "finish__design__instance__count__stdcell")
    area = read_metric(report, "finish__design__instance__area__stdcell")
    infix = f"_{tag}" if tag else ""
    return [
        (f"setup_slack{infix}_ns", f"{worst_over_corners(slacks, 'setup'):.4f}"),
        (f"hold_slack{infix}_ns", f"{worst_over_corners(slacks, 'hold'):.4f}"),
        (f"route_violations{infix}", f"{int(violations)}"),
        (f"cells{infix}", f"{int(cells)}"),
        (f"area{infix}_um2", f"{area:.1f}"),
    ]


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: flow_figures.py RUN_DIR [TAG]", file=sys.stderr)
        return 2
    try:
        values = figures(*arguments)
    except ValueError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
