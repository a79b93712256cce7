import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_report.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)


def case(name):
    return (CASES / name).read_text()


def flow_folder(root, corners="flow_corners.rpt", route="flow_route.log"):
    reports = root / "reports" / flow_report.RUN_PATH
    logs = root / "logs" / flow_report.RUN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners:
        shutil.copy(CASES / corners, reports / "6_corners.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.log")
    return root


# timing
def test_worst_setup_slow_and_hold_fast():
    figures = flow_report.parse_timing(case("flow_corners.rpt"))
    assert figures == {"setup_slack_ns": pytest.approx(12.971), "hold_slack_ns": pytest.approx(0.152)}


def test_worst_setup_fast_and_hold_slow():
    figures = flow_report.parse_timing(case("flow_corners_reversed.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(3.250)
    assert figures["hold_slack_ns"] == pytest.approx(-0.120)


def test_missing_corner_fails():
    with pytest.raises(flow_report.ReportError, match="hold fast"):
        flow_report.parse_timing(case("flow_corners_missing.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(flow_report.ReportError, match="INF"):
        flow_report.parse_timing(case("flow_corners_garbled.rpt"))


def test_section_without_paths_fails():
    with pytest.raises(flow_report.ReportError, match="no slack table"):
        flow_report.parse_timing(case("flow_corners_empty.rpt"))


def test_empty_report_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_timing("")


# routing
def test_route_clean():
    assert flow_report.parse_route(case("flow_route.log")) == 0


def test_route_takes_last_iteration():
    assert flow_report.parse_route(case("flow_route_violations.log")) == 5


def test_route_unfinished_fails():
    with pytest.raises(flow_report.ReportError, match="did not complete"):
        flow_report.parse_route(case("flow_route_unfinished.log"))


def test_route_garbled_fails():
    with pytest.raises(flow_report.ReportError, match="two"):
        flow_report.parse_route(case("flow_route_garbled.log"))


# command line
def test_read_prints_figures(tmp_path, capsys):
    assert flow_report.main(["--read", str(flow_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 12.971",
        "hold_slack_ns = 0.152",
    ]


@pytest.mark.parametrize("missing", ["corners", "route"])
def test_missing_report_prints_nothing(tmp_path, capsys, missing):
    flow_folder(tmp_path, **{missing: None})
    assert flow_report.main(["--read", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_failed_flow_prints_nothing(tmp_path, capsys, monkeypatch):
    script = tmp_path / "flow.sh"
    script.write_text("exit 3\n")
    monkeypatch.setattr(flow_report, "FLOW_SCRIPT", script)
    flow_folder(tmp_path / "work")
    assert flow_report.main(["--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""
