import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402


def case(name):
    return json.loads((CASES / name).read_text())


def figures(slack, route="route_clean.json", report="report_positive.json"):
    return flow.figures(case(slack), case(route), case(report))


@pytest.mark.parametrize("slack", ["slack_slow_first.json", "slack_fast_first.json"])
def test_each_corner_takes_its_own_worst_in_either_order(slack):
    result = figures(slack)
    # slow is bound by hold 0.241 against setup 3.378, fast by hold 0.103
    assert result["slack_slow_ns"] == pytest.approx(0.241)
    assert result["slack_fast_ns"] == pytest.approx(0.103)
    assert result["violations"] == 0


def test_negative_slack_keeps_its_sign():
    result = figures("slack_negative.json", report="report_negative.json")
    assert result["slack_slow_ns"] == pytest.approx(-0.412)
    assert result["slack_fast_ns"] == pytest.approx(-0.037)


def test_violations_are_the_last_count_not_the_first_iteration():
    assert figures("slack_slow_first.json", route="route_violations.json")["violations"] == 7


@pytest.mark.parametrize("slack", [
    "slack_missing_hold.json",
    "slack_missing_corner.json",
    "slack_twice.json",
    "slack_unconstrained.json",
    "slack_text.json",
])
def test_broken_slack_fails(slack):
    with pytest.raises(flow.FlowError):
        figures(slack)


def test_missing_violation_count_fails():
    with pytest.raises(flow.FlowError):
        figures("slack_slow_first.json", route="route_missing.json")


def test_missing_flow_slack_fails():
    with pytest.raises(flow.FlowError):
        figures("slack_slow_first.json", report="report_missing.json")


def test_slack_that_disagrees_with_the_flow_fails():
    with pytest.raises(flow.FlowError):
        figures("slack_slow_first.json", report="report_other.json")


def test_truncated_file_fails():
    with pytest.raises(flow.FlowError):
        flow.read_json(CASES / "slack_truncated.json")
