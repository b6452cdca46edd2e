# ---------------------------------------------------------------------------
# test_startup_post.py  start-up figures from synthetic replica envelopes
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

import post_script

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "startup_post.py"
VDD = 1.2


def write_run(folder, amplitude):
    """startup.dat as the deck writes it: five real vectors, each with time."""
    time = np.arange(0, 74e-6, 2e-9)
    phase = 2 * math.pi * 2e6 * time
    envelope = amplitude(time)
    osc_en = np.where(time > 1.0315e-6, VDD, 0.0)
    clock = np.where(np.sin(phase) > 0, VDD, 0.0) * (time > 2.1e-6)
    columns = [envelope * np.cos(phase), envelope * np.sin(phase), osc_en, clock, np.full(time.shape, 0.6)]
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "startup.dat", rows)


def run(folder):
    return post_script.run(SCRIPT, {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"})


def test_first_order_start_and_step_overshoot(tmp_path):
    def amplitude(time):
        rise = 0.03 * (1 - np.exp(-np.clip(time - 2.1e-6, 0, None) / 1e-6))
        bump = 0.006 * np.exp(-np.clip(time - 34e-6, 0, None) / 1e-6) * (time > 34e-6)
        return rise + bump

    write_run(tmp_path, amplitude)
    code, figures = run(tmp_path)
    assert code == 0
    expected = 2.1 - 1.0315 + math.log(10)
    assert figures["start_us"] == pytest.approx(expected, abs=0.02)
    assert figures["overshoot_step_60_63_pct"] == pytest.approx(20.0, rel=0.02)
    assert figures["overshoot_pct"] == pytest.approx(20.0, rel=0.02)
    assert figures["amplitude_start_mv"] == pytest.approx(30.0, rel=0.01)


def test_quiet_replica_reports_no_start(tmp_path):
    write_run(tmp_path, lambda time: np.full(time.shape, 1e-5))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["oscillating"] == 0
    assert figures["start_us"] > 10
    assert "overshoot_pct" not in figures


def test_missing_data_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_data_fails(tmp_path):
    (tmp_path / "startup.dat").write_text("0 0 0 0\n1e-9 x 1e-9 0\n")
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_startup_deck_shunts_every_node_before_its_transient():
    # design note 27: without 1e-12 S on every node the initial operating point
    # at ss_cold fell back to a transient one
    deck = (SCRIPT.parent / "startup.sp").read_text()
    control = deck[deck.index(".control"):]
    assert "option rshunt=1e12" in control
    assert control.index("option rshunt=1e12") < control.index("\ntran ")
