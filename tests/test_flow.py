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


# KEPT CELLS
GENERATED = """.subckt sial_ctrl vdd vss pd
x1 nline_1 nline_0 vdd vss sg13g2_dlygate4sd3_1
x2 nline_2 nline_1 vdd vss sg13g2_dlygate4sd3_1
x3 ntracked alc_on ntrack alc_on vdd vss sg13g2_dlhrq_1
x4 en pd vdd vss sg13g2_inv_1
.ends sial_ctrl
"""

ROUTED = """module sial_ctrl (pd, en);
 sg13g2_dlygate4sd3_1 \\gap[0].track_stage  (.A(\\line[0] ),
    .X(\\line[1] ));
 sg13g2_dlygate4sd3_1 \\gap[1].track_stage  (.A(\\line[1] ),
    .X(\\line[2] ));
 sg13g2_dlhrq_1 tracked_latch (.D(alc_on),
    .GATE(track), .RESET_B(alc_on), .Q(tracked));
 sg13g2_inv_1 _1_ (.A(pd), .Y(en));
endmodule
"""


def netlists(tmp_path, routed=ROUTED, generated=GENERATED):
    (tmp_path / "sial_ctrl.sp").write_text(generated)
    (tmp_path / "6_final.v").write_text(routed)
    return tmp_path / "sial_ctrl.sp", tmp_path / "6_final.v"


def test_kept_cells_counted(tmp_path):
    assert run_flow.kept_cells(*netlists(tmp_path)) == {"sg13g2_dlygate4sd3_1": 2, "sg13g2_dlhrq_1": 1}


def test_removed_delay_cell_fails(tmp_path):
    routed = ROUTED.replace(" sg13g2_dlygate4sd3_1 \\gap[1]", " sg13g2_buf_1 \\gap[1]")
    with pytest.raises(FlowError, match="1 sg13g2_dlygate4sd3_1"):
        run_flow.kept_cells(*netlists(tmp_path, routed=routed))


def test_generated_netlist_without_kept_cells_fails(tmp_path):
    generated = "\n".join(line for line in GENERATED.splitlines() if "dlhrq" not in line)
    with pytest.raises(FlowError, match="no sg13g2_dlhrq_1"):
        run_flow.kept_cells(*netlists(tmp_path, generated=generated))


def test_missing_routed_netlist_fails(tmp_path):
    generated, routed = netlists(tmp_path)
    routed.unlink()
    with pytest.raises(FlowError):
        run_flow.kept_cells(generated, routed)


def test_cells_of_a_wrong_kit_fail(tmp_path):
    with pytest.raises(FlowError, match="no nokit_dlygate4sd3_1"):
        run_flow.kept_cells(*netlists(tmp_path), masters=("nokit_dlygate4sd3_1",))


def test_liberty_of_a_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "PLATFORM", "nokit")
    with pytest.raises(FlowError, match="nokit"):
        run_flow.time_corner("slow", tmp_path, tmp_path, {"FLOW_HOME": str(tmp_path)})
