#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cmfb_post.py  margins of the common-mode loop gains of cmfb.sp
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# loops of cmfb.sp in the order of its wrdata: code and node load
CASES = [("code4", "light"), ("code4", "heavy"), ("code20", "light"),
         ("code20", "heavy"), ("code60", "light"), ("code60", "heavy")]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    freq, loops = measure.read_complex(folder / "loops.dat", len(CASES))
    figures = {}
    margins, gain_margins = [], []
    for (code, load), loop in zip(CASES, loops):
        margin, gain_margin, unity = measure.loop_margins(freq, loop)
        margins.append(margin)
        gain_margins.append(gain_margin)
        figures[f"dc_gain_{code}_{load}_db"] = float(measure.decibels(loop[0]))
        figures[f"unity_{code}_{load}_mhz"] = unity / 1e6
        figures[f"pm_{code}_{load}_deg"] = margin
        figures[f"gm_{code}_{load}_db"] = gain_margin
    figures["pm_deg"] = min(margins)
    figures["gm_db"] = min(gain_margins)
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.run_script(main, "cmfb post")
