from pathlib import Path

import pytest

from eismixer import logic

CASES = Path(__file__).parent / "cases" / "logic"


def case(name):
    return (CASES / name).read_text()


# TESTBENCH FIGURES

def test_testbench_figure():
    assert logic.figure(case("ctrl_tb.log"), "failures") == 3


def test_missing_figure_fails():
    with pytest.raises(logic.ReportError):
        logic.figure(case("ctrl_tb.log"), "unknown_after_reset")
    with pytest.raises(logic.ReportError):
        logic.figure("", "failures")


def test_repeated_or_garbled_figure_fails():
    with pytest.raises(logic.ReportError):
        logic.figure("failures = 0\nfailures = 2\n", "failures")
    with pytest.raises(logic.ReportError):
        logic.figure("failures = x\n", "failures")
    with pytest.raises(logic.ReportError):
        logic.figure("failures = 0 of 12\n", "failures")


# SLACK

def test_slack_of_each_check():
    text = case("timing_met.log")
    assert logic.worst_slack(text, "setup", "slow") == pytest.approx(13.3495)
    assert logic.worst_slack(text, "hold", "fast") == pytest.approx(0.2012)


def test_negative_slack_keeps_its_sign():
    text = case("timing_violated.log")
    assert logic.worst_slack(text, "setup", "slow") == pytest.approx(-0.042)
    assert logic.worst_slack(text, "hold", "fast") == pytest.approx(-0.1375)


def test_slack_at_the_other_corner_is_not_taken():
    with pytest.raises(logic.ReportError):
        logic.worst_slack(case("timing_met.log"), "setup", "fast")


def test_unconstrained_design_fails():
    with pytest.raises(logic.ReportError):
        logic.worst_slack(case("timing_unconstrained.log"), "setup", "slow")


def test_missing_or_infinite_slack_fails():
    with pytest.raises(logic.ReportError):
        logic.worst_slack("worst slack hold fast 0.2\n", "setup", "slow")
    with pytest.raises(logic.ReportError):
        logic.worst_slack("worst slack setup slow INF\n", "setup", "slow")
    with pytest.raises(logic.ReportError):
        logic.worst_slack("worst slack setup slow 1e30x\n", "setup", "slow")


# ROUTING VIOLATIONS

def test_routing_violation_counted():
    assert logic.route_violations(case("route_one_violation.rpt"), case("route_one_violation.log")) == 1


def test_clean_route_gives_zero():
    assert logic.route_violations("", case("route_clean.log")) == 0


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(logic.ReportError):
        logic.route_violations("", case("route_one_violation.log"))
    with pytest.raises(logic.ReportError):
        logic.route_violations(case("route_one_violation.rpt"), case("route_clean.log"))


def test_unfinished_route_fails():
    unfinished = case("route_clean.log").replace("Complete detail routing.", "")
    with pytest.raises(logic.ReportError):
        logic.route_violations("", unfinished)
    with pytest.raises(logic.ReportError):
        logic.route_violations("", "")


# DRC

def test_drc_markers_counted():
    assert logic.drc_errors(case("drc_two_errors.lyrdb"), "Number of DRC errors: 2\n") == 2
    assert logic.drc_errors(case("drc_clean.lyrdb"), "Runtime\nNumber of DRC errors: 0\n") == 0


def test_drc_total_that_disagrees_fails():
    with pytest.raises(logic.ReportError):
        logic.drc_errors(case("drc_clean.lyrdb"), "Number of DRC errors: 2\n")


def test_unfinished_or_garbled_drc_fails():
    with pytest.raises(logic.ReportError):
        logic.drc_errors(case("drc_clean.lyrdb"), "M1.a: 0\n")
    text = case("drc_two_errors.lyrdb")
    with pytest.raises(logic.ReportError):
        logic.drc_errors(text[: len(text) // 2], "Number of DRC errors: 2\n")
    with pytest.raises(logic.ReportError):
        logic.drc_errors("<report/>", "Number of DRC errors: 0\n")
    with pytest.raises(logic.ReportError):
        logic.drc_errors("", "Number of DRC errors: 0\n")
