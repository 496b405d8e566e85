import pytest

from flow.reports import ReportError, antenna_and_unrouted, route_drc_count, worst_slack


def test_route_drc_counts_each_violation(cases):
    assert route_drc_count((cases / "logic_flow_drc_clean.rpt").read_text()) == 0
    assert route_drc_count((cases / "logic_flow_drc_two.rpt").read_text()) == 2


def test_antenna_and_unrouted_are_read_apart(cases):
    assert antenna_and_unrouted((cases / "logic_flow_checks.log").read_text()) == (1, 2)


def test_worst_slack_takes_the_lower_of_setup_and_hold(cases):
    assert worst_slack((cases / "logic_flow_slack_hold.log").read_text()) == pytest.approx(0.7678)
    assert worst_slack((cases / "logic_flow_slack_setup.log").read_text()) == pytest.approx(-1.25)


@pytest.mark.parametrize("reader, name", [
    (route_drc_count, "logic_flow_drc_garbled.rpt"),
    (antenna_and_unrouted, "logic_flow_checks_garbled.log"),
    (worst_slack, "logic_flow_slack_infinite.log"),
    (worst_slack, "logic_flow_slack_unconstrained.log"),
    (worst_slack, "missing.log"),
])
def test_garbled_or_missing_report_fails(cases, reader, name):
    with pytest.raises((ReportError, OSError)):
        reader((cases / name).read_text())
