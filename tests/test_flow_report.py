import pytest

from lynrow import flow_report

CASES = "tests/cases/flow"


def figures(finish="finish.rpt", route="route.log", sdc="final.sdc"):
    return flow_report.figures(f"{CASES}/{finish}", f"{CASES}/{route}", f"{CASES}/{sdc}")


def test_known_answer():
    result = figures()
    assert result["setup_slack_ns"] == pytest.approx(0.64)
    assert result["hold_slack_ns"] == pytest.approx(0.19)
    assert result["violations"] == 0


def test_slow_corner_worse():
    # worst setup is the first path, worst hold the second, both at the slow corner
    result = figures("finish_slow_worse.rpt")
    assert result["setup_slack_ns"] == pytest.approx(-0.37)
    assert result["hold_slack_ns"] == pytest.approx(0.08)


def test_fast_corner_worse():
    # worst setup is the second path, worst hold the first, both at the fast corner
    result = figures("finish_fast_worse.rpt")
    assert result["setup_slack_ns"] == pytest.approx(0.45)
    assert result["hold_slack_ns"] == pytest.approx(-0.05)


def test_small_violation_keeps_its_sign():
    assert figures("finish_small_violation.rpt")["setup_slack_ns"] < 0


def test_corners_of_each_path():
    found = flow_report.sections(f"{CASES}/finish_fast_worse.rpt")
    body = flow_report.section(found, "report_checks -path_delay min", "finish")
    assert flow_report.path_slacks(body, "min", "finish") == [("fast", -0.05), ("slow", 0.40)]


def test_violations_are_counted():
    result = figures(route="route_violations.log")
    assert result["route_drc_violations"] == 3
    assert result["antenna_nets"] == 1
    assert result["violations"] == 4


@pytest.mark.parametrize("case, message", [
    ({"finish": "missing.rpt"}, "no such file"),
    ({"route": "missing.log"}, "no such file"),
    ({"sdc": "missing.sdc"}, "no such file"),
    ({"finish": "finish_garbled.rpt"}, "unreadable slack line"),
    ({"finish": "finish_no_hold.rpt"}, "no section 'report_checks -path_delay min'"),
    ({"finish": "finish_sign_mismatch.rpt"}, "marked MET"),
    ({"route": "route_garbled.log"}, "unreadable line"),
    ({"route": "route_unfinished.log"}, "did not complete"),
    ({"sdc": "final_no_derate.sdc"}, "early derate"),
])
def test_missing_or_garbled_input_fails(case, message):
    with pytest.raises(flow_report.FlowReportError, match=message):
        figures(**case)
