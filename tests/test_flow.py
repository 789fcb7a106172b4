from pathlib import Path

import pytest

from allodet import flow

CASES = Path(__file__).resolve().parent / "cases"


def test_slacks_of_a_good_report():
    text = (CASES / "flow_timing.rpt").read_text()
    assert flow.worst_slack(text, "setup", "max") == pytest.approx(9.718)
    assert flow.worst_slack(text, "hold", "min") == pytest.approx(0.1267)


def test_violations_of_good_metrics():
    assert flow.route_violations((CASES / "flow_route.json").read_text()) == 0


def test_violations_are_the_last_count():
    text = '{"detailedroute__route__drc_errors__iter:0": 41, "detailedroute__route__drc_errors": 3}'
    assert flow.route_violations(text) == 3


def test_negative_slack_is_read():
    text = "== setup\nworst slack max -0.2500\n"
    assert flow.worst_slack(text, "setup", "max") == -0.25


def test_missing_section_fails():
    text = (CASES / "flow_timing_no_hold.rpt").read_text()
    with pytest.raises(flow.ReportError, match="no section 'hold'"):
        flow.worst_slack(text, "hold", "min")


def test_garbled_report_fails():
    text = (CASES / "flow_timing_garbled.rpt").read_text()
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "setup", "max")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "hold", "min")


@pytest.mark.parametrize("value", ["INF", "nan", "1000000015047466219876688855040.0000", ""])
def test_unconstrained_or_unreadable_slack_fails(value):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(f"== setup\nworst slack max {value}\n", "setup", "max")


def test_slack_of_the_other_kind_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack("== hold\nworst slack max 0.1\n", "hold", "min")


def test_section_twice_fails():
    with pytest.raises(flow.ReportError, match="twice"):
        flow.worst_slack("== setup\nworst slack max 1\n== setup\nworst slack max 2\n", "setup", "max")


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json"])
def test_bad_metrics_fail(name):
    with pytest.raises(flow.ReportError):
        flow.route_violations((CASES / name).read_text())


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": -1}', '{"detailedroute__route__drc_errors": 0.5}',
                                  '{"detailedroute__route__drc_errors": true}', "[0]"])
def test_odd_counts_fail(text):
    with pytest.raises(flow.ReportError):
        flow.route_violations(text)


def test_main_prints_the_figures(capsys):
    assert flow.main(["flow", str(CASES / "flow_timing.rpt"), str(CASES / "flow_route.json")]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 9.7180", "hold_slack_ns = 0.1267", "route_violations = 0"]


@pytest.mark.parametrize("timing, route", [
    ("flow_timing_no_hold.rpt", "flow_route.json"),
    ("flow_timing_garbled.rpt", "flow_route.json"),
    ("flow_timing.rpt", "flow_route_no_count.json"),
    ("flow_timing.rpt", "flow_route_garbled.json"),
    ("flow_timing.rpt", "flow_route_absent.json"),
])
def test_main_prints_no_figure_from_a_bad_report(capsys, timing, route):
    assert flow.main(["flow", str(CASES / timing), str(CASES / route)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: flow: ")
