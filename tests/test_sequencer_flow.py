"""Sequencer flow report parsing tests"""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "sequencer_flow.py"
spec = importlib.util.spec_from_file_location("sequencer_flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# timing


def slack_report(setup="42.6700", hold="0.0960"):
    return (
        "[INFO ORD-0030] Using 2 thread(s).\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
        "Startpoint: cmp (input port clocked by cmp_clk)\n"
        "           63.025   slack (MET)\n"
    )


def test_slack_known_answer():
    print("reading setup and hold from report_worst_slack")
    assert flow.parse_slack(slack_report()) == (42.67, 0.096)


def test_slack_keeps_sign_and_order():
    setup, hold = flow.parse_slack(slack_report(setup="-0.2500", hold="1.5000"))
    assert setup == -0.25
    assert hold == 1.5


@pytest.mark.parametrize("report", [
    "",
    "worst slack max 42.67\n",
    "worst slack min 0.09\n",
    slack_report(hold="INF"),
    slack_report(setup="nan"),
    slack_report(setup="4a.1"),
    slack_report() + "worst slack min 0.5\n",
])
def test_slack_bad_report_fails(report):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(report)


def test_worst_over_corners_both_orders():
    print("taking the worst of unequal corners")
    assert flow.worst_by_corner({"slow": (10.0, 0.4), "fast": (12.0, 0.1)}) == (10.0, 0.1)
    assert flow.worst_by_corner({"slow": (12.0, 0.1), "fast": (10.0, 0.4)}) == (10.0, 0.1)
    assert flow.worst_by_corner({"slow": (-1.0, 0.2), "fast": (3.0, -0.05)}) == (-1.0, -0.05)


def test_worst_over_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_by_corner({})


# routing


ROUTE_LOG = (
    "[INFO DRT-0195] Start 0th optimization iteration.\n"
    "[INFO DRT-0199]   Number of violations = 29.\n"
    "[INFO DRT-0195] Start 1st optimization iteration.\n"
    "[INFO DRT-0199]   Number of violations = {last}.\n"
    "[INFO DRT-0198] Complete detail routing.\n"
)

DRC_ENTRY = (
    "violation type: Short\n"
    "\tsrcs: net12 net40\n"
    "\tbbox = ( 40.32, 52.5 ) - ( 40.5, 52.7 ) on Layer Metal2\n"
)


def test_route_takes_last_iteration():
    print("reading violations after the last iteration")
    assert flow.parse_route_violations(ROUTE_LOG.format(last=0), "") == 0
    assert flow.parse_route_violations(ROUTE_LOG.format(last=2), DRC_ENTRY * 2) == 2


def test_route_count_disagreeing_with_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(ROUTE_LOG.format(last=0), DRC_ENTRY)
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(ROUTE_LOG.format(last=3), DRC_ENTRY)


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# area


def metrics(**changes):
    values = {
        "finish__design__core__area": 11379.9,
        "finish__design__instance__area__stdcell": 8427.9,
        "finish__design__instance__count__stdcell": 523,
        "finish__design__instance__count__class:fill_cell": 462,
    }
    values.update(changes)
    return json.dumps({key: value for key, value in values.items() if value is not None})


def test_area_known_answer():
    print("reading areas and instance count from the final metrics")
    area = flow.parse_area(metrics())
    assert area == {"core_area_um2": 11379.9, "cell_area_um2": 8427.9, "instance_count": 523}


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    metrics(**{"finish__design__core__area": None}),
    metrics(**{"finish__design__instance__area__stdcell": "8427.9"}),
    metrics(**{"finish__design__instance__count__stdcell": 0}),
    metrics(**{"finish__design__instance__count__stdcell": True}),
])
def test_area_bad_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_area(text)
