# ---------------------------------------------------------------------------
# measure.py  figures of murtrack from ngspice data files
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be taken from the data it was given."""


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def read_columns(path, count, least=2):
    """Rows of a wrdata file with exactly `count` numeric columns, at least `least` of them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise MeasureError(f"{path}:{number} has {len(words)} columns, not {count}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
    if len(rows) < least:
        raise MeasureError(f"{path} holds fewer than {least} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    return data


def read_complex(path, traces):
    """Frequency and complex traces from wrdata of `traces` complex vectors.

    ngspice writes each complex vector as three columns: frequency, real
    and imaginary part.
    """
    data = read_columns(path, 3 * traces)
    freq = data[:, 0]
    for index in range(1, traces):
        if not np.allclose(data[:, 3 * index], freq):
            raise MeasureError(f"{path}: trace {index} has another frequency axis")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    return freq, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(traces)]


def read_real(path, traces):
    """Time and real traces from wrdata of `traces` real vectors."""
    data = read_columns(path, 2 * traces)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * index + 1] for index in range(traces)]


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------

def decibels(value):
    value = np.abs(value)
    if np.any(value <= 0):
        raise MeasureError("a zero magnitude has no decibel value")
    return 20 * np.log10(value)


def value_at(freq, response, target):
    """Magnitude of a response at one frequency, interpolated on log frequency."""
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log(target), np.log(freq), np.abs(response)))


def passband(freq, response):
    """Lower and upper -3 dB frequencies around the peak of a band-pass response."""
    level = decibels(response)
    peak = int(np.argmax(level))
    edge = level[peak] - 3.0
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError("the response peaks at the end of the sweep")
    below = np.nonzero(level[:peak] < edge)[0]
    above = np.nonzero(level[peak:] < edge)[0]
    if not below.size or not above.size:
        raise MeasureError("the -3 dB band is not inside the sweep")
    low, high = below[-1], peak + above[0]
    f_low = _crossing(freq[low], freq[low + 1], level[low], level[low + 1], edge)
    f_high = _crossing(freq[high - 1], freq[high], level[high - 1], level[high], edge)
    return f_low, f_high


def _crossing(f1, f2, level1, level2, edge):
    share = (edge - level1) / (level2 - level1)
    return float(math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1))))


def centre_and_bandwidth(freq, response):
    """Centre (mean of the -3 dB edges) and -3 dB bandwidth, in Hz."""
    f_low, f_high = passband(freq, response)
    return (f_low + f_high) / 2, f_high - f_low


def gain_db(freq, output, source, target):
    """Gain from a differential source amplitude to an output, in dB."""
    if source <= 0:
        raise MeasureError("the source amplitude must be positive")
    return float(20 * math.log10(value_at(freq, output, target) / source))


def image_rejection_db(freq, wanted, image, target):
    """Worst rejection over the outputs: gain at +target over gain at -target.

    `wanted` and `image` list one response per output (I and Q), each taken
    with the quadrature input rotating the positive or the negative way.
    """
    if len(wanted) != len(image) or not wanted:
        raise MeasureError("each output needs a wanted and an image response")
    rejections = [20 * math.log10(value_at(freq, plus, target) / value_at(freq, minus, target))
                  for plus, minus in zip(wanted, image)]
    return min(rejections)


def supply_rejection_db(passband_gain_db, freq, outputs, ripple, target):
    """Passband gain over the worst gain from supply ripple to an output, in dB."""
    worst = max(value_at(freq, output, target) for output in outputs)
    return float(passband_gain_db - 20 * math.log10(worst / ripple))


