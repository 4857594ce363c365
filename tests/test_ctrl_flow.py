import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import ctrl_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = ctrl_flow.TIMING_SLACKS + ctrl_flow.TIMING_COUNTS


def test_timing_figures_keep_sign():
    found = ctrl_flow.figures((CASES / "ctrl_timing_report.txt").read_text(), NAMES, "case")
    assert found["setup_slack_ns"] == pytest.approx(8.5471)
    assert found["hold_slack_ns"] == pytest.approx(-0.032)
    assert min(found[name] for name in ctrl_flow.TIMING_SLACKS) == pytest.approx(-0.032)
    assert found["max_capacitance_violations"] == 2
    assert found["check_setup_issues"] == 1


def test_garbled_timing_fails():
    text = (CASES / "ctrl_timing_report_garbled.txt").read_text()
    with pytest.raises(ctrl_flow.FlowError, match="hold_slack_ns = nan"):
        ctrl_flow.figures(text, ctrl_flow.TIMING_SLACKS, "case")
    with pytest.raises(ctrl_flow.FlowError, match="unannotated_drivers"):
        ctrl_flow.figures(text.replace("nan", "0.1"), NAMES, "case")


def test_repeated_figure_fails():
    text = (CASES / "ctrl_timing_report.txt").read_text()
    with pytest.raises(ctrl_flow.FlowError, match="found 2"):
        ctrl_flow.figures(text + "hold_slack_ns = 0.5\n", NAMES, "case")


def test_counts_add_up_once():
    counts = ctrl_flow.metric_counts(CASES / "ctrl_metrics")
    assert counts["detailedroute__route__drc_errors"] == 2
    assert counts["finish__timing__drv__max_slew"] == 3
    counts["route_report"] = ctrl_flow.route_report_count(CASES / "ctrl_route_drc.rpt")
    counts["klayout_drc"] = ctrl_flow.klayout_drc_count(CASES / "ctrl_drc.lyrdb")
    assert counts["route_report"] == 2
    assert counts["klayout_drc"] == 2
    # 2 routing, 1 + 1 antenna, 3 slew, 2 KLayout
    assert ctrl_flow.total_violations(counts) == 9


def test_missing_metric_fails(tmp_path):
    logs = tmp_path / "logs"
    shutil.copytree(CASES / "ctrl_metrics", logs)
    route = json.loads((logs / "5_2_route.json").read_text())
    del route["detailedroute__antenna__violating__pins"]
    (logs / "5_2_route.json").write_text(json.dumps(route))
    with pytest.raises(ctrl_flow.FlowError, match="violating__pins"):
        ctrl_flow.metric_counts(logs)


def test_metric_that_is_no_count_fails(tmp_path):
    logs = tmp_path / "logs"
    shutil.copytree(CASES / "ctrl_metrics", logs)
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__drv__max_slew": "N/A"}))
    with pytest.raises(ctrl_flow.FlowError, match="not a count"):
        ctrl_flow.metric_counts(logs)


def test_missing_stage_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="3_5_place_dp.json"):
        ctrl_flow.metric_counts(tmp_path)


def test_garbled_route_report_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="violation type"):
        ctrl_flow.route_report_count(CASES / "ctrl_route_drc_garbled.rpt")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.route_report_count(tmp_path / "5_route_drc.rpt")


def test_truncated_klayout_report_fails():
    with pytest.raises(ctrl_flow.FlowError, match="not a whole"):
        ctrl_flow.klayout_drc_count(CASES / "ctrl_drc_truncated.lyrdb")
