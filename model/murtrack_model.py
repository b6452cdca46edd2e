# ---------------------------------------------------------------------------
# murtrack_model.py  behavioural model of the filter and its calibration
# ---------------------------------------------------------------------------
# Conductances are the current into one side of a node pair over the
# differential voltage of the pair, as in the plan's budgets. A node pair
# with floating capacitor and node capacitances has the admittance
# Y = G + j w C; the crossed g_t of a complex section couples its I and Q
# pairs, so that the section resonates at f0 = g_t / (2 pi C), its -3 dB
# band is 1 / (pi R_tot C) = G / (pi C) and its gain at f0 is g_d R_tot.
import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE = 32e6
PERIODS = 8
SETTLE_CYCLES = 160
WAIT_PERIODS = 2
COUNT_MAX = 511
TOP_CODE = 63


# ---------------------------------------------------------------------------
# Complex section
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Section:
    """One complex section at one code.

    g_i, g_q: conductance of the I and Q pairs (g_r + G_out - g_b)
    c_i, c_q: differential capacitance of each pair, floating capacitor,
              half the node capacitances, device and wiring capacitance
    k_iq: current into I per volt on Q; k_qi: into Q per volt on I
          (the crossed g_t: k_qi = g_t, k_iq = -g_t)
    g_d: input transconductance
    """
    g_i: float
    g_q: float
    c_i: float
    c_q: float
    k_iq: complex
    k_qi: complex
    g_d: complex

    @property
    def g_t(self):
        return (abs(self.k_iq) + abs(self.k_qi)) / 2

    @property
    def f0(self):
        """Natural frequency g_t / (2 pi C)."""
        return self.g_t / (2 * math.pi * math.sqrt(self.c_i * self.c_q))

    @property
    def bandwidth(self):
        """-3 dB band of one section, 1 / (pi R_tot C) = G / (pi C)."""
        return (self.g_i + self.g_q) / 2 / (math.pi * math.sqrt(self.c_i * self.c_q))

    @property
    def gain(self):
        """Gain at f0, g_d R_tot."""
        return abs(self.g_d) * 2 / (self.g_i + self.g_q)


def respond(section, freq, x_i, x_q):
    """Differential outputs (V_I, V_Q) of a section driven by (X_I, X_Q).

    Currents into each pair sum to zero:
        -Y_I V_I + k_iq V_Q + g_d X_I = 0
        -Y_Q V_Q + k_qi V_I + g_d X_Q = 0
    """
    y_i = section.g_i + 2j * math.pi * freq * section.c_i
    y_q = section.g_q + 2j * math.pi * freq * section.c_q
    det = y_i * y_q - section.k_iq * section.k_qi
    v_i = section.g_d * (y_q * x_i + section.k_iq * x_q) / det
    v_q = section.g_d * (y_i * x_q + section.k_qi * x_i) / det
    return v_i, v_q


def cascade(sections, freq, image=False):
    """Outputs of the cascade for a unit quadrature input: Q lags I by
    90 degrees for the wanted band (the bench's source), leads for the image."""
    x_i = np.ones_like(freq, dtype=complex)
    x_q = (1j if image else -1j) * np.ones_like(freq, dtype=complex)
    for section in sections:
        x_i, x_q = respond(section, freq, x_i, x_q)
    return x_i, x_q


def passband(freq, response):
    """-3 dB edges around the peak of |response| on a fine grid."""
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(freq) - 1):
        raise ValueError("the response peaks at the end of the sweep")
    level = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if not len(below) or not len(above):
        raise ValueError("the response does not fall 3 dB on both sides")
    lo, hi = below[-1], peak + above[0]
    f_low = np.interp(level, magnitude[lo:lo + 2], freq[lo:lo + 2])
    f_high = np.interp(level, magnitude[hi - 1:hi + 1][::-1], freq[hi - 1:hi + 1][::-1])
    return f_low, f_high


@dataclass(frozen=True)
class Response:
    fc: float
    bw: float
    gain_db: float
    irr_db: float


def filter_response(sections, centre=2.0e6):
    """Centre (mean of the -3 dB edges), band, gain and image rejection at +-centre."""
    freq = np.linspace(0.5e6, 4.0e6, 3501)
    wanted_i, wanted_q = cascade(sections, freq)
    f_low, f_high = passband(freq, wanted_i)
    at = np.array([centre])
    plus = cascade(sections, at)
    minus = cascade(sections, at, image=True)
    rejection = min(20 * math.log10(abs(p[0]) / abs(m[0])) for p, m in zip(plus, minus))
    return Response(fc=(f_low + f_high) / 2, bw=f_high - f_low,
                    gain_db=20 * math.log10(abs(plus[0][0])), irr_db=rejection)


