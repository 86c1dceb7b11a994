#!/usr/bin/env python3
# ============================================================================
# flow_figures.py  Figures of the logic from the ORFS reports
# ============================================================================

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns", "enable_margin_ns")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(message):
    raise SystemExit(f"flow_figures: {message}")


def read_text(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: {text} is not finite")
    return value


# ---------------------------------------------------------------- slack of each corner
def corner_slacks(path):
    slacks = {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in SLACKS:
            fail(f"{path}: unexpected line '{line}'")
        key = (fields[0], fields[1])
        if key in slacks:
            fail(f"{path}: {fields[1]} of {fields[0]} given twice")
        slacks[key] = number(fields[2], path)
    for corner in CORNERS:
        for name in SLACKS:
            if (corner, name) not in slacks:
                fail(f"{path}: no {name} for the {corner} corner")
    return slacks


# ---------------------------------------------------------------- metrics
def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(f"{path}: {error}")
    if key not in metrics:
        fail(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{path}: {key} is not a number")
    return number(str(value), path)


def count(path, key):
    value = metric(path, key)
    if value < 0 or value != int(value):
        fail(f"{path}: {key} = {value} is not a count")
    return int(value)


# ---------------------------------------------------------------- power
# The section after the heading "finish report_power" holds one table a corner,
# after a line "Corner: NAME". Its Total row gives internal, switching, leakage
# and total power in watts. Timing paths elsewhere in the report name corners too.
def corner_power(path, corner):
    lines = read_text(path).splitlines()
    headings = [index for index, line in enumerate(lines) if line.strip() == "finish report_power"]
    if len(headings) != 1:
        fail(f"{path}: no single report_power section")
    table = None
    for line in lines[headings[0] + 1:]:
        if line.startswith("====="):
            break
        if line.startswith("Corner:"):
            table = line.split(":", 1)[1].strip()
        elif table == corner and line.startswith("Total"):
            fields = line.split()[1:]
            if len(fields) < 4 or not all(re.fullmatch(NUMBER, field) for field in fields[:4]):
                fail(f"{path}: garbled Total row for the {corner} corner")
            return number(fields[3], path)
    fail(f"{path}: no power table for the {corner} corner")


# ---------------------------------------------------------------- figures
def figures(reports, logs):
    slacks = corner_slacks(reports / "6_corners.rpt")
    values = {}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slacks[(corner, "setup_slack_ns")]
        values[f"hold_slack_{corner}_ns"] = slacks[(corner, "hold_slack_ns")]
    for corner in CORNERS:
        values[f"enable_margin_{corner}_ns"] = slacks[(corner, "enable_margin_ns")]

    route = logs / "5_2_route.json"
    values["drc_violations"] = count(route, "detailedroute__route__drc_errors")
    values["antenna_violations"] = (count(route, "detailedroute__antenna__violating__nets")
                                    + count(route, "detailedroute__antenna__violating__pins"))

    final = logs / "6_report.json"
    values["cell_area_um2"] = metric(final, "finish__design__instance__area")
    values["die_area_um2"] = metric(final, "finish__design__die__area")
    values["power_slow_uw"] = corner_power(reports / "6_finish.rpt", "slow") * 1e6
    return values


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: flow_figures.py REPORTS_DIR LOG_DIR")
    values = figures(Path(argv[1]), Path(argv[2]))
    for name, value in values.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main(sys.argv)
