#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_centre.py  model's calibrated centre of the nominal die
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
import system  # noqa: E402


def main():
    folder, vdd, iref, temperature = model.corner_environment()
    _, _, figures = model.nominal_figures(folder, vdd, iref, temperature, system.TARGET)
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.run_script(main, "model centre bench")
