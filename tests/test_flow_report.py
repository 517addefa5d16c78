# ==============================================================================
# test_flow_report.py           Figures read from the stock flow's reports
# ==============================================================================
import pathlib
import shutil

import pytest

from esspel import flow_report

CASES = pathlib.Path(__file__).parent / "cases"


def work_tree(root, slow="flow_derated_slow.rpt", fast="flow_derated_fast.rpt",
              finish="flow_finish.json", route="flow_route.json"):
    logs = root / "logs" / flow_report.DESIGN
    reports = root / "reports" / flow_report.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / finish, logs / "6_report.json")
    shutil.copy(CASES / slow, reports / "derated_slow.rpt")
    shutil.copy(CASES / fast, reports / "derated_fast.rpt")
    return root


# ------------------------------------------------------------------------------
# Derated reports
# ------------------------------------------------------------------------------
def test_known_slacks():
    assert flow_report.slacks(CASES / "flow_derated_slow.rpt", "slow") == (0.275, 0.296)
    assert flow_report.slacks(CASES / "flow_derated_fast.rpt", "fast") == (1.795, 0.110)


def test_negative_slack_keeps_its_sign():
    assert flow_report.slacks(CASES / "flow_derated_negative.rpt", "slow") == (-0.763, 0.462)


@pytest.mark.parametrize("name", ["flow_derated_no_hold.rpt", "flow_derated_garbled.rpt",
                                  "flow_derated_error.rpt", "flow_derated_absent.rpt"])
def test_bad_report_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.slacks(CASES / name, "slow")


def test_report_of_other_corner_fails():
    with pytest.raises(flow_report.ReportError, match="corner slow"):
        flow_report.slacks(CASES / "flow_derated_slow.rpt", "fast")


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------
def test_figures_of_a_run(tmp_path):
    figures = flow_report.read(work_tree(tmp_path))
    assert list(figures)[:5] == ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                                 "setup_slack_fast_ns", "hold_slack_fast_ns"]
    assert figures["route_violations"] == 3
    assert figures["setup_slack_slow_ns"] == 0.275
    assert figures["hold_slack_slow_ns"] == 0.296
    assert figures["setup_slack_fast_ns"] == 1.795
    assert figures["hold_slack_fast_ns"] == 0.110
    assert figures["cell_area_um2"] == 12132.9
    assert figures["cells"] == 1542
    assert figures["die_area_um2"] == 24018.8


def test_corners_swapped_on_disk_fail(tmp_path):
    with pytest.raises(flow_report.ReportError):
        flow_report.read(work_tree(tmp_path, slow="flow_derated_fast.rpt", fast="flow_derated_slow.rpt"))


def test_missing_area_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="area"):
        flow_report.read(work_tree(tmp_path, finish="flow_finish_no_area.json"))


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(flow_report.ReportError, match="not JSON"):
        flow_report.read(work_tree(tmp_path, route="flow_derated_slow.rpt"))


def test_main_prints_figures(tmp_path, capsys):
    assert flow_report.main([str(work_tree(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 3" in lines
    assert "setup_slack_slow_ns = 0.275" in lines
    assert "hold_slack_fast_ns = 0.11" in lines


def test_main_fails_without_run(tmp_path, capsys):
    assert flow_report.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
