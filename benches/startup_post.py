#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup_post.py  start-up time and envelope overshoot of the replica
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# below this envelope the replica counts as not oscillating
QUIET = 1e-3

# segments of startup.sp: (name, start, stop) in seconds
STEPS = [("start", 1.031e-6, 14e-6), ("step_20_52", 14e-6, 24e-6), ("step_52_60", 24e-6, 34e-6),
         ("step_60_63", 34e-6, 44e-6), ("step_63_48", 44e-6, 54e-6), ("step_48_20", 54e-6, 64e-6),
         ("step_20_4", 64e-6, 74e-6)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (in_phase, quadrature, osc_en, osc_clk, vbb) = measure.read_real(folder / "startup.dat", 5)
    amplitude = measure.envelope(time, in_phase, quadrature)
    t_enable = measure.first_rising(time, osc_en, vdd / 2)
    if measure.final_level(time, amplitude, STEPS[0][1], STEPS[0][2]) < QUIET:
        # Nothing oscillates: start-up is later than the whole first segment,
        # which is printed as a lower bound, and no envelope figure exists.
        print(f"oscillating = 0\nstart_us = {1e6 * (STEPS[0][2] - t_enable):.6g}")
        return
    settled = STEPS[0][1] + measure.settle_time(time, amplitude, STEPS[0][1], STEPS[0][2])
    figures = {"oscillating": 1, "start_us": 1e6 * (settled - t_enable)}
    overshoots = {}
    for name, start, stop in STEPS:
        overshoots[name] = measure.overshoot_pct(time, amplitude, start, stop)
        figures[f"amplitude_{name}_mv"] = 1e3 * measure.final_level(time, amplitude, start, stop)
    figures["overshoot_pct"] = max(overshoots.values())
    for name, value in overshoots.items():
        figures[f"overshoot_{name}_pct"] = value
    figures["first_clock_us"] = 1e6 * (measure.first_rising(time, osc_clk, vdd / 2, t_enable) - t_enable)
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.run_script(main, "startup post")
