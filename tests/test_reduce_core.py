# ---------------------------------------------------------------------------
# test_reduce_core.py  known answers for the reduced extraction of the core
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import reduce_core  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv_" in line]


def sizes(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words[6:]}


def test_three_fingers_become_one_device():
    text, counts = reduce_core.reduce((CASES / "extracted_fingers.spice").read_text())
    assert (counts["fingers"], counts["devices"]) == (5, 3)
    tail = [words for words in devices(text) if words[2] == "VBN" and sizes(words)["l"] == pytest.approx(1e-6)]
    assert len(tail) == 1
    size = sizes(tail[0])
    assert size["w"] == pytest.approx(6e-6) and size["ng"] == 3
    # X0's 0.68p source side joins the side that the merged device calls its drain
    assert tail[0][1:4] == ["TT", "VBN", "VSS"]
    assert size["ad"] == pytest.approx(1.44e-12) and size["as"] == pytest.approx(1.14e-12)
    assert size["pd"] == pytest.approx(9.44e-6) and size["ps"] == pytest.approx(7.14e-6)


def test_other_lengths_nets_and_lines_stay_apart():
    text, _ = reduce_core.reduce((CASES / "extracted_fingers.spice").read_text())
    long_tail = [words for words in devices(text) if sizes(words)["l"] == pytest.approx(2e-6)]
    assert len(long_tail) == 1 and sizes(long_tail[0])["ng"] == 1
    assert "X5 OUTP VSS cap_cmim l=4u w=18.2u" in text
    assert "C0 OUTP TT 1.5e-15" in text
    assert "C1 OUTP VSS 2e-16" in text
    assert text.rstrip().endswith(".ends cell")


def test_garbled_parameter_fails():
    text = (CASES / "extracted_fingers.spice").read_text().replace("w=2.5u", "w=2.5q")
    with pytest.raises(reduce_core.NetlistError, match="not a number"):
        reduce_core.reduce(text)


def test_netlist_without_transistors_fails():
    with pytest.raises(reduce_core.NetlistError, match="no sg13_lv MOS"):
        reduce_core.reduce("* empty\n.subckt cell A\nC0 A 0 1f\n.ends\n")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout/reduce_core.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 1 and "missing" in done.stderr


def test_weak_coupling_is_grounded_at_both_nets():
    text, counts = reduce_core.reduce((CASES / "extracted_fingers.spice").read_text())
    assert counts["grounded"] == 1
    assert "C2a TT VSS 4e-16" in text and "C2b INP VSS 4e-16" in text
    assert not any(line.startswith("C2 ") for line in text.splitlines())


def test_coupling_threshold_keeps_the_stronger_coupling():
    text, counts = reduce_core.reduce((CASES / "extracted_fingers.spice").read_text(), coupling=2e-15)
    assert counts["grounded"] == 2
    assert "C0a OUTP VSS 1.5e-15" in text and "C0b TT VSS 1.5e-15" in text
