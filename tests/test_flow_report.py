import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stedra import flow_report
from stedra.flow_report import FlowReportError, drc_violations, main, timing

CASES = Path(__file__).parent / "cases" / "flow_report"


def run_folder(tmp_path, route_log, drc_report, sta_report):
    """A flow output folder laid out as scripts/flow.sh leaves it."""
    for source, target in ((route_log, flow_report.ROUTE_LOG), (drc_report, flow_report.DRC_REPORT),
                           (sta_report, flow_report.STA_REPORT)):
        if source is not None:
            (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / source, tmp_path / target)
    return tmp_path


# DETAILED ROUTING

def test_clean_route_reads_zero_after_earlier_violations():
    assert drc_violations(CASES / "route_clean.log", CASES / "drc_clean.rpt") == 0


def test_violations_left_are_counted():
    assert drc_violations(CASES / "route_dirty.log", CASES / "drc_dirty.rpt") == 3


def test_log_and_report_must_agree():
    with pytest.raises(FlowReportError, match="route log gives 0"):
        drc_violations(CASES / "route_clean.log", CASES / "drc_dirty.rpt")


@pytest.mark.parametrize("route_log, drc_report", [
    ("route_unfinished.log", "drc_clean.rpt"),
    ("route_garbled.log", "drc_clean.rpt"),
    ("route_dirty.log", "drc_truncated.rpt"),
    ("sta_known.rpt", "drc_clean.rpt"),
    ("absent.log", "drc_clean.rpt"),
    ("route_clean.log", "absent.rpt"),
])
def test_bad_routing_results_fail(route_log, drc_report):
    with pytest.raises(FlowReportError):
        drc_violations(CASES / route_log, CASES / drc_report)


# STATIC TIMING

def test_known_slacks_by_corner_and_check():
    assert timing(CASES / "sta_known.rpt") == pytest.approx({
        "setup_slack_slow_ns": 3.972, "hold_slack_slow_ns": 0.650,
        "setup_slack_fast_ns": 4.699, "hold_slack_fast_ns": 0.196}, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    figures = timing(CASES / "sta_negative.rpt")
    assert figures["setup_slack_slow_ns"] == pytest.approx(-1.254, abs=1e-9)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.042, abs=1e-9)


@pytest.mark.parametrize("report", ["sta_worst_first.rpt", "sta_worst_last.rpt"])
def test_repeated_sections_give_the_worst(report):
    assert timing(CASES / report) == pytest.approx({
        "setup_slack_slow_ns": 2.5, "hold_slack_slow_ns": 0.31,
        "setup_slack_fast_ns": 4.1, "hold_slack_fast_ns": 0.12}, abs=1e-9)


@pytest.mark.parametrize("report", [
    "sta_no_path.rpt", "sta_garbled.rpt", "sta_missing_corner.rpt", "sta_missing_hold.rpt",
    "route_clean.log", "absent.rpt",
])
def test_bad_timing_reports_fail(report):
    with pytest.raises(FlowReportError):
        timing(CASES / report)


# COMMAND LINE

def test_command_line_prints_every_figure(tmp_path, capsys):
    folder = run_folder(tmp_path, "route_dirty.log", "drc_dirty.rpt", "sta_negative.rpt")
    assert main([str(folder)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "drc_violations = 3",
        "setup_slack_slow_ns = -1.254",
        "hold_slack_slow_ns = 0.612",
        "setup_slack_fast_ns = 2.310",
        "hold_slack_fast_ns = -0.042",
    ]


def test_command_line_without_timing_report_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "route_clean.log", "drc_clean.rpt", None)
    with pytest.raises(FlowReportError, match="sta.rpt: missing"):
        main([str(folder)])
    assert capsys.readouterr().out == ""


def test_module_exits_nonzero_on_a_garbled_report(tmp_path):
    folder = run_folder(tmp_path, "route_clean.log", "drc_clean.rpt", "sta_garbled.rpt")
    result = subprocess.run([sys.executable, "-m", "stedra.flow_report", str(folder)],
                            cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not a number" in result.stderr
