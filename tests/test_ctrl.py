import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def run_folders(tmp_path, report="6_report.json", route="5_2_route.json", finish="6_finish.rpt"):
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    shutil.copy(CASES / report, logs / "6_report.json")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    return logs, reports


def test_present_metrics_parse(tmp_path):
    figures = flow.flow_figures(*run_folders(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(4.64656)
    assert figures["hold_slack_ns"] == pytest.approx(0.133629)
    assert figures["drc_errors"] == 0
    assert figures["cells"] == 133
    assert figures["fill_cells"] == 856
    assert figures["setup_violations"] == 0
    assert figures["hold_violations"] == 0


def test_missing_drc_metric_fails(tmp_path):
    # The per-iteration counts are there, but not the count after the last iteration.
    with pytest.raises(flow.FlowError, match="detailedroute__route__drc_errors is missing"):
        flow.flow_figures(*run_folders(tmp_path, route="5_2_route_no_drc.json"))


def test_missing_finish_line_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="hold violation count"):
        flow.flow_figures(*run_folders(tmp_path, finish="6_finish_no_hold.rpt"))


def test_missing_report_fails(tmp_path):
    logs, reports = run_folders(tmp_path)
    (logs / "6_report.json").unlink()
    with pytest.raises(flow.FlowError, match="no such metrics file"):
        flow.flow_figures(logs, reports)


def test_metric_that_is_not_a_number_fails(tmp_path):
    logs, reports = run_folders(tmp_path)
    metrics = json.loads((logs / "6_report.json").read_text())
    metrics["finish__timing__hold__ws"] = "N/A"
    (logs / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.flow_figures(logs, reports)


def test_report_from_another_run_fails(tmp_path):
    logs, reports = run_folders(tmp_path)
    metrics = json.loads((logs / "6_report.json").read_text())
    metrics["finish__timing__setup__ws"] = 2.14744
    (logs / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match="disagrees"):
        flow.flow_figures(logs, reports)


def test_rtl_defaults_are_read():
    assert flow.rtl_parameter("WAKE_CYCLES") > 0
    assert flow.rtl_parameter("CHANGE_CYCLES") > 0
