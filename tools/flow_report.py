#!/usr/bin/env python3
"""Figures of the controller's routing flow: the router's final DRC markers and the worst slack of
each module at each Liberty corner, from the reports that the Makefile's flow-report target collects."""

import argparse
import re
import sys
from pathlib import Path

MODULES = {"cam_ctrl_core": "core", "cam_ctrl_aon": "aon"}
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$")
CORNER_LINE = re.compile(r"^corner (\S+) liberty \S+\s*$")
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


# detailed router

def count_markers(text, source="DRC report"):
    """Markers in the detailed router's final DRC report. An empty report is a clean route; any line
    that is neither a marker's heading nor one of its indented details is refused."""
    markers = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif line[0] in " \t" and markers:
            continue
        else:
            raise ReportError(f"{source}:{number}: unread line {line.strip()!r}")
    return markers


def router_count(text, source="route log"):
    """The violation count of the detailed router's last iteration, from its log."""
    counts = ROUTER_COUNT.findall(text)
    if not counts:
        raise ReportError(f"{source}: no violation count from the detailed router")
    return int(counts[-1])


# static timing

def read_slacks(text, corner, source="timing report"):
    """(setup, hold) worst slack in ns from one OpenSTA session at one corner."""
    found = {}
    corners = []
    for line in text.splitlines():
        match = CORNER_LINE.match(line)
        if match:
            corners.append(match.group(1))
            continue
        if line.startswith("worst slack"):
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"{source}: unread slack line {line.strip()!r}")
            if match.group(1) in found:
                raise ReportError(f"{source}: two {match.group(1)} slack lines")
            found[match.group(1)] = float(match.group(2))
    if corners != [corner]:
        raise ReportError(f"{source}: expected one session at corner {corner}, found {corners}")
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{source}: no worst {kind} slack")
    return found["max"], found["min"]


def worst(values):
    values = list(values)
    if not values:
        raise ReportError("no values to compare")
    return min(values)


# figures

def figures(drc, route_logs, sta):
    """drc and route_logs: {module: path}; sta: {(module, corner): path}. Every module and corner must
    be there."""
    lines = {}
    markers_total = 0
    setups, holds = [], []
    for module, short in MODULES.items():
        if module not in drc or module not in route_logs:
            raise ReportError(f"no router reports for {module}")
        markers = count_markers(read_text(drc[module]), drc[module])
        logged = router_count(read_text(route_logs[module]), route_logs[module])
        if markers != logged:
            raise ReportError(f"{module}: {markers} markers in the DRC report, {logged} in the router's log")
        markers_total += markers
        module_setups, module_holds = [], []
        for corner in CORNERS:
            if (module, corner) not in sta:
                raise ReportError(f"no timing report for {module} at {corner}")
            path = sta[(module, corner)]
            setup, hold = read_slacks(read_text(path), corner, path)
            module_setups.append(setup)
            module_holds.append(hold)
        lines[f"{short}_route_violations"] = markers
        lines[f"{short}_setup_slack_ns"] = worst(module_setups)
        lines[f"{short}_hold_slack_ns"] = worst(module_holds)
        setups += module_setups
        holds += module_holds
    lines["route_violations"] = markers_total
    lines["setup_slack_ns"] = worst(setups)
    lines["hold_slack_ns"] = worst(holds)
    return lines


def pairs(entries, keys):
    """NAME=PATH arguments as a dict; a NAME of two parts is written MODULE:CORNER."""
    result = {}
    for entry in entries or []:
        name, separator, path = entry.partition("=")
        if not separator or not path:
            raise ReportError(f"expected NAME=PATH, got {entry!r}")
        key = tuple(name.split(":")) if keys == 2 else name
        if keys == 2 and len(key) != 2:
            raise ReportError(f"expected MODULE:CORNER=PATH, got {entry!r}")
        result[key] = path
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", action="append", metavar="MODULE=PATH",
                        help="the detailed router's final DRC report")
    parser.add_argument("--route-log", action="append", metavar="MODULE=PATH",
                        help="the detailed router's log")
    parser.add_argument("--sta", action="append", metavar="MODULE:CORNER=PATH",
                        help="flow/sta.tcl's output at one corner")
    args = parser.parse_args(argv)
    try:
        lines = figures(pairs(args.drc, 1), pairs(args.route_log, 1), pairs(args.sta, 2))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name in ("route_violations", "setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {lines.pop(name):g}")
    for name, value in lines.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
