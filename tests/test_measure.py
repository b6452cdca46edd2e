# ---------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# ideal two-section complex filter of the budget table
G_D, G_TOT, G_T, C = 65e-6, 46e-6, 126e-6, 10e-12
F0 = G_T / (2 * math.pi * C)


def cascade(freq):
    """Two identical complex sections, g_d / (G + j(2 pi f C - g_t)) each."""
    section = G_D / (G_TOT + 1j * (2 * math.pi * freq * C - G_T))
    return section ** 2


@pytest.fixture
def sweep():
    return np.logspace(math.log10(0.2e6), math.log10(10e6), 4001)


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------

def test_centre_and_bandwidth_of_ideal_cascade(sweep):
    centre, bandwidth = measure.centre_and_bandwidth(sweep, cascade(sweep))
    expected = 2 * math.sqrt(10 ** 0.15 - 1) * G_TOT / (2 * math.pi * C)
    assert centre == pytest.approx(F0, rel=1e-3)
    assert bandwidth == pytest.approx(expected, rel=1e-3)


def test_gain_at_centre(sweep):
    gain = measure.gain_db(sweep, cascade(sweep), 1.0, F0)
    assert gain == pytest.approx(40 * math.log10(G_D / G_TOT), abs=0.01)
    halved = measure.gain_db(sweep, cascade(sweep), 2.0, F0)
    assert gain - halved == pytest.approx(6.02, abs=0.01)


def test_image_rejection_known_value(sweep):
    wanted = cascade(sweep)
    image = cascade(-sweep)
    rejection = measure.image_rejection_db(sweep, [wanted], [image], F0)
    section = abs(G_TOT - 2j * G_T) / G_TOT
    assert rejection == pytest.approx(40 * math.log10(section), abs=0.02)


def test_image_rejection_sign(sweep):
    wanted, image = cascade(sweep), cascade(-sweep)
    assert measure.image_rejection_db(sweep, [image], [wanted], F0) < -20


def test_image_rejection_takes_the_worse_output_in_either_order(sweep):
    good = (cascade(sweep), cascade(-sweep))
    poor = (cascade(sweep), cascade(-sweep) * 3.0)
    first = measure.image_rejection_db(sweep, [good[0], poor[0]], [good[1], poor[1]], F0)
    second = measure.image_rejection_db(sweep, [poor[0], good[0]], [poor[1], good[1]], F0)
    expected = measure.image_rejection_db(sweep, [poor[0]], [poor[1]], F0)
    assert first == pytest.approx(expected) and second == pytest.approx(expected)
    assert expected < measure.image_rejection_db(sweep, [good[0]], [good[1]], F0) - 9


def test_supply_rejection_takes_the_worse_output_in_either_order(sweep):
    small = np.full(sweep.shape, 0.01 + 0j)
    large = np.full(sweep.shape, 0.1 + 0j)
    first = measure.supply_rejection_db(6.0, sweep, [small, large], 1.0, F0)
    second = measure.supply_rejection_db(6.0, sweep, [large, small], 1.0, F0)
    assert first == pytest.approx(26.0) and second == pytest.approx(26.0)


def test_band_outside_the_sweep_fails():
    freq = np.linspace(1.8e6, 2.2e6, 201)
    with pytest.raises(measure.MeasureError):
        measure.passband(freq, cascade(freq))


def test_value_outside_the_sweep_fails(sweep):
    with pytest.raises(measure.MeasureError):
        measure.value_at(sweep, cascade(sweep), 20e6)


# ---------------------------------------------------------------------------
# Time signals
# ---------------------------------------------------------------------------

def test_rising_edges_of_a_sine():
    time = np.linspace(0, 3e-6, 30001)
    signal = np.sin(2 * math.pi * 2e6 * time - 0.5)
    edges = measure.rising_edges(time, signal, 0.0)
    expected = (0.5 / (2 * math.pi) + np.arange(6)) / 2e6
    assert np.allclose(edges, expected[:len(edges)], atol=1e-10)
    assert len(edges) == 6


def test_rising_edge_is_not_a_falling_edge():
    time = np.linspace(0, 2e-6, 2001)
    falling = np.where(time < 1e-6, 1.2, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.first_rising(time, falling, 0.6)
    assert measure.first_rising(time, 1.2 - falling, 0.6) == pytest.approx(1e-6, abs=2e-9)


def test_first_rising_after_a_time():
    time = np.linspace(0, 4e-6, 4001)
    square = np.where(np.sin(2 * math.pi * 1e6 * time) > 0, 1.2, 0.0)
    assert measure.first_rising(time, square, 0.6, after=1.5e-6) == pytest.approx(2e-6, abs=2e-9)


def test_mean_of_a_ramp():
    time = np.linspace(0, 10e-6, 101)
    assert measure.mean_between(time, time * 1e5, 2e-6, 6e-6) == pytest.approx(0.4, rel=1e-9)


def test_mean_window_outside_the_run_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, time, 5e-6, 12e-6)