def loop_margins(freq, loop):
    """Phase margin at the last unity crossing, gain margin, and that crossing's
    frequency, of a loop gain T that is negative feedback at DC (T real and
    above one at the first point of the sweep).

    The phase is unwrapped from the first point, so that a crossing past
    -180 degrees gives a negative phase margin. The gain margin is the least
    distance below 0 dB of |T| wherever the phase passes an odd multiple of
    180 degrees."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 3 or freq.shape != loop.shape or np.any(np.diff(freq) <= 0):
        raise MeasureError("a loop gain needs a rising frequency axis and one value a point")
    level = decibels(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if level[0] <= 0 or abs(phase[0]) > 10:
        raise MeasureError(f"the loop gain starts at {level[0]:.1f} dB and {phase[0]:.0f} degrees, "
                           "not as negative feedback above unity")
    if level[-1] >= 0:
        raise MeasureError("the loop gain is still above unity at the end of the sweep")
    down = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    last = down[-1]
    unity = _crossing(freq[last], freq[last + 1], level[last], level[last + 1], 0.0)
    margin = 180 + _at(freq, phase, last, unity)
    turns = np.floor((phase + 180) / 360)
    passes = np.nonzero(turns[:-1] != turns[1:])[0]
    if not passes.size:
        raise MeasureError("the phase never reaches -180 degrees within the sweep: no gain margin")
    worst = -np.inf
    for k in passes:
        line = 360 * max(turns[k], turns[k + 1]) - 180
        share = (line - phase[k]) / (phase[k + 1] - phase[k])
        worst = max(worst, level[k] + share * (level[k + 1] - level[k]))
    return float(margin), float(-worst), float(unity)


def _at(freq, values, k, target):
    """Value at `target` between points k and k + 1, on log frequency."""
    share = (math.log(target) - math.log(freq[k])) / (math.log(freq[k + 1]) - math.log(freq[k]))
    return values[k] + share * (values[k + 1] - values[k])


# ---------------------------------------------------------------------------
# Time signals
# ---------------------------------------------------------------------------

def rising_edges(time, signal, threshold):
    """Times at which a signal crosses a threshold upwards, interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_rising(time, signal, threshold, after=0.0):
    """First upward crossing after a time, or MeasureError if there is none."""
    edges = rising_edges(time, signal, threshold)
    edges = edges[edges > after]
    if not edges.size:
        raise MeasureError(f"no rising edge through {threshold:g} after {after:g} s")
    return float(edges[0])


def mean_between(time, signal, start, stop):
    """Time average of a signal over a window, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def peak_to_peak(time, signal, start, stop):
    """Largest minus smallest value of a signal over a window."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the window holds too few points")
    return float(np.ptp(signal[inside]))


def tone_phasor(time, signal, freq, start, stop):
    """Complex amplitude A exp(j phi) of the component A cos(2 pi freq t + phi)
    of a signal, over a window of whole periods."""
    periods = (stop - start) * freq
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"the window holds {periods:.4f} periods, not a whole number")
    if ((time >= start) & (time <= stop)).sum() < 20 * round(periods):
        raise MeasureError("the window holds fewer than 20 points a period")
    grid = np.linspace(start, stop, 200 * int(round(periods)) + 1)
    values = np.interp(grid, time, signal)
    turning = np.exp(-2j * math.pi * freq * grid)
    return complex(2 * np.trapezoid(values * turning, grid) / (stop - start))


def code_from_levels(levels, vdd):
    """The binary code of logic levels, least significant first."""
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise MeasureError(f"bit {bit} sits at {level:.3f} V, neither 0 nor 1")
        code |= (level > vdd / 2) << bit
    return code


# ---------------------------------------------------------------------------
# Oscillator envelope
# ---------------------------------------------------------------------------

def envelope(time, in_phase, quadrature):
    """Amplitude of a quadrature pair, sqrt(I^2 + Q^2)."""
    return np.hypot(in_phase, quadrature)


def settle_time(time, amplitude, start, stop, band=0.1):
    """Time from `start` until the amplitude stays within `band` of its level
    over the last fifth of the window ending at `stop`."""
    level = final_level(time, amplitude, start, stop)
    window = (time >= start) & (time <= stop)
    outside = np.nonzero(window & (np.abs(amplitude - level) > band * level))[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    if time[last] >= stop - (stop - start) / 5:
        raise MeasureError("the amplitude does not settle within the window")
    return float(time[last + 1] - start)


def final_level(time, amplitude, start, stop):
    tail = (time >= stop - (stop - start) / 5) & (time <= stop)
    if tail.sum() < 2:
        raise MeasureError("the window holds too few points")
    level = float(np.mean(amplitude[tail]))
    if level <= 0:
        raise MeasureError("the amplitude is zero: nothing oscillates")
    return level


def overshoot_pct(time, amplitude, start, stop):
    """Peak of the amplitude over its final level in a window, in percent."""
    level = final_level(time, amplitude, start, stop)
    window = (time >= start) & (time <= stop)
    return float(max(0.0, 100 * (np.max(amplitude[window]) / level - 1)))


# ---------------------------------------------------------------------------
# Bench scripts
# ---------------------------------------------------------------------------

def print_figures(figures):
    """Figures as signoff reads them, one 'name = value' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def failure_lines(output):
    """Lines of an ngspice log that void its results."""
    signs = ("timestep too small", "unable to open", "simulation(s) aborted")
    return [line for line in output.splitlines()
            if line.lower().startswith(("error", "fatal")) or any(sign in line.lower() for sign in signs)]


def unsolved_op_lines(output):
    """Lines of an ngspice log that show an operating point left unsolved.

    When gmin and source stepping fail, ngspice settles a pseudo-transient
    ('transient op') and goes on from its end state, which need not be a DC
    solution; a small-signal run about that state is void."""
    return [line for line in output.splitlines() if "transient op started" in line.lower()]


def run_script(main, what):
    """Run a bench script's main; any missing or unreadable result exits 1."""
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        sys.exit(1)
