"""Sequencer flow figures from its reports."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq_flow"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def work_tree(tmp_path, slow="sta_slow.log", fast="sta_fast.log"):
    logs = tmp_path / "logs" / figures.PLATFORM_PATH
    reports = tmp_path / "reports" / figures.PLATFORM_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_3.log", logs / "5_2_route.log")
    shutil.copy(CASES / "route_drc_3.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / slow, tmp_path / "sta_slow.log")
    shutil.copy(CASES / fast, tmp_path / "sta_fast.log")
    return tmp_path


def test_known_reports(tmp_path):
    result = figures.figures(work_tree(tmp_path))
    assert result["drc_violations"] == 3
    assert result["antenna_violations"] == 1
    assert result["violations"] == 4
    # setup is worst at slow, hold at fast
    assert result["setup_slack_ns"] == pytest.approx(3.8943)
    assert result["hold_slack_ns"] == pytest.approx(-0.0210)


def test_worst_either_way(tmp_path):
    result = figures.figures(work_tree(tmp_path, slow="sta_fast.log", fast="sta_slow.log"))
    assert result["setup_slack_ns"] == pytest.approx(3.8943)
    assert result["hold_slack_ns"] == pytest.approx(-0.0210)
    assert result["setup_slack_fast_ns"] == pytest.approx(3.8943)


def test_clean_route():
    report = ""
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n" \
          "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert figures.drc_violations(report, log) == 0
    assert figures.antenna_violations(log) == 0


def test_main_prints_figures(tmp_path, capsys):
    assert figures.main([str(work_tree(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 4" in lines
    assert "setup_slack_ns = 3.8943" in lines
    assert "hold_slack_ns = -0.021" in lines


@pytest.mark.parametrize("log, why", [
    ("sta_garbled.log", "not a number"),
    ("sta_unconstrained.log", "missing set_input_delay"),
    ("route_3.log", "0 lines of worst slack max"),
])
def test_bad_sta_log_fails(tmp_path, log, why):
    with pytest.raises(figures.ReportError, match=why):
        figures.figures(work_tree(tmp_path, fast=log))


def test_report_and_log_disagree():
    report = (CASES / "route_drc_3.rpt").read_text()
    log = (CASES / "route_3.log").read_text().replace("violations = 3.", "violations = 2.")
    with pytest.raises(figures.ReportError, match="3 markers"):
        figures.drc_violations(report, log)


def test_garbled_drc_report_fails():
    log = (CASES / "route_3.log").read_text()
    with pytest.raises(figures.ReportError, match="not understood"):
        figures.drc_violations("violation type: Short\nsomething else\n", log)


def test_route_log_without_checks_fails():
    with pytest.raises(figures.ReportError, match="detailed routing complete"):
        figures.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(figures.ReportError, match="pin violations"):
        figures.antenna_violations("[INFO DRT-0198] Complete detail routing.\n"
                                   "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(figures.ReportError, match="number of violations"):
        figures.drc_violations("", "")


@pytest.mark.parametrize("missing", ["sta_fast.log", "reports", "logs"])
def test_missing_report_fails(tmp_path, missing):
    work = work_tree(tmp_path)
    target = work / missing
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    with pytest.raises(figures.ReportError, match="no report"):
        figures.figures(work)
    assert figures.main([str(work)]) == 1
