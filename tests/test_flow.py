# ============================================================================
# test_flow.py    Flow bench: metrics, slack and the worst corner
# ============================================================================

from pathlib import Path

import pytest

from godar import flow
from godar.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def slack_of(name):
    return flow.parse_slack((CASES / name).read_text())


# ----------------------------------------------------------------------------
# Metrics
# ----------------------------------------------------------------------------

def test_finish_metrics_known_answer():
    found = flow.read_metrics(CASES / "finish_metrics.json", (flow.CELLS_KEY, flow.AREA_KEY))
    assert found == {flow.CELLS_KEY: 14562, flow.AREA_KEY: pytest.approx(131250.5)}


def test_route_violations_known_answer():
    found = flow.read_metrics(CASES / "route_metrics.json", (flow.VIOLATIONS_KEY,))
    assert found[flow.VIOLATIONS_KEY] == 3


def test_missing_metrics_file_fails():
    with pytest.raises(FlowError, match="missing"):
        flow.read_metrics(CASES / "no_such_report.json", (flow.VIOLATIONS_KEY,))


def test_missing_metric_fails():
    with pytest.raises(FlowError, match="has no"):
        flow.read_metrics(CASES / "finish_metrics.json", (flow.VIOLATIONS_KEY,))


def test_garbled_metric_fails():
    with pytest.raises(FlowError, match="not a number"):
        flow.read_metrics(CASES / "route_garbled.json", (flow.VIOLATIONS_KEY,))


def test_cut_metrics_file_fails():
    with pytest.raises(FlowError, match="can't be read"):
        flow.read_metrics(CASES / "route_cut.json", (flow.VIOLATIONS_KEY,))


# ----------------------------------------------------------------------------
# Slack sessions
# ----------------------------------------------------------------------------

def test_slack_known_answer():
    assert slack_of("slack_slow.log") == {"setup": pytest.approx(0.3125), "hold": pytest.approx(0.0841)}


def test_negative_slack_keeps_its_sign():
    assert slack_of("slack_fast.log")["hold"] == pytest.approx(-0.017)


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        slack_of("slack_infinite.log")


def test_huge_slack_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        flow.parse_slack("flow_slack setup 1e+30\nflow_slack hold 0.1\n")


def test_missing_hold_slack_fails():
    with pytest.raises(FlowError, match="no hold slack"):
        slack_of("slack_no_hold.log")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        flow.parse_slack("flow_slack setup 0.2ns\nflow_slack hold 0.1\n")


def test_slack_reported_twice_fails():
    with pytest.raises(FlowError, match="twice"):
        flow.parse_slack("flow_slack setup 0.2\nflow_slack setup 0.3\nflow_slack hold 0.1\n")


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

def test_worst_is_the_least_in_both_orders():
    assert flow.worst({"slow": 0.31, "fast": 2.5}) == (0.31, "slow")
    assert flow.worst({"slow": 2.5, "fast": 0.31}) == (0.31, "fast")


def test_worst_keeps_a_negative_slack():
    assert flow.worst({"slow": 0.08, "fast": -0.017}) == (-0.017, "fast")
    assert flow.worst({"slow": -0.017, "fast": 0.08}) == (-0.017, "slow")


def test_summary_picks_setup_and_hold_at_their_own_corners():
    slack = {"slow": slack_of("slack_slow.log"), "fast": slack_of("slack_fast.log")}
    result = flow.summary(CASES / "finish_metrics.json", CASES / "route_metrics.json", slack)
    assert result["setup_slack_ns"] == pytest.approx(0.3125)
    assert result["hold_slack_ns"] == pytest.approx(-0.017)
    assert result["setup_slack_fast_ns"] == pytest.approx(2.5)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.0841)
    assert result["route_violations"] == 3
    assert result["cells"] == 14562
    assert result["utilisation_pct"] == pytest.approx(43.75)
    assert result["die_area_um2"] == pytest.approx(310000)


def test_summary_with_a_missing_route_report_fails():
    slack = {"slow": slack_of("slack_slow.log")}
    with pytest.raises(FlowError, match="missing"):
        flow.summary(CASES / "finish_metrics.json", CASES / "no_route.json", slack)
