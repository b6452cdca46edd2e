# ---------------------------------------------------------------------------
# test_model.py  known answers of the model and its block readers
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import murtrack_model as mm  # noqa: E402

CASES = ROOT / "tests/cases/model"


def section(g_t=126e-6, c=10e-12, g=46e-6, g_d=65e-6):
    return mm.Section(g_i=g, g_q=g, c_i=c, c_q=c, k_iq=-g_t, k_qi=g_t, g_d=g_d)


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

def test_section_equations():
    s = section()
    assert s.f0 == pytest.approx(126e-6 / (2 * math.pi * 10e-12))
    assert s.bandwidth == pytest.approx(46e-6 / (math.pi * 10e-12))
    assert s.gain == pytest.approx(65 / 46)


def test_one_section_response_meets_its_equations():
    s = section()
    response = mm.filter_response([s], centre=s.f0)
    assert response.fc == pytest.approx(s.f0, rel=2e-3)
    assert response.bw == pytest.approx(s.bandwidth, rel=2e-3)
    assert response.gain_db == pytest.approx(20 * math.log10(s.gain), abs=0.01)
    # ideal image rejection of one section: |G - j 2 g_t| / G at -f0
    assert response.irr_db == pytest.approx(20 * math.log10(abs(46 - 2j * 126) / 46), abs=0.05)


def test_swapped_coupling_moves_the_band_to_the_image():
    s = section()
    swapped = mm.Section(g_i=s.g_i, g_q=s.g_q, c_i=s.c_i, c_q=s.c_q, k_iq=s.k_qi, k_qi=s.k_iq, g_d=s.g_d)
    at = np.array([s.f0])
    assert abs(mm.cascade([swapped], at)[0][0]) < abs(mm.cascade([swapped], at, image=True)[0][0]) / 5


def test_cascade_of_two_narrows_the_band():
    s = section()
    one = mm.filter_response([s])
    two = mm.filter_response([s, s])
    assert two.fc == pytest.approx(one.fc, rel=2e-3)
    assert two.bw == pytest.approx(one.bw * math.sqrt(math.sqrt(2) - 1), rel=0.02)
    assert two.gain_db == pytest.approx(2 * one.gain_db, abs=0.05)


def test_response_without_a_peak_fails():
    with pytest.raises(ValueError):
        mm.passband(np.linspace(1, 2, 11), np.linspace(1, 2, 11))


def test_noise_of_one_conductance():
    # a unit current into the I pair gives V_I = Y / (Y^2 + g_t^2), into the
    # Q pair -g_t / (Y^2 + g_t^2); the quadrature gain at f0 is g_d / G
    s = section()
    g, g_t, g_d = 46e-6, 126e-6, 65e-6
    noise = mm.input_noise([s], [100e-6], 27, centre=s.f0)
    four_kt = 4 * mm.BOLTZMANN * 300.15
    expected = math.sqrt(four_kt * 100e-6 * (g * g + 2 * g_t * g_t) / (g * g + 4 * g_t * g_t)) / g_d
    assert noise == pytest.approx(expected, rel=1e-3)


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def linear(code):
    return 1.0e6 + code * 0.02e6


def test_count_known_answer_and_saturation():
    assert mm.count(2.0e6, 0.5) == 128
    assert mm.count(2.0e6 * 128 / 131, 0.5) == 131
    assert mm.count(0.1e6, 0.5) == mm.COUNT_MAX


def test_search_finds_the_code_nearest_target():
    result = mm.search(linear, 131, iter([0.5] * 8))
    counts = {c: mm.count(linear(c), 0.5) for c in range(64)}
    best = min(abs(n - 131) for n in counts.values())
    assert not result.cal_err
    assert abs(counts[result.code] - 131) == best
    assert result.code == 48


def test_search_tie_keeps_the_lower_code():
    # the count falls by 2 a code: code 40 reads 132 and 41 reads 130,
    # equally far from TARGET 131
    def frequency(code):
        return mm.PERIODS * mm.REFERENCE / (2 * (106 - code) + 0.5)
    result = mm.search(frequency, 131, iter([0.0] * 8))
    assert result.trials[-2:] == [(41, 130), (40, 132)]
    assert result.code == 40 and not result.cal_err


def test_search_ends_with_cal_err_at_the_range_ends():
    assert mm.search(lambda code: 1e6, 131, iter([0.5] * 8)).code == 63
    assert mm.search(lambda code: 1e6, 131, iter([0.5] * 8)).cal_err
    fast = mm.search(lambda code: 5e6, 131, iter([0.5] * 8))
    assert fast.code == 0 and fast.cal_err


def test_search_stops_where_the_replica_has_no_edges():
    result = mm.search(linear, 131, iter([0.5] * 8), counts_edge=lambda code, duration: code < 48)
    assert result.cal_err and result.code == 48


# ---------------------------------------------------------------------------
# Replica envelope
# ---------------------------------------------------------------------------

