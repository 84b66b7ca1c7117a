from pathlib import Path

import pytest

from measure.common import MeasureError
from measure.flow import check_corners, read_metrics, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"


def case(name):
    return CASES / name


def test_slacks_keep_their_sign():
    assert worst_slacks(read_metrics(case("flow_report.json"))) == (38.5069, -0.0125)


@pytest.mark.parametrize("name", ["flow_report_no_hold.json", "flow_report_text.json"])
def test_missing_or_text_slack_fails(name):
    with pytest.raises(MeasureError):
        worst_slacks(read_metrics(case(name)))


@pytest.mark.parametrize("name", ["flow_truncated.json", "empty.txt", "no_such_report.json"])
def test_unreadable_metrics_fail(name):
    with pytest.raises(MeasureError):
        read_metrics(case(name))


def test_route_violations_after_the_last_iteration():
    metrics = read_metrics(case("flow_route.json"))
    assert route_violations(metrics, case("flow_route_drc.rpt").read_text()) == 2


def test_route_count_against_report():
    metrics = read_metrics(case("flow_route.json"))
    with pytest.raises(MeasureError, match="lists 0"):
        route_violations(metrics, "")


def test_route_metric_missing_fails():
    with pytest.raises(MeasureError, match="missing"):
        route_violations(read_metrics(case("flow_report.json")), "")


def test_both_corners_in_report():
    check_corners(case("flow_finish.rpt").read_text(), ("slow", "fast"))


def test_missing_corner_fails():
    text = case("flow_finish.rpt").read_text().replace("Corner: slow", "")
    with pytest.raises(MeasureError, match="slow"):
        check_corners(text, ("slow", "fast"))
