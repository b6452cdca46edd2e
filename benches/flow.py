# ---------------------------------------------------------------------------
# flow.py  OpenROAD flow of mt_cal: route violations and slack
# ---------------------------------------------------------------------------
import json
import math
import os
import subprocess
from pathlib import Path

import logic
from measure import MeasureError, print_figures, run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("ihp-sg13g2") / "mt_cal" / "base"
CORNERS = ("slow", "fast")

# A slack beyond this many nanoseconds means the corner timed no path.
SLACK_LIMIT_NS = 1000.0


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

def run_flow(command, cwd):
    """Run the flow script; a non-zero exit is a failed flow."""
    result = subprocess.run(command, cwd=cwd)
    if result.returncode != 0:
        raise MeasureError(f"the flow script exited with {result.returncode}")


# ---------------------------------------------------------------------------
# Reports and metrics
# ---------------------------------------------------------------------------

def read_metrics(path):
    """The JSON metrics file of one flow step."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except ValueError:
        raise MeasureError(f"{path} is not valid JSON") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path} holds no metrics table")
    return metrics


def route_violations(path):
    """Detailed-route violations left after the last router iteration."""
    value = read_metrics(path).get("detailedroute__route__drc_errors")
    if value is None:
        raise MeasureError(f"{path} has no detailed-route violation count")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"{path}: violation count {value!r} is not a count")
    return value


def slack_value(word, where):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
        raise MeasureError(f"{where}: slack {word} ns means no timed path")
    return value


def corner_slacks(path):
    """Setup and hold slack of each corner from the flow's corner table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_slack_ns", "hold_slack_ns"]:
        raise MeasureError(f"{path} lacks its header line")
    slacks = {}
    for number, words in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if len(words) != 3:
            raise MeasureError(f"{where} has {len(words)} columns, not 3")
        corner, setup, hold = words
        if corner in slacks:
            raise MeasureError(f"{where} repeats corner {corner}")
        slacks[corner] = (slack_value(setup, where), slack_value(hold, where))
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and worst hold slack over the given corners."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise MeasureError(f"no slack for corner {', '.join(missing)}")
    return (min(slacks[corner][0] for corner in corners),
            min(slacks[corner][1] for corner in corners))


def check_agreement(worst, metrics_path, tolerance=1e-3):
    """The corner table's worst slack against the final report's metrics."""
    metrics = read_metrics(metrics_path)
    for value, key in zip(worst, ("finish__timing__setup__ws", "finish__timing__hold__ws")):
        reported = metrics.get(key)
        if not isinstance(reported, (int, float)) or isinstance(reported, bool):
            raise MeasureError(f"{metrics_path} has no number under {key}")
        if abs(reported - value) > tolerance:
            raise MeasureError(f"{key} is {reported} ns, the corner table's worst {value} ns")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    # A sign-off run keeps the flow in its own folder, apart from build/flow.
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    run_flow(["sh", str(SCRIPT), str(work)], ROOT)
    violations = route_violations(work / "logs" / DESIGN / "5_2_route.json")
    worst = worst_slacks(corner_slacks(work / "reports" / DESIGN / "6_corners.rpt"))
    check_agreement(worst, work / "logs" / DESIGN / "6_report.json")

    # the reset test on the routed netlist, with its buffers and fillers
    netlist = work / "results" / DESIGN / "6_final.v"
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing")
    reset = logic.reset_test(netlist, work, "reset_routed")
    print_figures({"route_violations": violations, "setup_slack_ns": worst[0], "hold_slack_ns": worst[1],
                   "unknown_outputs": reset["unknown_outputs"], "reset_cycles": reset["reset_cycles"]})


if __name__ == "__main__":
    run_script(main, "flow")
