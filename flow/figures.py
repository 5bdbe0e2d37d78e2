#!/usr/bin/env python3
# Flow figures of the routed sequencer

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
COUNT_LINE = re.compile(r"^flow (cells|cell_area_um2|die_area_um2) (\S+)$")
ROUTE_KEY = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not finite")
    return value


# Worst slack over every path group of one report_checks report
def worst_slack(path, corner, path_type):
    slacks = []
    paths = 0
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("Corner: ") and line.split()[1:] != [corner]:
            raise ReportError(f"{path}:{line_number}: {line.strip()}, expected {corner}")
        if line.startswith("Path Type: "):
            paths += 1
            if line.split()[2:] != [path_type]:
                raise ReportError(f"{path}:{line_number}: {line.strip()}, expected {path_type}")
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{path}:{line_number}: unreadable slack line '{line.strip()}'")
        value = number(match.group(1), f"{path}:{line_number}")
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{path}:{line_number}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{path} has no timed path")
    if paths != len(slacks):
        raise ReportError(f"{path} has {paths} paths and {len(slacks)} slacks")
    return min(slacks)


def design_counts(path):
    counts = {}
    for line in read_text(path).splitlines():
        match = COUNT_LINE.match(line)
        if not match:
            continue
        name = match.group(1)
        if name in counts:
            raise ReportError(f"{path} gives {name} twice")
        counts[name] = number(match.group(2), f"{path}: {name}")
    missing = [name for name in ("cells", "cell_area_um2", "die_area_um2") if name not in counts]
    if missing:
        raise ReportError(f"{path} gives no {', '.join(missing)}")
    if counts["cells"] <= 0 or counts["cells"] != int(counts["cells"]):
        raise ReportError(f"{path}: {counts['cells']} is no cell count")
    return counts


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error.msg}")
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"{path} has no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {ROUTE_KEY} is {value!r}")
    return value


def figures(report_folder, summary_log, route_json):
    lines = []
    worst = {}
    for check, path_type in CHECKS.items():
        for corner in CORNERS:
            slack = worst_slack(Path(report_folder) / f"{corner}_{check}.rpt", corner, path_type)
            lines.append(f"{check}_slack_{corner}_ns = {slack:.4f}")
            worst[check] = min(worst.get(check, slack), slack)
    for check in CHECKS:
        lines.append(f"{check}_slack_ns = {worst[check]:.4f}")
    lines.append(f"route_violations = {route_violations(route_json)}")
    counts = design_counts(summary_log)
    lines.append(f"cells = {int(counts['cells'])}")
    lines.append(f"cell_area_um2 = {counts['cell_area_um2']:.1f}")
    lines.append(f"die_area_um2 = {counts['die_area_um2']:.1f}")
    return lines


def main(arguments):
    if len(arguments) != 3:
        print("usage: figures.py REPORT_FOLDER SUMMARY_LOG ROUTE_JSON")
        return 2
    try:
        lines = figures(*arguments)
    except ReportError as error:
        print(f"error: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
