"""Tests of the flow script's report reading (tupix.flow), on reports written in tests/cases/."""
from pathlib import Path

import pytest

from tupix.flow import FlowError, parse_sta, parse_violations

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_worst_of_both_corners():
    # setup is worst at slow, hold at fast: each figure is its own corner's, not one corner's pair
    assert parse_sta(read("flow_sta_ok.log")) == (1.25, 0.125)


def test_worst_in_the_other_order():
    # setup worst at fast, hold worst at slow, and negative slacks keep their sign
    assert parse_sta(read("flow_sta_other_order.log")) == (-0.75, -0.04)


def test_truncated_timing_report_fails():
    with pytest.raises(FlowError, match="end line"):
        parse_sta(read("flow_sta_truncated.log"))


def test_missing_corner_fails():
    text = "".join(line + "\n" for line in read("flow_sta_ok.log").splitlines() if "corner fast" not in line)
    with pytest.raises(FlowError, match="fast"):
        parse_sta(text)


def test_repeated_corner_fails():
    text = read("flow_sta_ok.log").replace("corner fast", "corner slow")
    with pytest.raises(FlowError, match="repeated"):
        parse_sta(text)


def test_unconstrained_design_fails():
    with pytest.raises(FlowError, match="check_setup"):
        parse_sta(read("flow_sta_dirty.log"))


def test_garbled_figure_fails():
    with pytest.raises(FlowError, match="unreadable"):
        parse_sta(read("flow_sta_garbled.log"))


def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        parse_sta("")


def test_violations_counted_and_listed():
    assert parse_violations(read("flow_route_metrics.json"), read("flow_route_drc.rpt")) == 2


def test_clean_route_reads_zero():
    metrics = read("flow_route_metrics.json").replace('"detailedroute__route__drc_errors": 2',
                                                      '"detailedroute__route__drc_errors": 0')
    assert parse_violations(metrics, "") == 0


def test_count_that_the_report_does_not_repeat_fails():
    # the router's count says 2, a report cut after its first violation lists 1
    cut = "\n".join(read("flow_route_drc.rpt").splitlines()[:3])
    with pytest.raises(FlowError, match="lists 1"):
        parse_violations(read("flow_route_metrics.json"), cut)


def test_missing_violation_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        parse_violations(read("flow_route_metrics_nocount.json"), "")


def test_truncated_metrics_fail():
    text = read("flow_route_metrics.json")
    with pytest.raises(FlowError, match="not JSON"):
        parse_violations(text[: len(text) // 2], read("flow_route_drc.rpt"))
