# Flow report tests

from pathlib import Path

import pytest

from spikel.flow_reports import (
    MeasureError,
    check_slacks,
    corner_slacks,
    drc_violations,
    metrics,
    router_violations,
    worst_slacks,
)

FIXTURES = Path(__file__).parent / "fixtures" / "flow"
CORNERS = ["slow", "fast"]


def test_corner_slack_known_answer():
    slacks = corner_slacks(FIXTURES / "corner_slack.rpt", CORNERS)
    assert slacks == {"slow": {"setup": 0.757, "hold": 0.253}, "fast": {"setup": 2.926, "hold": 0.121}}
    assert worst_slacks(slacks) == {"setup": 0.757, "hold": 0.121}


@pytest.mark.parametrize("corners", [["slow", "fast"], ["fast", "slow"]])
def test_worst_in_either_order(corners):
    # slow carries the worst setup and fast the worst hold in one file, the other way round in the other
    first = worst_slacks(corner_slacks(FIXTURES / "corner_slack.rpt", corners))
    second = worst_slacks(corner_slacks(FIXTURES / "corner_slack_fast_first.rpt", corners))
    assert first == {"setup": 0.757, "hold": 0.121}
    assert second == {"setup": 0.412, "hold": 0.098}


def test_negative_slack_stays_negative():
    slacks = corner_slacks(FIXTURES / "corner_slack_negative.rpt", CORNERS)
    assert worst_slacks(slacks) == {"setup": -0.412, "hold": -0.052}


def test_missing_report_fails():
    with pytest.raises(MeasureError, match="missing"):
        corner_slacks(FIXTURES / "no_such.rpt", CORNERS)


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        corner_slacks(FIXTURES / "corner_slack_garbled.rpt", CORNERS)


def test_missing_corner_fails():
    with pytest.raises(MeasureError, match="corner fast"):
        corner_slacks(FIXTURES / "corner_slack_slow_only.rpt", CORNERS)


def test_slack_agrees_with_metrics():
    path = FIXTURES / "6_report.json"
    check_slacks({"setup": 0.757, "hold": 0.121}, metrics(path), path)
    with pytest.raises(MeasureError, match="setup slack"):
        check_slacks({"setup": 0.657, "hold": 0.121}, metrics(path), path)
    with pytest.raises(MeasureError, match="no metric"):
        check_slacks({"setup": 0.757, "hold": 0.121}, {"finish__timing__setup__ws": 0.757}, path)


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 0.75')
    with pytest.raises(MeasureError, match="not JSON"):
        metrics(path)


def test_router_violations():
    assert router_violations(FIXTURES / "5_2_route.json", FIXTURES / "5_route_drc.rpt") == 0
    assert router_violations(FIXTURES / "5_2_route_two.json", FIXTURES / "5_route_drc_two.rpt") == 2


def test_router_report_must_agree():
    with pytest.raises(MeasureError, match="lists 2 violations"):
        router_violations(FIXTURES / "5_2_route.json", FIXTURES / "5_route_drc_two.rpt")
    with pytest.raises(MeasureError, match="missing"):
        router_violations(FIXTURES / "5_2_route.json", FIXTURES / "no_such.rpt")


def test_drc_count():
    assert drc_violations(FIXTURES / "6_drc_count.rpt", FIXTURES / "6_drc.lyrdb") == 0
    assert drc_violations(FIXTURES / "6_drc_count_one.rpt", FIXTURES / "6_drc_one.lyrdb") == 1


def test_drc_count_fails_when_garbled_or_inconsistent():
    with pytest.raises(MeasureError, match="not a count"):
        drc_violations(FIXTURES / "6_drc_count_garbled.rpt", FIXTURES / "6_drc.lyrdb")
    with pytest.raises(MeasureError, match="holds 0 items"):
        drc_violations(FIXTURES / "6_drc_count_one.rpt", FIXTURES / "6_drc.lyrdb")
    with pytest.raises(MeasureError, match="not a report database"):
        drc_violations(FIXTURES / "6_drc_count.rpt", FIXTURES / "5_2_route.json")
