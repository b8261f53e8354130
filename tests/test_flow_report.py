# ============================================================================
# test_flow_report.py    flow figures from report excerpts
# ============================================================================

import shutil
from pathlib import Path

import pytest

from bausel.flowreport import (FlowReportError, flow_figures, read_corners,
                               read_route_violations)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def stage(tmp_path, corners, finish, drc, log):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for name, target in ((corners, reports / "6_corners.rpt"), (finish, reports / "6_finish.rpt"),
                         (drc, reports / "5_route_drc.rpt"), (log, logs / "5_2_route.log")):
        if name is not None:
            shutil.copy(CASES / name, target)
    return reports, logs


# ----------------------------------------------------------------------------
# Worst of two corners
# ----------------------------------------------------------------------------


def test_slow_corner_worse(tmp_path):
    figures = flow_figures(*stage(tmp_path, "corners_slow_worse.rpt", "finish_412.rpt",
                                  "route_drc_clean.rpt", "route_log_clean.log"))
    assert figures["setup_slack_ns"] == pytest.approx(0.4125)
    assert figures["hold_slack_ns"] == pytest.approx(0.01825)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.91875)
    assert figures["route_violations"] == 0
    assert figures["cells"] == 1219
    assert figures["area_um2"] == pytest.approx(153.125)


def test_fast_corner_worse_and_negative(tmp_path):
    figures = flow_figures(*stage(tmp_path, "corners_fast_worse.rpt", "finish_minus_412.rpt",
                                  "route_drc_clean.rpt", "route_log_clean.log"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.4125)
    assert figures["hold_slack_ns"] == pytest.approx(-0.01825)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.031)


def test_finish_report_must_agree(tmp_path):
    with pytest.raises(FlowReportError, match="6_finish"):
        flow_figures(*stage(tmp_path, "corners_fast_worse.rpt", "finish_412.rpt",
                            "route_drc_clean.rpt", "route_log_clean.log"))


# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------


def test_two_violations():
    assert read_route_violations(CASES / "route_drc_two.rpt", CASES / "route_log_two.log") == 2


def test_twenty_violations_from_a_stopped_router():
    assert read_route_violations(CASES / "route_drc_twenty.rpt", CASES / "route_log_twenty.log") == 20


def test_clean_route():
    assert read_route_violations(CASES / "route_drc_clean.rpt", CASES / "route_log_clean.log") == 0


def test_report_and_log_disagree():
    with pytest.raises(FlowReportError, match="log ends at 0"):
        read_route_violations(CASES / "route_drc_two.rpt", CASES / "route_log_clean.log")


def test_garbled_drc_report():
    with pytest.raises(FlowReportError, match="unparsed"):
        read_route_violations(CASES / "route_drc_garbled.rpt", CASES / "route_log_two.log")


def test_log_without_count(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(FlowReportError, match="no violation count"):
        read_route_violations(CASES / "route_drc_clean.rpt", tmp_path / "route.log")


# ----------------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------------


def test_garbled_corner_line():
    with pytest.raises(FlowReportError, match="unparsed line"):
        read_corners(CASES / "corners_garbled.rpt")


def test_missing_corner_check():
    with pytest.raises(FlowReportError, match="hold at fast"):
        read_corners(CASES / "corners_no_fast_hold.rpt")


@pytest.mark.parametrize("missing", ["corners", "finish", "drc", "log"])
def test_missing_report(tmp_path, missing):
    names = {"corners": "corners_slow_worse.rpt", "finish": "finish_412.rpt",
             "drc": "route_drc_clean.rpt", "log": "route_log_clean.log"}
    names[missing] = None
    with pytest.raises(FlowReportError, match="missing report"):
        flow_figures(*stage(tmp_path, **names))
