#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# one_die.py  mismatch draws of the calibration and whole-circuit decks
# ---------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import system  # noqa: E402

# g_t input devices of the I node: replica section, filter section 1
DEVICES = {"replica": "xcore.xr.xr.xi.xmt1", "section1": "xcore.xf.xi.xmt1"}
CODE = 20


def operating_point(folder, name, circuit):
    probes = " ".join(f"@n.xdut.{path}.nsg13_lv_nmos[delvto]" for path in DEVICES.values())
    text = system.head(f"* murtrack mismatch draws, {name} deck") + "VDDS VDD 0 {vdd}\n" + circuit + \
        system.frozen_code(CODE) + f"""
.control
set num_threads=1
op
print {probes} > {name}.txt
.endc
.end
"""
    system.ngspice(folder, name, text)
    values = re.findall(r"=\s*(\S+)", (folder / f"{name}.txt").read_text())
    if len(values) != len(DEVICES):
        raise measure.MeasureError(f"{name}.txt holds {len(values)} values, not {len(DEVICES)}")
    return {key: 1e3 * float(value) for key, value in zip(DEVICES, values)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    murtrack = (system.ROOT / "spice/murtrack.spice").read_text()
    calibration = operating_point(folder, "calibration",
                                  system.without_section_two(murtrack) + system.CALIBRATION_DUT + system.QUIET_INPUTS)
    whole = operating_point(folder, "whole", system.DUT + system.QUIET_INPUTS)
    figures = {}
    for key in DEVICES:
        figures[f"{key}_vt_shift_calibration_mv"] = calibration[key]
        figures[f"{key}_vt_shift_whole_mv"] = whole[key]
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.run_script(main, "one-die check")
