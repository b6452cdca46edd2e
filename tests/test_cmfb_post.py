# ---------------------------------------------------------------------------
# test_cmfb_post.py  common-mode margins from synthetic loop gains
# ---------------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import post_script

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cmfb_post.py"
FREQ = np.logspace(0, 9, 901)


def loop(second_pole):
    """Gain 30, poles at 300 kHz, `second_pole` and 200 MHz."""
    return 30 / ((1 + 1j * FREQ / 300e3) * (1 + 1j * FREQ / second_pole) * (1 + 1j * FREQ / 200e6))


def margin_of(second_pole):
    """Phase margin of loop(second_pole) by bisection on |T| = 1."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = 30 / math.prod(math.hypot(1, middle / pole) for pole in (300e3, second_pole, 200e6))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / pole)) for pole in (300e3, second_pole, 200e6))


def write_loops(folder, loops):
    """loops.dat as wrdata writes complex vectors: frequency, real, imaginary."""
    columns = [value for trace in loops for value in (FREQ, trace.real, trace.imag)]
    np.savetxt(folder / "loops.dat", np.column_stack(columns))


def run(folder):
    return post_script.run(SCRIPT, {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


@pytest.mark.parametrize("worst", [0, 5])
def test_worst_loop_in_either_place(tmp_path, worst):
    poles = [20e6] * 6
    poles[worst] = 4e6
    write_loops(tmp_path, [loop(pole) for pole in poles])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(margin_of(4e6), abs=0.3)
    assert figures["pm_deg"] < margin_of(20e6) - 20
    name = ["pm_code4_light_deg", "pm_code60_heavy_deg"][worst // 5]
    assert figures[name] == figures["pm_deg"]
    assert figures["gm_db"] == min(value for key, value in figures.items() if key.startswith("gm_code"))
    assert figures["dc_gain_code20_light_db"] == pytest.approx(20 * math.log10(30), abs=0.01)


def test_positive_feedback_fails(tmp_path):
    loops = [loop(20e6) for _ in range(6)]
    loops[3] = -loops[3]
    write_loops(tmp_path, loops)
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_missing_loops_fail(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_too_few_loops_fail(tmp_path):
    write_loops(tmp_path, [loop(20e6) for _ in range(5)])
    code, figures = run(tmp_path)
    assert code != 0 and not figures


def test_garbled_loops_fail(tmp_path):
    write_loops(tmp_path, [loop(20e6) for _ in range(6)])
    text = (tmp_path / "loops.dat").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "loops.dat").write_text("\n".join(text) + "\n")
    code, figures = run(tmp_path)
    assert code != 0 and not figures


# ---------------------------------------------------------------------------
# The deck's loop-gain formula on a loop of known gain
# ---------------------------------------------------------------------------

KNOWN_LOOP = """* known loop: forward side 10k || 1p, return -10 v(x) behind 30k
RX X 0 10k
CX X 0 1p
EA Y1 0 X 0 -10
RY Y1 Y 30k
VPROBE X Y dc 0 ac 1
IPROBE 0 X dc 0 ac 0
.control
ac dec 10 1meg 1g
{tv}
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 10 1meg 1g
{ti}
{t}
wrdata known.dat t20l
.endc
.end
"""


def test_deck_formula_gives_the_loop_gain_of_a_known_loop(tmp_path):
    deck = (SCRIPT.parent / "cmfb.sp").read_text()
    lines = {}
    for key in ("tv20l", "ti20l", "t20l"):
        line = next(line for line in deck.splitlines() if line.split()[:2] == ["let", key])
        lines[key] = (line.replace("v(xl20l.cmo)", "v(y)").replace("v(xl20l.cmi)", "v(x)")
                      .replace("v.xl20l.vprobe#branch", "vprobe#branch"))
    text = KNOWN_LOOP.format(tv=lines["tv20l"], ti=lines["ti20l"], t=lines["t20l"])
    (tmp_path / "known.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "known.dat")
    freq, found = data[:, 0], data[:, 1] + 1j * data[:, 2]
    forward = 1 / (1 / 10e3 + 2j * np.pi * freq * 1e-12)
    expected = 10 * forward / (forward + 30e3)
    assert np.allclose(found, expected, rtol=1e-6)
