import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.measure import flow_report  # noqa: E402
from tools.measure.wrdata import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow_report"
CORNERS = ["slow", "fast"]


def run(tmp_path, capsys, report="routed.rpt", log="routed.log"):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if report:
        shutil.copy(CASES / report, reports / flow_report.SLACK_REPORT)
    if log:
        shutil.copy(CASES / log, logs / flow_report.ROUTE_LOG)
    status = flow_report.main(["--reports", str(reports), "--logs", str(logs)])
    return status, capsys.readouterr().out


def test_routed_run(tmp_path, capsys):
    status, out = run(tmp_path, capsys)
    assert status == 0
    assert out == "setup_slack_ns = 9.4102\nhold_slack_ns = 0.1172\nroute_violations = 0\n"


@pytest.mark.parametrize(
    "report, setup, hold",
    [
        ("slow_setup_fast_hold_negative.rpt", "-0.0420", "-0.0150"),
        ("fast_setup_slow_hold_negative.rpt", "-0.0420", "-0.0150"),
    ],
)
def test_worst_of_both_corners_in_either_order(tmp_path, capsys, report, setup, hold):
    status, out = run(tmp_path, capsys, report=report)
    assert status == 0
    assert out.splitlines()[:2] == [f"setup_slack_ns = {setup}", f"hold_slack_ns = {hold}"]


def test_worst_keeps_the_report_text():
    assert flow_report.worst({"slow": "0.2632", "fast": "0.1172"}) == "0.1172"
    assert flow_report.worst({"slow": "0.1172", "fast": "0.2632"}) == "0.1172"
    assert flow_report.worst({"slow": "-0.0420", "fast": "0.0100"}) == "-0.0420"
    assert flow_report.worst({"slow": "0.0100", "fast": "-0.0420"}) == "-0.0420"


def test_last_pass_counts_not_the_least():
    # 20, 2 and 4 violations, then routing stops at its last iteration
    assert flow_report.read_violations(CASES / "stopped.log") == 4
    # 2, 2 and 0 violations
    assert flow_report.read_violations(CASES / "routed.log") == 0


@pytest.mark.parametrize(
    "report",
    ["garbled.rpt", "one_corner.rpt", "no_hold_path.rpt", "repeated.rpt", "other_corner.rpt", "empty.rpt"],
)
def test_bad_slack_report_fails(report):
    with pytest.raises(MeasureError):
        flow_report.read_slacks(CASES / report, CORNERS)


@pytest.mark.parametrize("log", ["garbled.log", "unfinished.log", "no_count.log"])
def test_bad_route_log_fails(log):
    with pytest.raises(MeasureError):
        flow_report.read_violations(CASES / log)


@pytest.mark.parametrize(
    "report, log",
    [(None, "routed.log"), ("routed.rpt", None), ("garbled.rpt", "routed.log"), ("routed.rpt", "garbled.log")],
)
def test_missing_or_garbled_input_prints_nothing(tmp_path, capsys, report, log):
    status, out = run(tmp_path, capsys, report=report, log=log)
    assert status != 0
    assert out == ""