def test_code_from_levels():
    assert measure.code_from_levels([1.2, 0, 1.2, 0, 0, 1.2], 1.2) == 37
    assert measure.code_from_levels([0, 0, 0, 0, 0, 1.2], 1.2) == 32
    assert measure.code_from_levels([1.2, 0, 0, 0, 0, 0], 1.2) == 1


def test_code_from_a_level_in_between_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([1.2, 0.6, 0, 0, 0, 0], 1.2)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

LOOP_SWEEP = np.logspace(3, 10, 2801)


def three_poles(freq, gain, poles):
    return gain / np.prod([1 + 1j * freq / pole for pole in poles], axis=0)


def exact_margins(gain, poles):
    """Unity and -180 degree frequencies of a three-pole loop by bisection."""
    def solve(function, low, high):
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if function(middle) > 0 else (low, middle)
        return low
    magnitude = lambda f: gain / math.prod(math.hypot(1, f / pole) for pole in poles)
    lag = lambda f: sum(math.degrees(math.atan(f / pole)) for pole in poles)
    unity = solve(lambda f: magnitude(f) - 1, 1e3, 1e10)
    turn = solve(lambda f: 180 - lag(f), 1e3, 1e10)
    return 180 - lag(unity), -20 * math.log10(magnitude(turn)), unity


@pytest.mark.parametrize("gain, poles", [(100, (1e5, 10e6, 30e6)), (100, (1e5, 2e6, 3e6))])
def test_loop_margins_of_three_poles(gain, poles):
    margin, gain_margin, unity = measure.loop_margins(LOOP_SWEEP, three_poles(LOOP_SWEEP, gain, poles))
    expected = exact_margins(gain, poles)
    assert margin == pytest.approx(expected[0], abs=0.2)
    assert gain_margin == pytest.approx(expected[1], abs=0.05)
    assert unity == pytest.approx(expected[2], rel=2e-3)


def test_loop_crossing_past_minus_180_has_a_negative_margin():
    margin, gain_margin, _ = measure.loop_margins(LOOP_SWEEP, three_poles(LOOP_SWEEP, 100, (1e5, 2e6, 3e6)))
    assert margin < 0 and gain_margin < 0


def test_loop_margin_is_taken_at_the_last_unity_crossing():
    # one pole crossing unity near 3 MHz, then a resonance at 15 MHz that rises
    # above unity again: the margin is the resonance's, not the first crossing's
    resonance = lambda f: 1 / (1 - (f / 15e6) ** 2 + 1j * f / 15e6 / 10)
    loop = 30 / (1 + 1j * LOOP_SWEEP / 1e5) * resonance(LOOP_SWEEP)
    margin, _, unity = measure.loop_margins(LOOP_SWEEP, loop)
    assert unity > 15e6
    lag = math.degrees(math.atan(unity / 1e5)) + math.degrees(
        math.atan2(unity / 15e6 / 10, 1 - (unity / 15e6) ** 2))
    assert margin == pytest.approx(180 - lag, abs=0.5)
    assert margin < 10


def test_positive_feedback_at_dc_fails():
    with pytest.raises(measure.MeasureError, match="negative feedback"):
        measure.loop_margins(LOOP_SWEEP, -three_poles(LOOP_SWEEP, 100, (1e5, 10e6, 30e6)))


def test_loop_gain_below_unity_at_dc_fails():
    with pytest.raises(measure.MeasureError, match="negative feedback"):
        measure.loop_margins(LOOP_SWEEP, three_poles(LOOP_SWEEP, 0.5, (1e5, 10e6, 30e6)))


def test_loop_above_unity_at_the_end_of_the_sweep_fails():
    short = np.logspace(3, 6, 301)
    with pytest.raises(measure.MeasureError, match="end of the sweep"):
        measure.loop_margins(short, three_poles(short, 100, (1e5, 10e6, 30e6)))


def test_loop_that_never_turns_180_degrees_fails():
    with pytest.raises(measure.MeasureError, match="-180"):
        measure.loop_margins(LOOP_SWEEP, 100 / (1 + 1j * LOOP_SWEEP / 1e5))


def test_loop_of_another_length_fails():
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(LOOP_SWEEP, three_poles(LOOP_SWEEP, 100, (1e5, 10e6, 30e6))[:-1])


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def uneven_time(stop, points):
    steps = 1 + 0.8 * np.sin(np.arange(points))
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_tone_phasor_known_amplitude_and_phase():
    time = uneven_time(6e-6, 30000)
    signal = 0.3 * np.cos(2 * math.pi * 2e6 * time + 0.4) + 0.1 + 0.05 * np.cos(2 * math.pi * 4e6 * time)
    phasor = measure.tone_phasor(time, signal, 2e6, 2e-6, 4e-6)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)


