# ---------------------------------------------------------------------------
# test_system.py  known answers for the system bench's netlist and probes
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import system  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def instances(text):
    return [line.split()[0].upper() for line in text.splitlines() if line[:1].lower() == "x"]


# ---------------------------------------------------------------------------
# Calibration deck of a mismatch sample
# ---------------------------------------------------------------------------

def test_calibration_deck_keeps_every_instance_but_section_two():
    text = (ROOT / "spice/murtrack.spice").read_text()
    whole = instances(text)
    derived = system.without_section_two(text)
    assert whole[-1] == "XS2"
    assert instances(derived) == whole[:-1]
    assert derived.startswith(".subckt murtrack_cal ")
    pins = " ".join(line.lstrip("+") for line in derived.splitlines()[:1]).split()[2:]
    assert "OUTP_I" not in pins and "VCM" in pins and "IREF" in pins
    assert derived.rstrip().endswith(".ends murtrack_cal")


def test_section_two_ahead_of_other_instances_fails():
    with pytest.raises(measure.MeasureError, match="last instance"):
        system.without_section_two((CASES / "murtrack_section_two_first.spice").read_text())


def test_missing_murtrack_fails():
    with pytest.raises(measure.MeasureError, match="no .subckt murtrack"):
        system.without_section_two("* nothing\n.subckt other A B\n.ends\n")


# ---------------------------------------------------------------------------
# Tail probes
# ---------------------------------------------------------------------------

def test_schematic_core_is_probed_by_hierarchy():
    nets = system.section_one_nets("* cells\n.subckt mt_gm A B\n.ends\n")
    assert nets[0] == "xcore.xf.xi.td" and nets[-1] == "xcore.xf.xq.tb" and len(nets) == 8


def test_flat_core_is_probed_by_its_net_names():
    nets = system.section_one_nets((CASES / "mt_core_flat.spice").read_text())
    assert nets == ["xcore.xf_xi_td", "xcore.xf_xi_tt", "xcore.xf_xi_tr", "xcore.xf_xi_tb",
                    "xcore.xf_xq_td", "xcore.xf_xq_tt", "xcore.xf_xq_tr", "xcore.xf_xq_tb"]


def test_flat_core_without_a_tail_net_fails():
    text = (CASES / "mt_core_flat.spice").read_text().replace("xf_xq_TB", "n17")
    with pytest.raises(measure.MeasureError, match="xf.xq.tb"):
        system.section_one_nets(text)


def margins_file(tmp_path, second, first):
    """second: 8 (vds, vdss) pairs of section 2; first: 8 drain voltages of section 1."""
    lines = [f"@n.x{n}[vds] = {vds:.6e}\n@n.x{n}[vdss] = {vdss:.6e}" for n, (vds, vdss) in enumerate(second)]
    lines += [f"v(x{n}) = {vds:.6e}" for n, vds in enumerate(first)]
    path = tmp_path / "margins.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tail_margin_known_answer(tmp_path):
    second = [(0.30, 0.10)] * 8
    first = [0.30] * 8
    assert system.tail_margin(margins_file(tmp_path, second, first)) == pytest.approx(200.0)


def test_tail_margin_takes_the_worse_section_in_either_order(tmp_path):
    second = [(0.30, 0.10)] * 7 + [(0.15, 0.10)]
    first = [0.30] * 8
    assert system.tail_margin(margins_file(tmp_path, second, first)) == pytest.approx(50.0)
    first = [0.30] * 7 + [0.09]
    second = [(0.30, 0.10)] * 8
    assert system.tail_margin(margins_file(tmp_path, second, first)) == pytest.approx(-10.0)


def test_tail_margin_of_a_garbled_file_fails(tmp_path):
    path = margins_file(tmp_path, [(0.3, 0.1)] * 8, [0.3] * 8)
    path.write_text(path.read_text().replace("3.000000e-01", "nonsense", 1))
    with pytest.raises(measure.MeasureError, match="unreadable"):
        system.tail_margin(path)


def test_tail_margin_with_a_value_missing_fails(tmp_path):
    path = margins_file(tmp_path, [(0.3, 0.1)] * 8, [0.3] * 7)
    with pytest.raises(measure.MeasureError, match="not 24"):
        system.tail_margin(path)


