#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet plots from run folders of the benches
# ---------------------------------------------------------------------------
# This script generates doc/passband.png, doc/calibration.png and
# doc/model_histogram.png (make plots). Each plot reads run folders and prints
# the folders and the source given with --source, for the caption.
#
#   python3 benches/plots.py passband doc/passband.png RUN/tt RUN/ss_cold ... --source TEXT
#   python3 benches/plots.py calibration doc/calibration.png RUN/tt --source TEXT
#   python3 benches/plots.py histogram doc/model_histogram.png MODEL_RUN --source TEXT
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import system  # noqa: E402

CENTRE_MHZ = 2.0
BAND_MHZ = 1.0
WINDOW_PCT = 5.0
SIZE = (8, 5)
DPI = 100


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def response(folder):
    """Frequency in MHz and |H| in dB of the I output, wanted and image runs."""
    freq, (wanted, _) = measure.read_complex(Path(folder) / "wanted.dat", 2)
    image_freq, (image, _) = measure.read_complex(Path(folder) / "image.dat", 2)
    if not np.array_equal(freq, image_freq):
        raise measure.MeasureError(f"{folder}: wanted and image runs have different frequency axes")
    return freq / 1e6, measure.decibels(wanted), measure.decibels(image)


def supply(folder):
    """The run's supply, from the .param vdd line that signoff writes in header.spice."""
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise measure.MeasureError(f"{path} holds {len(found)} .param vdd lines, not 1")
    try:
        vdd = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{path}: vdd {found[0]!r} is not a number") from None
    if not 0.5 < vdd < 2.0:
        raise measure.MeasureError(f"{path}: vdd {vdd:g} V lies outside 0.5 to 2 V")
    return vdd


def calibration(folder):
    """Time in us, CODE, OSC_CLK and the rising edges of EN, KICK and DONE in us,
    read as the system bench reads cal.dat: levels against vdd/2."""
    vdd = supply(folder)
    time, traces = measure.read_real(Path(folder) / "cal.dat", len(system.SAVED))
    signal = dict(zip(system.SAVED, traces))
    bits = [signal[f"v(CODE{bit})"] > vdd / 2 for bit in range(6)]
    code = sum(bit.astype(int) << number for number, bit in enumerate(bits))
    t_en = measure.first_rising(time, signal["v(EN)"], vdd / 2)
    events = {"EN": t_en,
              "KICK": measure.first_rising(time, signal["v(KICK)"], vdd / 2, t_en),
              "DONE": measure.first_rising(time, signal["v(DONE)"], vdd / 2, t_en)}
    return time * 1e6, code, signal["v(OSC_CLK)"], {name: t * 1e6 for name, t in events.items()}


def dies(folder):
    """Centre errors in percent, one a line of dies.txt; blank lines are skipped."""
    path = Path(folder) / "dies.txt"
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values.append(float(line))
        except ValueError:
            raise measure.MeasureError(f"{path}:{number} is not one number") from None
    errors = np.array(values)
    if errors.size < 2:
        raise measure.MeasureError(f"{path} holds fewer than two dies")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{path} holds nan or inf")
    return errors


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def passband(folders, axes):
    """|H| against signed frequency: the image run drawn at -f."""
    for folder in folders:
        freq, wanted, image = response(folder)
        signed = np.concatenate((-freq[::-1], [np.nan], freq))
        axes.plot(signed, np.concatenate((image[::-1], [np.nan], wanted)), label=Path(folder).name)
    low, high = CENTRE_MHZ - BAND_MHZ / 2, CENTRE_MHZ + BAND_MHZ / 2
    axes.axvspan(low, high, color="0.9", label=f"{BAND_MHZ:g} MHz band")
    axes.axvline(CENTRE_MHZ, color="0.3", linestyle="--", linewidth=1, label=f"+{CENTRE_MHZ:.1f} MHz centre")
    axes.axvline(-CENTRE_MHZ, color="0.3", linestyle=":", linewidth=1, label=f"-{CENTRE_MHZ:.1f} MHz image")
    axes.set_xlim(-10, 10)
    axes.set_xlabel("Signed input frequency (MHz); negative: image run")
    axes.set_ylabel("|H| at the I output (dB)")
    axes.set_title("Passband and image response")
    axes.grid(True, color="0.85")
    axes.legend(loc="upper left", fontsize=9)


def calibration_plot(folder, code_axes, clock_axes):
    time, code, clock, events = calibration(folder)
    corner = Path(folder).name
    code_axes.plot(time, code, drawstyle="steps-post", color="C0", label=f"CODE, {corner}")
    clock_axes.plot(time, clock, color="C1", linewidth=0.6, label=f"OSC_CLK, {corner}")
    for (name, at), style in zip(events.items(), ("-.", ":", "--")):
        for axes in (code_axes, clock_axes):
            axes.axvline(at, color="0.3", linestyle=style, linewidth=1,
                         label=f"{name} rises, {at:.1f} us" if axes is code_axes else None)
    code_axes.set_ylim(-2, 65)
    code_axes.set_yticks([0, 16, 32, 48, 63])
    code_axes.set_ylabel("CODE")
    code_axes.set_title("Calibration transient")
    clock_axes.set_ylabel("OSC_CLK (V)")
    clock_axes.set_xlabel("Time (us)")
    for axes in (code_axes, clock_axes):
        axes.grid(True, color="0.85")
        axes.legend(loc="upper right", fontsize=9)


def histogram(folder, axes):
    errors = dies(folder)
    inside = int(np.sum(np.abs(errors) <= WINDOW_PCT))
    reach = max(2 * WINDOW_PCT, float(np.max(np.abs(errors))))
    axes.hist(errors, bins=np.arange(-reach, reach + 0.25, 0.25), color="C0",
              label=f"{errors.size:,} dies, {inside:,} inside the window")
    axes.axvspan(-WINDOW_PCT, WINDOW_PCT, color="0.9", zorder=0, label=f"±{WINDOW_PCT:g} % window")
    for edge in (-WINDOW_PCT, WINDOW_PCT):
        axes.axvline(edge, color="0.3", linestyle="--", linewidth=1)
    axes.set_xlabel("Centre error after calibration (%)")
    axes.set_ylabel("Dies per 0.25 % bin")
    axes.set_title("Model: centre error of the dies")
    axes.grid(True, axis="y", color="0.85")
    axes.set_axisbelow(True)
    axes.legend(loc="upper right", fontsize=9)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots from run folders")
    parser.add_argument("plot", choices=("passband", "calibration", "histogram"))
    parser.add_argument("png", type=Path)
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--source", required=True, help="run and commit or view, for the caption")
    args = parser.parse_args(arguments)
    if args.plot != "passband" and len(args.folders) != 1:
        parser.error(f"{args.plot} takes one run folder")

    if args.plot == "calibration":
        figure, (code_axes, clock_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
        calibration_plot(args.folders[0], code_axes, clock_axes)
    else:
        figure, axes = plt.subplots(figsize=SIZE)
        if args.plot == "passband":
            passband(args.folders, axes)
        else:
            histogram(args.folders[0], axes)
    figure.tight_layout()
    caption = f"{', '.join(str(folder) for folder in args.folders)}; {args.source}"
    figure.savefig(args.png, dpi=DPI, metadata={"Description": caption})
    plt.close(figure)
    print(f"{args.png}: {caption}")


if __name__ == "__main__":
    measure.run_script(main, "plots")