def input_noise(sections, noise_conductances, temperature, centre=2.0e6):
    """Input noise density in V/rtHz at the centre, against the quadrature gain.

    Each conductance g of a pair is a noise current of 4 k T g into one side
    over the differential voltage (excess noise factor one); the noise of
    each pair of each section goes to the I output through the cascade."""
    at = np.array([centre])
    four_kt = 4 * BOLTZMANN * (temperature + 273.15)
    gain = abs(cascade(sections, at)[0][0])
    total = 0.0
    for k, noise_g in enumerate(noise_conductances):
        rest = sections[k + 1:]
        for x_i, x_q in ((1.0, 0.0), (0.0, 1.0)):
            # a unit current into one pair is a voltage 1/g_d at its input
            drive = respond(replace(sections[k], g_d=1.0), at, np.array([x_i]), np.array([x_q]))
            for section in rest:
                drive = respond(section, at, *drive)
            total += four_kt * noise_g * abs(drive[0][0]) ** 2
    return math.sqrt(total) / gain


# ---------------------------------------------------------------------------
# Replica and its envelope
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Replica:
    """The replica at one code: its section closed on itself.

    c_i, c_q, k_iq, k_qi as for a section; g_top: net small-signal
    conductance with the g_b trim at its top (negative: it can grow)."""
    c_i: float
    c_q: float
    k_iq: complex
    k_qi: complex
    g_top: float

    @property
    def frequency(self):
        """Oscillation with the net conductance held at zero by the loop."""
        g_t = math.sqrt(abs(self.k_iq * self.k_qi))
        return g_t / (2 * math.pi * math.sqrt(self.c_i * self.c_q))


def held_amplitude(amplitudes, net_conductance, set_point):
    """Amplitude that the replica holds: the loop's set-point, or less where
    the trim at its top cannot reach it (the describing function of the net
    conductance crosses zero below the set-point), or zero with no excess."""
    growing = net_conductance < 0
    if not growing[0]:
        return 0.0
    if growing.all():
        return set_point
    k = int(np.argmin(growing))
    a0, a1 = amplitudes[k - 1], amplitudes[k]
    g0, g1 = net_conductance[k - 1], net_conductance[k]
    return float(min(set_point, a0 + (a1 - a0) * g0 / (g0 - g1)))


def envelope_after(start, held, small_signal, capacitance, duration):
    """Envelope after `duration` at one code: it moves toward the held
    amplitude, or decays as exp(-G t / C) when there is no excess."""
    if held <= 0:
        return start * math.exp(-max(small_signal, 0.0) * duration / capacitance)
    rate = abs(small_signal) / capacitance
    if start >= held:
        return held
    # growth of a small-signal exponential, limited at the held level
    return min(held, start * math.exp(rate * duration))


# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

def count(frequency, phase):
    """CLK_REF cycles over PERIODS replica periods, the window's start at
    `phase` (0 to 1) of a reference cycle; saturates as the counter does."""
    if frequency <= 0:
        return COUNT_MAX
    return min(COUNT_MAX, int(math.floor(PERIODS * REFERENCE / frequency + phase)))


@dataclass
class Calibration:
    code: int
    cal_err: bool
    trials: list


def search(frequency_of, target, phases, counts_edge=lambda code, duration: True):
    """mt_cal's search: six trial bits from 32 down, a bit kept when the count
    is above TARGET (the replica slow), then the last trial code's neighbour
    on the side of the result, the one nearer TARGET held (a tie keeps the
    lower code). `counts_edge(code, duration)` is False where the replica
    has no edges left to count at that code: the watchdog then ends the
    search with CAL_ERR at that code. `phases` yields one count phase a trial."""
    code, trials = 32, []
    for bit in (32, 16, 8, 4, 2, 1):
        frequency = frequency_of(code)
        # time at this code: the settle before the first count, then two
        # periods of wait and the counted periods
        duration = (WAIT_PERIODS + PERIODS) / frequency + (SETTLE_CYCLES / REFERENCE if bit == 32 else 0)
        if not counts_edge(code, duration):
            return Calibration(code, True, trials)
        n = count(frequency, next(phases))
        trials.append((code, n))
        slow = n > target
        kept = code if slow else code & ~bit
        code = kept | (bit >> 1)
    # the last trial's neighbour
    last, last_count = trials[-1]
    neighbour = last + 1 if last_count > target else last - 1
    if neighbour > TOP_CODE:
        return Calibration(last, True, trials)
    frequency = frequency_of(neighbour)
    duration = (WAIT_PERIODS + PERIODS) / frequency
    if not counts_edge(neighbour, duration):
        return Calibration(neighbour, True, trials)
    n = count(frequency, next(phases))
    trials.append((neighbour, n))
    miss_last, miss = abs(last_count - target), abs(n - target)
    if miss < miss_last or (miss == miss_last and neighbour < last):
        held = neighbour
    else:
        held = last
    return Calibration(held, held in (0, TOP_CODE), trials)
