# ---------------------------------------------------------------------------
# test_flow.py  known answers for the flow bench's readers
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

def test_route_violations_known_answers():
    assert flow.route_violations(CASES / "route_clean.json") == 0
    assert flow.route_violations(CASES / "route_three.json") == 3


@pytest.mark.parametrize("name", ["route_missing.json", "route_garbled.json",
                                  "route_truncated.json", "no_such_file.json"])
def test_route_violations_unreadable_fail(name):
    with pytest.raises(MeasureError):
        flow.route_violations(CASES / name)


# ---------------------------------------------------------------------------
# Corner slack
# ---------------------------------------------------------------------------

def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks(CASES / "corners_known.rpt")
    assert slacks == {"slow": (23.0273, 0.7382), "fast": (27.8129, 0.1827)}
    assert flow.worst_slacks(slacks) == (23.0273, 0.1827)


@pytest.mark.parametrize("name", ["corners_slow_worse.rpt", "corners_fast_worse.rpt"])
def test_worst_slack_of_either_corner(name):
    assert flow.worst_slacks(flow.corner_slacks(CASES / name)) == (21.5, 0.3)


def test_worst_setup_and_hold_from_different_corners():
    assert flow.worst_slacks(flow.corner_slacks(CASES / "corners_mixed.rpt")) == (20.0, 0.05)


@pytest.mark.parametrize("name", ["corners_missing_hold.rpt", "corners_garbled.rpt",
                                  "corners_no_path.rpt", "no_such_file.rpt",
                                  "route_clean.json"])
def test_corner_slacks_unreadable_fail(name):
    with pytest.raises(MeasureError):
        flow.corner_slacks(CASES / name)


def test_missing_corner_fails():
    slacks = flow.corner_slacks(CASES / "corners_one_corner.rpt")
    with pytest.raises(MeasureError):
        flow.worst_slacks(slacks)


# ---------------------------------------------------------------------------
# Agreement and flow run
# ---------------------------------------------------------------------------

def test_corner_table_agrees_with_final_metrics():
    worst = flow.worst_slacks(flow.corner_slacks(CASES / "corners_known.rpt"))
    flow.check_agreement(worst, CASES / "finish_known.json")
    with pytest.raises(MeasureError):
        flow.check_agreement(worst, CASES / "finish_other_hold.json")
    with pytest.raises(MeasureError):
        flow.check_agreement(worst, CASES / "route_clean.json")


def test_failed_flow_script_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.run_flow(["sh", "-c", "exit 3"], tmp_path)
    flow.run_flow(["sh", "-c", "exit 0"], tmp_path)