def test_tone_phasor_of_a_sine_lags_by_90_degrees():
    time = np.linspace(0, 4e-6, 8001)
    phasor = measure.tone_phasor(time, np.sin(2 * math.pi * 2e6 * time), 2e6, 1e-6, 3e-6)
    assert abs(phasor) == pytest.approx(1.0, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-90.0, abs=0.1)


@pytest.mark.parametrize("start, stop", [(1e-6, 2.3e-6), (3e-6, 5e-6), (-1e-6, 1e-6)])
def test_tone_window_not_whole_periods_or_outside_the_run_fails(start, stop):
    time = np.linspace(0, 4e-6, 8001)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time, np.sin(2 * math.pi * 2e6 * time), 2e6, start, stop)


def test_tone_of_too_few_points_fails():
    time = np.linspace(0, 4e-6, 41)
    with pytest.raises(measure.MeasureError, match="20 points"):
        measure.tone_phasor(time, np.sin(2 * math.pi * 2e6 * time), 2e6, 1e-6, 3e-6)


def test_peak_to_peak_of_a_window():
    time = np.linspace(0, 4e-6, 4001)
    signal = 0.6 + 0.002 * np.sin(2 * math.pi * 10e6 * time) + 0.1 * (time > 3.5e-6)
    assert measure.peak_to_peak(time, signal, 1e-6, 3e-6) == pytest.approx(0.004, rel=1e-3)
    assert measure.peak_to_peak(time, signal, 3e-6, 4e-6) == pytest.approx(0.104, rel=1e-3)


def test_peak_to_peak_outside_the_run_fails():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, np.zeros_like(time), 3e-6, 5e-6)


# ---------------------------------------------------------------------------
# Oscillator envelope
# ---------------------------------------------------------------------------

def test_envelope_of_a_quadrature_pair():
    time = np.linspace(0, 1e-6, 1001)
    amplitude = 0.03 * (1 + time / 1e-6)
    phase = 2 * math.pi * 2e6 * time
    found = measure.envelope(time, amplitude * np.cos(phase), amplitude * np.sin(phase))
    assert np.allclose(found, amplitude)


def test_settle_time_of_a_first_order_rise():
    time = np.linspace(0, 20e-6, 20001)
    amplitude = 0.03 * (1 - np.exp(-time / 1e-6))
    assert measure.settle_time(time, amplitude, 0.0, 20e-6) == pytest.approx(1e-6 * math.log(10), rel=0.01)


def test_overshoot_of_a_second_order_step():
    zeta, omega = 0.4, 2 * math.pi * 200e3
    time = np.linspace(0, 40e-6, 40001)
    damped = omega * math.sqrt(1 - zeta ** 2)
    step = 1 - np.exp(-zeta * omega * time) * (np.cos(damped * time)
                                                + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * time))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert measure.overshoot_pct(time, 0.03 * step, 0.0, 40e-6) == pytest.approx(expected, rel=0.01)


def test_no_oscillation_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, np.zeros_like(time), 0.0, 10e-6)


def test_unsettled_amplitude_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.01 + 0.01 * (time > 9.5e-6), 0.0, 10e-6)


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def test_read_complex_case():
    freq, (trace,) = measure.read_complex(CASES / "complex_one_trace.dat", 1)
    assert list(freq) == [1e6, 2e6, 3e6]
    assert trace[1] == pytest.approx(0.7 + 0.2j)


@pytest.mark.parametrize("name", ["complex_garbled.dat", "complex_short_row.dat", "complex_nan.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_complex(CASES / name, 1)


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_real(CASES / "no_such_file.dat", 1)


def test_wrong_trace_count_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_complex(CASES / "complex_one_trace.dat", 2)
    time, (signal,) = measure.read_real(CASES / "real_two_rows.dat", 1)
    assert signal[-1] == 1.2


def test_failure_lines_of_an_ngspice_log():
    log = "Doing analysis\nError: no such vector v(en)\nWarning: harmless\ntran simulation(s) aborted\ndone"
    assert measure.failure_lines(log) == ["Error: no such vector v(en)", "tran simulation(s) aborted"]
    assert measure.failure_lines("Doing analysis\nNo. of Data Rows : 12\n") == []


def test_unsolved_operating_point_of_an_ngspice_log():
    log = ("Warning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\n")
    assert measure.unsolved_op_lines(log) == ["Note: Transient op started"]
    solved = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert measure.unsolved_op_lines(solved) == []
    assert measure.failure_lines(log) == []
