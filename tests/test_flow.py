import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def timing(name):
    return run_flow.read_slacks((CASES / f"flow_timing_{name}.log").read_text())


# SLACK
def test_slack_from_a_corner_log():
    assert timing("slow") == {"setup_slack_ns": pytest.approx(7.1389), "hold_slack_ns": pytest.approx(0.3267)}
    assert timing("fast") == {"setup_slack_ns": pytest.approx(7.6414), "hold_slack_ns": pytest.approx(0.1376)}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners(order):
    # setup binds at the slow corner and hold at the fast one
    slacks = {corner: timing(corner) for corner in order}
    assert run_flow.worst(slacks, "setup_slack_ns") == pytest.approx(7.1389)
    assert run_flow.worst(slacks, "hold_slack_ns") == pytest.approx(0.1376)


@pytest.mark.parametrize("first, second", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_keeps_a_negative_slack(first, second):
    slacks = {"slow": {"hold_slack_ns": first}, "fast": {"hold_slack_ns": second}}
    assert run_flow.worst(slacks, "hold_slack_ns") == -0.25


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        run_flow.worst({}, "setup_slack_ns")


@pytest.mark.parametrize("name", ["no_hold", "unconstrained", "garbled", "cut"])
def test_bad_timing_log_fails(name):
    with pytest.raises(FlowError):
        timing(name)


def test_empty_timing_log_fails():
    with pytest.raises(FlowError):
        run_flow.read_slacks("")


def test_slack_printed_twice_fails():
    text = (CASES / "flow_timing_slow.log").read_text()
    with pytest.raises(FlowError):
        run_flow.read_slacks(text + "setup_slack_ns = 9.0\n")


# ROUTING VIOLATIONS
@pytest.mark.parametrize("report, metrics, count", [
    ("flow_drc_clean.rpt", "flow_route_clean.json", 0),
    ("flow_drc_one.rpt", "flow_route_one.json", 1),
    ("flow_drc_clean.rpt", "flow_route_antenna.json", 2),
])
def test_violations_counted(report, metrics, count):
    assert run_flow.count_route_violations(CASES / report, CASES / metrics) == count


@pytest.mark.parametrize("report, metrics", [
    ("flow_drc_missing.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "flow_route_missing.json"),
    ("flow_drc_clean.rpt", "flow_route_garbled.json"),
    ("flow_drc_clean.rpt", "flow_route_no_count.json"),
    ("flow_drc_one.rpt", "flow_route_clean.json"),
    ("flow_drc_clean.rpt", "flow_route_one.json"),
])
def test_unreadable_or_disagreeing_reports_fail(report, metrics):
    with pytest.raises(FlowError):
        run_flow.count_route_violations(CASES / report, CASES / metrics)


# PARASITICS
def test_annotated_log_passes():
    run_flow.check_annotation((CASES / "flow_timing_slow.log").read_text())


@pytest.mark.parametrize("name", ["unannotated", "cut"])
def test_unannotated_or_unreported_parasitics_fail(name):
    with pytest.raises(FlowError):
        run_flow.check_annotation((CASES / f"flow_timing_{name}.log").read_text())