def test_held_amplitude():
    amplitudes = np.linspace(1e-3, 0.1, 100)
    net = -20e-6 + 1e-3 * amplitudes        # crosses zero at 20 mV
    assert mm.held_amplitude(amplitudes, net, 0.03) == pytest.approx(0.02, rel=1e-3)
    assert mm.held_amplitude(amplitudes, net, 0.01) == pytest.approx(0.01)
    assert mm.held_amplitude(amplitudes, -net, 0.03) == 0.0
    assert mm.held_amplitude(amplitudes, np.full(100, -1e-6), 0.03) == 0.03


def test_envelope_decays_as_exp_minus_g_t_over_c():
    assert mm.envelope_after(0.02, 0.0, 2e-6, 10e-12, 5e-6) == pytest.approx(0.02 * math.exp(-1.0))
    assert mm.envelope_after(0.02, 0.03, -20e-6, 10e-12, 5e-6) == pytest.approx(0.03)


def test_replica_frequency():
    replica = mm.Replica(c_i=10e-12, c_q=10e-12, k_iq=-126e-6, k_qi=126e-6, g_top=-5e-6)
    assert replica.frequency == pytest.approx(126e-6 / (2 * math.pi * 10e-12))


def test_describing_function_of_linear_and_cubic_currents():
    v = np.linspace(-0.15, 0.15, 121)
    amplitudes = np.array([0.01, 0.05, 0.1])
    assert blocks.describing_function(v, 3e-5 * v, amplitudes) == pytest.approx([3e-5] * 3, rel=1e-3)
    cubic = blocks.describing_function(v, -3e-5 * v + 2e-3 * v ** 3, amplitudes)
    assert cubic == pytest.approx(-3e-5 + 0.75 * 2e-3 * amplitudes ** 2, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        blocks.describing_function(v, v, np.array([0.2]))


# ---------------------------------------------------------------------------
# Block readers
# ---------------------------------------------------------------------------

def test_parabolic_interpolation_is_exact_on_a_parabola():
    grid = (0, 4, 8, 16, 24)
    values = [3 + 2 * g - 0.1 * g * g for g in grid]
    assert model.parabolic(grid, values, 11) == pytest.approx(3 + 22 - 12.1)
    assert model.parabolic(grid, values, 0) == pytest.approx(3)


def test_crossing():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert blocks.crossing(x, np.array([0.0, 0.2, 1.0, 1.2]), 0.6) == pytest.approx(1.5)
    assert blocks.crossing(x, np.array([1.2, 1.0, 0.2, 0.0]), 0.6) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        blocks.crossing(x, np.zeros(4), 0.6)


def test_mismatch_header_names_the_kit_variants():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = (CASES / "header.spice").read_text().replace("MODELS", str(models))
    out = blocks.mismatch_header(header, 7)
    assert f".lib {models}/cornerMOSlv.lib mos_ss_mismatch" in out
    assert f".lib {models}/cornerCAP.lib cap_wcs_mismatch" in out
    # the diode library has no mismatch variant
    assert f".lib {models}/cornerDIO.lib dio_ss\n" in out
    assert "seed=7" in out and "seed=1 " not in out


def test_mismatch_header_without_a_corner_library_fails():
    header = (CASES / "header.spice").read_text().replace("MODELS", "/nokit/models")
    with pytest.raises(measure.MeasureError):
        blocks.mismatch_header(header, 7)


def test_couplings_of_a_swapped_pair_fail():
    currents = {(pair, node): np.array([0j]) for pair, nodes in blocks.PAIRS.items() for node in nodes}
    run = dict(currents)
    # 1 V on M_I: the source gives 50 uS into the pair, the Q pair's source
    # takes 126 uS from M_PQ (the circuit drives it in) and gives it to M_NQ
    run[("M", "M_PI")], run[("M", "M_NI")] = np.array([25e-6 + 0j]), np.array([-25e-6 + 0j])
    run[("M", "M_PQ")], run[("M", "M_NQ")] = np.array([-63e-6 + 0j]), np.array([63e-6 + 0j])
    p = blocks.couplings({"m_i": run})
    assert p["y1"][0] == pytest.approx(25e-6)
    assert p["k1"][0] == pytest.approx(63e-6)
    run[("M", "M_PQ")], run[("M", "M_NQ")] = np.array([63e-6 + 0j]), np.array([-63e-6 + 0j])
    with pytest.raises(measure.MeasureError):
        blocks.couplings({"m_i": run})


def test_printed_values_must_all_read():
    with pytest.raises(measure.MeasureError):
        blocks.read_printed(CASES / "loads_garbled.txt", 1)
    assert blocks.read_printed(CASES / "loads.txt", 1) == [pytest.approx(6.5e-4)]
    with pytest.raises(measure.MeasureError):
        blocks.read_printed(CASES / "loads.txt", 2)
