#!/usr/bin/env python3
"""Figures of the controller's OpenROAD run, printed as "name = number" for signoff.

flow_figures.py --route-log 5_2_route.log --metrics 6_report.json --timing slow=slow.log --timing fast=fast.log
"""
import argparse
import json
import math
import re
import sys

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
TOOL_ERROR = re.compile(r"^(\[ERROR [A-Z]+-\d+\]|Error:)")

CORE_AREA = "finish__design__core__area"
CELL_COUNT = "finish__design__instance__count__stdcell"
CELL_AREA = "finish__design__instance__area__stdcell"
TAP_COUNT = "finish__design__instance__count__class:tap_cell"
TAP_AREA = "finish__design__instance__area__class:tap_cell"


class FigureError(Exception):
    pass


def route_violations(text):
    count, done = None, False
    for line in text.splitlines():
        if "DRT-0199" in line:
            found = VIOLATIONS.match(line)
            if not found:
                raise FigureError(f"unread violation count: {line.strip()}")
            count, done = int(found.group(1)), False
        elif ROUTE_DONE.match(line):
            done = True
    if count is None:
        raise FigureError("no violation count from the detailed router")
    if not done:
        raise FigureError("the detailed router did not complete after its last count")
    return count


def worst_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if TOOL_ERROR.match(line):
            raise FigureError(f"tool error: {line.strip()}")
        if not line.startswith("worst slack"):
            continue
        found = WORST_SLACK.match(line)
        if not found:
            raise FigureError(f"unread slack: {line.strip()}")
        side, value = found.groups()
        if side in slacks:
            raise FigureError(f"worst {side} slack reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"worst {side} slack is not a number: {value}") from None
        if not math.isfinite(slack):
            raise FigureError(f"worst {side} slack is {value}, so no path of that kind is timed")
        slacks[side] = slack
    for side in ("max", "min"):
        if side not in slacks:
            raise FigureError(f"no worst {side} slack")
    return {"setup": slacks["max"], "hold": slacks["min"]}


def design_figures(metrics):
    try:
        values = {key: float(metrics[key]) for key in (CORE_AREA, CELL_COUNT, CELL_AREA, TAP_COUNT, TAP_AREA)}
    except KeyError as missing:
        raise FigureError(f"metric {missing} missing") from None
    except (TypeError, ValueError):
        raise FigureError("a design metric is not a number") from None
    cells = values[CELL_COUNT] - values[TAP_COUNT]
    if values[CORE_AREA] <= 0 or cells <= 0:
        raise FigureError("empty design")
    return {
        "cell_count": int(cells),
        "cell_area_um2": values[CELL_AREA] - values[TAP_AREA],
        "ctrl_area_um2": values[CORE_AREA],
    }


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def figure_lines(route_log, metrics_text, timing_logs):
    lines = [f"route_violations = {route_violations(route_log)}"]
    slacks = {corner: worst_slacks(text) for corner, text in timing_logs}
    for corner, _ in timing_logs:
        lines.append(f"setup_slack_ns = {slacks[corner]['setup']:.4f}")
        lines.append(f"hold_slack_ns = {slacks[corner]['hold']:.4f}")
    for corner, _ in timing_logs:
        lines.append(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError:
        raise FigureError("the flow's metrics are not JSON") from None
    if not isinstance(metrics, dict):
        raise FigureError("the flow's metrics are not a table")
    design = design_figures(metrics)
    lines.append(f"cell_count = {design['cell_count']}")
    lines.append(f"cell_area_um2 = {design['cell_area_um2']:.1f}")
    lines.append(f"ctrl_area_um2 = {design['ctrl_area_um2']:.1f}")
    return lines


def corner_log(value):
    corner, separator, path = value.partition("=")
    if not separator or not re.fullmatch(r"[a-z]+", corner) or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=LOG, got {value}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--metrics", required=True)
    parser.add_argument("--timing", type=corner_log, action="append", required=True)
    args = parser.parse_args(argv)

    try:
        corners = [corner for corner, _ in args.timing]
        if len(set(corners)) != len(corners):
            raise FigureError("a corner is named twice")
        lines = figure_lines(read(args.route_log), read(args.metrics),
                             [(corner, read(path)) for corner, path in args.timing])
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
