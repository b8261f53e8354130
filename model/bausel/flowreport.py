# ============================================================================
# flowreport.py          slack and route figures from the flow's reports
# ============================================================================

import re
from pathlib import Path

CORNERS = ("slow", "fast")


class FlowReportError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Corner report
# ----------------------------------------------------------------------------

CORNER_LINE = re.compile(r"^corner\s+(\w+)\s+(setup|hold)\s+slack\s+(-?\d+(?:\.\d+)?)\s+ps$")
CELLS_LINE  = re.compile(r"^cells\s+(\d+)$")
AREA_LINE   = re.compile(r"^area\s+(\d+(?:\.\d+)?)\s+um2$")


def read_corners(path):
    slacks = {}
    cells = area = None
    for number, line in enumerate(_read(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := CORNER_LINE.match(line):
            corner, check, value = match.group(1), match.group(2), float(match.group(3))
            if corner not in CORNERS:
                raise FlowReportError(f"{path}:{number}: unknown corner {corner}")
            if (corner, check) in slacks:
                raise FlowReportError(f"{path}:{number}: {check} at {corner} given twice")
            slacks[(corner, check)] = value
        elif match := CELLS_LINE.match(line):
            cells = int(match.group(1))
        elif match := AREA_LINE.match(line):
            area = float(match.group(1))
        else:
            raise FlowReportError(f"{path}:{number}: unparsed line: {line}")

    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"{path}: no slack for {', '.join(missing)}")
    if cells is None or area is None:
        raise FlowReportError(f"{path}: no cell count or area")
    return {"slack_ps": slacks, "cells": cells, "area_um2": area}


# ----------------------------------------------------------------------------
# Finish report
# ----------------------------------------------------------------------------

WORST_SETUP = re.compile(r"^worst slack max\s+(-?\d+(?:\.\d+)?)\s*$", re.M)


def read_finish_setup(path):
    found = WORST_SETUP.findall(_read(path))
    if len(found) != 1:
        raise FlowReportError(f"{path}: expected one 'worst slack max' line, found {len(found)}")
    return float(found[0])


# ----------------------------------------------------------------------------
# Router reports
# ----------------------------------------------------------------------------
# The router writes its report only from the markers it holds at the end, so
# an empty report is a clean route. The log's last count must agree with it.

NUMBER   = r"-?\d+(?:\.\d+)?"
DRC_TYPE = re.compile(r"^\s*violation type: \S.*$")
DRC_SRCS = re.compile(r"^\s*srcs: .*$")
DRC_BBOX = re.compile(rf"^\s*bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\)"
                      r" on Layer \S+$")
LOG_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def read_route_violations(report_path, log_path):
    lines = [line for line in _read(report_path).splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowReportError(f"{report_path}: {len(lines)} lines do not form whole markers")
    for start in range(0, len(lines), 3):
        for pattern, line in zip((DRC_TYPE, DRC_SRCS, DRC_BBOX), lines[start:start + 3]):
            if not pattern.match(line):
                raise FlowReportError(f"{report_path}: unparsed line: {line}")
    violations = len(lines) // 3

    counts = LOG_COUNT.findall(_read(log_path))
    if not counts:
        raise FlowReportError(f"{log_path}: no violation count from the router")
    if int(counts[-1]) != violations:
        raise FlowReportError(f"{report_path} lists {violations} violations, "
                              f"the router's log ends at {counts[-1]}")
    return violations


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def flow_figures(reports_dir, logs_dir):
    reports_dir, logs_dir = Path(reports_dir), Path(logs_dir)
    corners = read_corners(reports_dir / "6_corners.rpt")
    slack = corners["slack_ps"]

    setup = min(slack[(corner, "setup")] for corner in CORNERS)
    hold = min(slack[(corner, "hold")] for corner in CORNERS)

    # The hook's worst setup must be the one the flow itself reported.
    finish = read_finish_setup(reports_dir / "6_finish.rpt")
    if abs(finish - setup) > 0.01:
        raise FlowReportError(f"worst setup {setup} ps at the corners, {finish} ps in 6_finish.rpt")

    figures = {
        "setup_slack_ns":   setup / 1000,
        "hold_slack_ns":    hold / 1000,
        "route_violations": read_route_violations(reports_dir / "5_route_drc.rpt",
                                                  logs_dir / "5_2_route.log"),
        "cells":            corners["cells"],
        "area_um2":         corners["area_um2"],
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack[(corner, "setup")] / 1000
        figures[f"hold_slack_{corner}_ns"] = slack[(corner, "hold")] / 1000
    return figures
