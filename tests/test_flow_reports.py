# ------------------------------------------------------------------------------
# test_flow_reports.py  Tests of the flow report readers
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from neetick import flow_reports
from neetick.flow_reports import ReportError

CASES    = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- slack
@pytest.mark.parametrize("name", ["flow_checks_two_corners.rpt", "flow_checks_reversed.rpt"])
def test_worst_slack_of_each_corner_in_either_order(name):
    text = case(name)
    assert flow_reports.setup_slack_ns(text, "slow") == pytest.approx(0.04525, abs=1e-9)
    assert flow_reports.hold_slack_ns(text, "fast") == pytest.approx(0.0085, abs=1e-9)


def test_violated_slack_keeps_its_sign_in_ns():
    text = case("flow_checks_violated_ns.rpt")
    assert flow_reports.setup_slack_ns(text, "slow") == pytest.approx(-0.0125, abs=1e-9)
    assert flow_reports.hold_slack_ns(text, "fast") == pytest.approx(0.03, abs=1e-9)


def test_corner_that_is_not_reported_fails():
    with pytest.raises(ReportError, match="no section"):
        flow_reports.setup_slack_ns(case("flow_checks_two_corners.rpt"), "fast")


def test_path_of_the_other_corner_fails():
    text = case("flow_checks_two_corners.rpt").replace("Path Type: max\nCorner: slow", "Path Type: max\nCorner: fast", 1)
    with pytest.raises(ReportError, match="corner fast"):
        flow_reports.setup_slack_ns(text, "slow")


def test_sign_and_verdict_must_agree():
    text = case("flow_checks_two_corners.rpt").replace("45.2500   slack (MET)", "-45.2500   slack (MET)")
    with pytest.raises(ReportError, match="marked MET"):
        flow_reports.setup_slack_ns(text, "slow")


@pytest.mark.parametrize("old, new, message", [
    ("45.2500   slack (MET)", "45.25.00   slack (MET)", "unread slack"),
    ("time 1ps", "time 1us", "time unit"),
    ("== end\n== report_checks -path_delay min", "== report_checks -path_delay min", "not closed"),
])
def test_garbled_report_fails(old, new, message):
    text = case("flow_checks_two_corners.rpt").replace(old, new, 1)
    with pytest.raises(ReportError, match=message):
        flow_reports.setup_slack_ns(text, "slow")


def test_section_without_paths_fails():
    text = "== report_units\ntime 1ps\n== end\n== report_checks -path_delay max -corner slow\nNo paths found.\n== end\n"
    with pytest.raises(ReportError, match="no path slack"):
        flow_reports.setup_slack_ns(text, "slow")


# ---------------------------------------------------------------- unconstrained endpoints
def test_closed_empty_check_setup_reads_zero():
    assert flow_reports.unconstrained_endpoints(case("flow_checks_two_corners.rpt")) == 0


def test_unconstrained_count_and_list():
    assert flow_reports.unconstrained_endpoints(case("flow_checks_violated_ns.rpt")) == 3


def test_count_that_does_not_match_the_list_fails():
    text = case("flow_checks_violated_ns.rpt").replace("There are 3", "There are 4")
    with pytest.raises(ReportError, match="lists 3"):
        flow_reports.unconstrained_endpoints(text)


def test_missing_check_setup_fails():
    text = case("flow_checks_two_corners.rpt").replace("== check_setup -unconstrained_endpoints\n== end\n", "")
    with pytest.raises(ReportError, match="no section"):
        flow_reports.unconstrained_endpoints(text)


def test_other_check_setup_message_fails():
    text = case("flow_checks_two_corners.rpt").replace(
        "== check_setup -unconstrained_endpoints\n", "== check_setup -unconstrained_endpoints\nWarning: loop\n")
    with pytest.raises(ReportError, match="unread"):
        flow_reports.unconstrained_endpoints(text)


# ---------------------------------------------------------------- route
def test_route_violations_are_the_last_iteration():
    assert flow_reports.route_violations(case("flow_route.log")) == 2


def test_route_log_cut_short_fails():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="end of detailed routing"):
        flow_reports.route_violations(text)


def test_route_log_without_counts_fails():
    with pytest.raises(ReportError, match="no violation count"):
        flow_reports.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# ---------------------------------------------------------------- metrics
def test_metric_reads_a_number(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__design__instance__count__stdcell": 6133, "flag": True, "text": "x"}))
    assert flow_reports.metric(path, "finish__design__instance__count__stdcell") == 6133
    for key in ("flag", "text", "absent"):
        with pytest.raises(ReportError):
            flow_reports.metric(path, key)
    with pytest.raises(ReportError, match="missing"):
        flow_reports.metric(tmp_path / "none.json", "flag")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing report"):
        flow_reports.read(tmp_path / "6_neetick_checks.rpt")


# ---------------------------------------------------------------- power
def test_power_of_each_corner_in_mw():
    text = case("flow_checks_two_corners.rpt")
    assert flow_reports.power_mw(text, "slow") == pytest.approx(0.955, abs=1e-9)
    assert flow_reports.power_mw(text, "fast") == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("Power (Watts)\n----------------------------------------------------------------\nSequential             2.0",
     "Power (mW)\n----------------------------------------------------------------\nSequential             2.0", "watts"),
    ("9.550000e-04 100.0%", "1.910000e-03 100.0%", "add up"),
    ("Total                  5.500000e-04", "Totl                   5.500000e-04", "0 total lines"),
])
def test_garbled_power_fails(old, new, message):
    text = case("flow_checks_two_corners.rpt").replace(old, new, 1)
    with pytest.raises(ReportError, match=message):
        flow_reports.power_mw(text, "slow")


# ---------------------------------------------------------------- excerpts of the flow bench at cc6f284
def test_figures_of_a_real_run():
    text = (FIXTURES / "flow_checks_cc6f284.rpt").read_text()
    assert flow_reports.setup_slack_ns(text, "slow") == pytest.approx(0.3332459, abs=1e-9)
    assert flow_reports.hold_slack_ns(text, "fast") == pytest.approx(0.0193547, abs=1e-9)
    assert flow_reports.unconstrained_endpoints(text) == 0
    assert flow_reports.power_mw(text, "slow") == pytest.approx(1.02715, abs=1e-6)
    assert flow_reports.power_mw(text, "fast") == pytest.approx(1.520757, abs=1e-6)


def test_route_violations_of_a_real_run():
    text = (FIXTURES / "flow_route_cc6f284.log").read_text()
    assert flow_reports.route_violations(text) == 0
    assert flow_reports.route_violations(text.replace("Number of violations = 0.", "Number of violations = 3.")) == 3