def test_idle_current_known_answer():
    # 2 mA while the replica runs, 0.5 mA from 0.6 us after DONE at 10 us
    time = np.linspace(0, 14e-6, 14001)
    supply = np.where(time < 10.6e-6, -2e-3, -0.5e-3)
    assert system.idle_current_ma(time, supply, 10e-6) == pytest.approx(0.5, rel=1e-3)


def test_idle_current_without_its_window_fails():
    time = np.linspace(0, 12e-6, 1201)
    with pytest.raises(measure.MeasureError):
        system.idle_current_ma(time, np.full_like(time, -1e-3), 10e-6)


# ---------------------------------------------------------------------------
# Small-signal decks
# ---------------------------------------------------------------------------

def test_small_signal_decks_shunt_every_node_before_their_operating_point(tmp_path, monkeypatch):
    # design note 27: the operating point with the replica powered down needs
    # the 1e-12 S floor of gmin stepping in every solve
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "mt_core_flat.spice"))
    decks = {}

    def capture(folder, name, text, small_signal=False):
        decks[name] = (text, small_signal)
        if name == "supply":
            raise measure.MeasureError("captured")

    monkeypatch.setattr(system, "ngspice", capture)
    with pytest.raises(measure.MeasureError, match="captured"):
        system.frequency_runs(tmp_path, 22)
    assert set(decks) == {"ac", "supply"}
    for name, first in (("ac", "\nop\n"), ("supply", "\nnoise ")):
        text, small_signal = decks[name]
        assert small_signal
        control = text[text.index(".control"):]
        assert system.OP_SHUNT in control
        assert control.index(system.OP_SHUNT) < control.index(first)


# ---------------------------------------------------------------------------
# Tones at the calibrated code
# ---------------------------------------------------------------------------

def tone_run(gain_i, gain_q, section_swing=0.0, output_swing=0.0, phase=0.3):
    """Traces of one transient: section-1 pins with a common-mode ripple of
    `section_swing` peak to peak at 10 MHz, outputs carrying gain_i and
    gain_q times the differential source amplitude on I and Q."""
    time = np.linspace(0, 6e-6, 24001)
    omega = 2 * np.pi * system.CENTRE
    ripple = lambda swing: 0.6 + swing / 2 * np.sin(2 * np.pi * 10e6 * time)
    differential = 2 * system.TONE
    traces = {}
    for pins, gain, shift in ((system.SECTION_ONE[:2], 1.0, 0), (system.SECTION_ONE[2:], 1.0, -np.pi / 2)):
        half = gain * differential / 2 * np.sin(omega * time + shift)
        traces[pins[0]], traces[pins[1]] = ripple(section_swing) + half, ripple(section_swing) - half
    for pins, gain, shift in ((system.OUTPUTS[:2], gain_i, phase), (system.OUTPUTS[2:], gain_q, phase - np.pi / 2)):
        half = gain * differential / 2 * np.sin(omega * time + shift)
        traces[pins[0]], traces[pins[1]] = ripple(output_swing) + half, ripple(output_swing) - half
    return time, traces


def test_tone_figures_known_answer():
    figures = system.tone_figures({"tones": tone_run(2.0, 1.9, section_swing=0.3e-3, output_swing=0.1e-3),
                                   "image": tone_run(0.1, 0.05)})
    assert figures["tone_gain_db"] == pytest.approx(20 * np.log10(2.0), abs=0.01)
    assert figures["tone_image_gain_db"] == pytest.approx(20 * np.log10(0.1), abs=0.01)
    assert figures["tone_irr_db"] == pytest.approx(20 * np.log10(2.0 / 0.1), abs=0.01)
    assert figures["cm_swing_mv"] == pytest.approx(0.3, rel=0.01)
    assert figures["out_cm_swing_mv"] == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("image_i, image_q", [(0.1, 0.05), (0.05, 0.1)])
def test_tone_rejection_takes_the_worse_output_in_either_order(image_i, image_q):
    figures = system.tone_figures({"tones": tone_run(2.0, 2.0), "image": tone_run(image_i, image_q)})
    assert figures["tone_irr_db"] == pytest.approx(20 * np.log10(2.0 / 0.1), abs=0.01)


