import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_sequencer", ROOT / "flow/sequencer.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def _reports(folder, report=None, route=None):
    logs = folder / flow.LOGS
    logs.mkdir(parents=True)
    report = {"finish__timing__setup__ws": 264.044, "finish__timing__hold__ws": -0.188} if report is None else report
    route = {"detailedroute__route__drc_errors": 3} if route is None else route
    (logs / "6_report.json").write_text(json.dumps(report))
    (logs / "5_2_route.json").write_text(json.dumps(route))


def test_figures_come_from_their_own_metrics(tmp_path):
    _reports(tmp_path)
    assert flow.figures(tmp_path) == {"setup_slack_ns": 264.044, "hold_slack_ns": -0.188, "route_violations": 3}


def test_setup_and_hold_are_not_swapped(tmp_path):
    _reports(tmp_path, report={"finish__timing__setup__ws": -1.5, "finish__timing__hold__ws": 2.0})
    found = flow.figures(tmp_path)
    assert found["setup_slack_ns"] == -1.5 and found["hold_slack_ns"] == 2.0


def test_a_missing_report_fails(tmp_path):
    _reports(tmp_path)
    (tmp_path / flow.LOGS / "5_2_route.json").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_a_missing_or_garbled_metric_fails(tmp_path):
    _reports(tmp_path, report={"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 1.0})
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
    (tmp_path / flow.LOGS / "6_report.json").write_text('{"finish__timing__hold__ws": 1.0}')
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
    (tmp_path / flow.LOGS / "6_report.json").write_text('{"finish__timing')
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
