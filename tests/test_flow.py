import json
from pathlib import Path

import pytest

from benches.flow import FlowReportError, corner_slacks, drc_markers, logic_power_w, read, route_violations, worst

CASES = Path(__file__).parent / "cases"


def slacks(name):
    return corner_slacks((CASES / name).read_text())


def test_known_corner_slacks():
    found = slacks("flow_corners_known.rpt")
    assert found["setup"] == {"slow": 18.435, "fast": 19.254}
    assert found["hold"] == {"slow": 0.312, "fast": 0.102}


def test_worst_corner_in_both_orders():
    known = slacks("flow_corners_known.rpt")
    assert worst(known["setup"]) == (18.435, "slow")
    assert worst(known["hold"]) == (0.102, "fast")
    swapped = slacks("flow_corners_swapped.rpt")
    assert worst(swapped["setup"]) == (-0.730, "fast")
    assert worst(swapped["hold"]) == (0.041, "slow")


@pytest.mark.parametrize("name", ["flow_corners_garbled.rpt", "flow_corners_no_fast_hold.rpt"])
def test_garbled_or_missing_corner_fails(name):
    with pytest.raises(FlowReportError):
        slacks(name)


def test_empty_corner_report_fails():
    with pytest.raises(FlowReportError):
        corner_slacks("")


def test_known_power():
    assert logic_power_w((CASES / "flow_power_known.rpt").read_text()) == pytest.approx(15.0e-6, rel=1e-9)


@pytest.mark.parametrize("name", ["flow_power_unannotated.rpt", "flow_power_no_total.rpt"])
def test_power_without_full_activity_or_total_fails(name):
    with pytest.raises(FlowReportError):
        logic_power_w((CASES / name).read_text())


def route_metrics(drc, antenna):
    return {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}


def test_route_violations_count_drc_and_antenna():
    assert route_violations(route_metrics(0, 0), "") == 0
    drc = (CASES / "flow_route_drc_two.rpt").read_text()
    assert route_violations(route_metrics(2, 1), drc) == 3


def test_route_report_disagreeing_with_metrics_fails():
    drc = (CASES / "flow_route_drc_two.rpt").read_text()
    with pytest.raises(FlowReportError):
        route_violations(route_metrics(0, 0), drc)
    with pytest.raises(FlowReportError):
        route_violations(route_metrics(3, 0), drc)


def test_route_metrics_missing_or_not_counts_fail():
    with pytest.raises(FlowReportError):
        route_violations(json.loads('{"detailedroute__route__drc_errors": 0}'), "")
    with pytest.raises(FlowReportError):
        route_violations(route_metrics("0", 0), "")


def test_missing_report_fails():
    with pytest.raises(FlowReportError):
        read(CASES / "flow_corners_absent.rpt")


def test_drc_block_rules_apart_from_chip_density():
    assert drc_markers((CASES / "flow_drc_known.lyrdb").read_text()) == (1, 2)


@pytest.mark.parametrize("name", ["flow_drc_unknown_rule.lyrdb", "flow_drc_truncated.lyrdb"])
def test_drc_unknown_rule_or_truncated_report_fails(name):
    with pytest.raises(FlowReportError):
        drc_markers((CASES / name).read_text())