@pytest.mark.parametrize("swings", [(0.2e-3, 0.5e-3), (0.5e-3, 0.2e-3)])
def test_common_mode_swing_takes_the_worse_run_in_either_order(swings):
    figures = system.tone_figures({"tones": tone_run(2.0, 2.0, section_swing=swings[0]),
                                   "image": tone_run(0.1, 0.1, section_swing=swings[1])})
    assert figures["cm_swing_mv"] == pytest.approx(0.5, rel=0.01)


def test_tone_run_ending_before_its_window_fails():
    time, traces = tone_run(2.0, 2.0)
    short = time < 5e-6
    cut = (time[short], {name: trace[short] for name, trace in traces.items()})
    with pytest.raises(measure.MeasureError):
        system.tone_figures({"tones": cut, "image": tone_run(0.1, 0.1)})


def test_tone_sources_start_at_rest_with_q_a_quarter_period_late_or_three():
    wanted, image = system.tone_sources(False), system.tone_sources(True)
    period = 1 / system.CENTRE
    for text, delay in ((wanted, 0.25 * period), (image, 0.75 * period)):
        lines = {line.split()[0]: line for line in text.splitlines()}
        for name in ("VTPQ", "VTNQ"):
            assert f" {delay:g} 0 0)" in lines[name]
        for name in ("VTPI", "VTNI"):
            assert f"{system.CENTRE:g} 0 0 0)" in lines[name]
        assert f"sin(0 {system.TONE:g} " in lines["VTPI"] and f"sin(0 {-system.TONE:g} " in lines["VTNI"]


# ---------------------------------------------------------------------------
# Replica common mode during the last count
# ---------------------------------------------------------------------------

def replica_pairs(ripple_i, ripple_q, vdd=1.2):
    """OSC_EN falling at 20 us, replica outputs at 0.65 V oscillating 30 mV
    differential with a 10 MHz common-mode ripple of the given peak to peak,
    then clamped to VSS."""
    time = np.linspace(0, 21e-6, 42001)
    osc_en = np.where(time < 20e-6, vdd, 0.0)
    differential = 0.015 * np.sin(2 * np.pi * 2e6 * time)
    pairs = []
    for ripple in (ripple_i, ripple_q):
        common = np.where(time < 20e-6, 0.65 + ripple / 2 * np.sin(2 * np.pi * 10e6 * time), 0.0)
        pairs.append((common + differential, common - differential))
    return time, osc_en, pairs


def test_replica_common_mode_known_answer():
    time, osc_en, pairs = replica_pairs(2e-3, 1e-3)
    assert system.replica_cm_swing_mv(time, osc_en, pairs, 1.2, 2e-6) == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("ripples", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_replica_common_mode_takes_the_worse_pair_in_either_order(ripples):
    time, osc_en, pairs = replica_pairs(*ripples)
    assert system.replica_cm_swing_mv(time, osc_en, pairs, 1.2, 2e-6) == pytest.approx(3.0, rel=0.01)


def test_replica_common_mode_leaves_out_the_power_down():
    time, osc_en, pairs = replica_pairs(2e-3, 2e-3)
    found = system.replica_cm_swing_mv(time, osc_en, pairs, 1.2, 2e-6)
    assert found < 2.1


def test_replica_common_mode_without_power_down_fails():
    time, _, pairs = replica_pairs(2e-3, 2e-3)
    with pytest.raises(measure.MeasureError):
        system.replica_cm_swing_mv(time, np.full_like(time, 1.2), pairs, 1.2, 2e-6)


def test_tone_runs_keep_the_files_of_the_small_signal_runs(tmp_path, monkeypatch):
    # the AC runs leave wanted.dat and image.dat in the run folder for the plots
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "mt_core_flat.spice"))
    written = []

    def capture(folder, name, text, small_signal=False):
        written.append((name, text))
        raise measure.MeasureError("captured")

    monkeypatch.setattr(system, "ngspice", capture)
    for image in (False, True):
        with pytest.raises(measure.MeasureError, match="captured"):
            system.tone_run(tmp_path, 22, image)
    names = [name for name, _ in written]
    assert len(set(names)) == 2 and not set(names) & {"ac", "supply", "cal", "wanted", "image"}
    for name, text in written:
        assert f"wrdata {name}.dat " in text
        assert "wrdata wanted.dat" not in text and "wrdata image.dat" not in text
