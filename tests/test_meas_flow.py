"""meas.flow: routing violations, slack, area and power from a flow run."""

import shutil

import pytest

from meas import MeasError
from meas.flow import flow_figures, read_report, route_violations

CASES = "tests/cases/"


def test_route_violations_clean():
    assert route_violations(CASES + "flow_route_clean.json", CASES + "flow_drc_clean.rpt") == 0


def test_route_violations_counted():
    assert route_violations(CASES + "flow_route_two.json", CASES + "flow_drc_two.rpt") == 2


@pytest.mark.parametrize("metrics, report", [
    ("flow_route_clean.json", "flow_drc_two.rpt"),      # the report disagrees
    ("flow_route_two.json", "flow_drc_clean.rpt"),
    ("flow_route_nokey_bad.json", "flow_drc_clean.rpt"),
    ("flow_route_cut_bad.json", "flow_drc_clean.rpt"),
    ("flow_route_missing.json", "flow_drc_clean.rpt"),
    ("flow_route_clean.json", "flow_drc_missing.rpt"),
])
def test_route_violations_refused(metrics, report):
    with pytest.raises(MeasError):
        route_violations(CASES + metrics, CASES + report)


def test_report_keeps_names_and_signs():
    found = read_report(CASES + "flow_timing.log", ("setup_slack_ns", "hold_slack_ns"))
    assert found == {"setup_slack_ns": 43.5711, "hold_slack_ns": -0.0123}


@pytest.mark.parametrize("log", ["flow_timing_twice_bad.log", "flow_timing_text_bad.log",
                                 "flow_power.log", "flow_missing.log",
                                 "flow_timing_nopath_bad.log"])
def test_report_refused(log):
    with pytest.raises(MeasError):
        read_report(CASES + log, ("setup_slack_ns", "hold_slack_ns"))


def run_folder(tmp_path, slow, fast):
    logs = tmp_path / "logs/sky130hd/phasegen/base"
    reports = tmp_path / "reports/sky130hd/phasegen/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES + "flow_route_two.json", logs / "5_2_route.json")
    shutil.copy(CASES + "flow_drc_two.rpt", reports / "5_route_drc.rpt")
    (tmp_path / "timing_slow.log").write_text("setup_slack_ns %g\nhold_slack_ns %g\n" % slow)
    (tmp_path / "timing_fast.log").write_text("setup_slack_ns %g\nhold_slack_ns %g\n" % fast)
    shutil.copy(CASES + "flow_power.log", tmp_path / "power_typical.log")


@pytest.mark.parametrize("slow, fast", [((40.0, 0.5), (60.0, 0.2)), ((60.0, 0.2), (40.0, 0.5))])
def test_flow_figures_by_corner(tmp_path, slow, fast):
    run_folder(tmp_path, slow, fast)
    figures = flow_figures(tmp_path)
    assert figures == {
        "route_violations": 2,
        "setup_slack_slow_ns": slow[0], "hold_slack_slow_ns": slow[1],
        "setup_slack_fast_ns": fast[0], "hold_slack_fast_ns": fast[1],
        "area_um2": 7140.6, "die_area_um2": 19667.3, "power_uw": 88.9}


def test_flow_figures_need_every_report(tmp_path):
    run_folder(tmp_path, (40.0, 0.5), (60.0, 0.2))
    (tmp_path / "timing_fast.log").unlink()
    with pytest.raises(MeasError):
        flow_figures(tmp_path)
