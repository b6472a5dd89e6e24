#!/usr/bin/env python3
"""Worst slack and routing violations of the logic blocks, read from each block's ORFS reports."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The finish report prints slack to 10 ps, the corner report to 0.1 ps
ROUNDING_NS = 0.006

# OpenSTA gives about 1e30 where a corner has no constrained path
NO_PATH_NS = 1e6

CORNER_LINE = re.compile(r"(\S+) (\S+) (-?\d+\.\d+)")
WORST_MAX_LINE = re.compile(r"worst slack max (-?\d+\.\d+)")
SLACK_LINE = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)")
VIOLATION_LINE = re.compile(r"violation type: \S.*")
DETAIL_LINE = re.compile(r"\s+(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)")
ROUTE_COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def corner_slacks(path):
    slacks = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise ReportError(f"{path}:{number}: unparsed line: {line!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise ReportError(f"{path}:{number}: {key[0]} {key[1]} given twice")
        value = float(match[3])
        if abs(value) >= NO_PATH_NS:
            raise ReportError(f"{path}:{number}: no constrained {key[1]} path at {key[0]}")
        slacks[key] = value

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise ReportError(f"{path}: no {check} slack at {corner}")
    return slacks


def finish_slacks(path):
    """Worst setup slack and the slack of every reported hold path in the finish report."""
    worst_max = []
    hold = []
    section = None
    for number, line in enumerate(read(path).splitlines(), 1):
        if line.startswith("finish "):
            section = line
            continue
        stripped = line.strip()
        if stripped.startswith("worst slack max"):
            match = WORST_MAX_LINE.fullmatch(stripped)
            if not match:
                raise ReportError(f"{path}:{number}: unparsed line: {line!r}")
            worst_max.append(float(match[1]))
        elif section == "finish report_checks -path_delay min" and "slack (" in line:
            match = SLACK_LINE.fullmatch(line)
            if not match:
                raise ReportError(f"{path}:{number}: unparsed line: {line!r}")
            value = float(match[1])
            if (value < 0) != (match[2] == "VIOLATED"):
                raise ReportError(f"{path}:{number}: slack and verdict disagree: {line!r}")
            hold.append(value)

    if len(worst_max) != 1:
        raise ReportError(f"{path}: {len(worst_max)} 'worst slack max' lines, expected one")
    if not hold:
        raise ReportError(f"{path}: no hold path in 'report_checks -path_delay min'")
    return worst_max[0], min(hold)


def route_violations(report_path, log_path):
    count = 0
    entry = False
    for number, line in enumerate(read(report_path).splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION_LINE.fullmatch(line):
            count += 1
            entry = True
        elif entry and DETAIL_LINE.fullmatch(line):
            continue
        else:
            raise ReportError(f"{report_path}:{number}: unparsed line: {line!r}")

    # The log's last count is the one after the final iteration
    counts = ROUTE_COUNT_LINE.findall(read(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no 'Number of violations' line")
    if int(counts[-1]) != count:
        raise ReportError(f"{report_path} lists {count} violations, {log_path} ends with {counts[-1]}")
    return count


def figures(reports, logs):
    reports = Path(reports)
    logs = Path(logs)
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    setup = min(slacks[corner, "setup"] for corner in CORNERS)
    hold = min(slacks[corner, "hold"] for corner in CORNERS)

    finish_setup, finish_hold = finish_slacks(reports / "6_finish.rpt")
    if abs(finish_setup - setup) > ROUNDING_NS:
        raise ReportError(f"worst setup slack {setup} ns disagrees with the finish report's {finish_setup} ns")
    if abs(finish_hold - hold) > ROUNDING_NS:
        raise ReportError(f"worst hold slack {hold} ns disagrees with the finish report's {finish_hold} ns")

    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def worst(blocks):
    """The worst of several blocks: least setup and hold slack, and every block's violations."""
    results = [figures(reports, logs) for reports, logs in blocks]
    if not results:
        raise ReportError("no block given")
    return {"setup_slack_ns": min(result["setup_slack_ns"] for result in results),
            "hold_slack_ns": min(result["hold_slack_ns"] for result in results),
            "route_violations": sum(result["route_violations"] for result in results)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", metavar="REPORTS LOGS",
                        help="each block's reports folder and logs folder, in pairs")
    arguments = parser.parse_args()
    if len(arguments.folders) % 2:
        parser.error("folders come in pairs: REPORTS LOGS")
    pairs = list(zip(arguments.folders[::2], arguments.folders[1::2]))
    try:
        result = worst(pairs)
    except ReportError as error:
        print(f"slack.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
