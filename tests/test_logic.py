# ---------------------------------------------------------------------------
# test_logic.py  parsing of the mt_cal bench output
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests/cases/logic"
BENCH = ("failures", "checks")


def output(name):
    return (CASES / name).read_text()


def test_known_answer():
    assert logic.bench_figures(output("bench_pass.log"), BENCH) == {"failures": 0, "checks": 3318}
    assert logic.reset_figures(output("reset_pass.log")) == {"reset_cycles": 1415, "unknown_outputs": 0}


def test_failures_and_unknown_outputs_are_counted():
    assert logic.bench_figures(output("bench_two_failures.log"), BENCH)["failures"] == 2
    assert logic.reset_figures(output("reset_unknown.log")) == {"reset_cycles": 832, "unknown_outputs": 9}
    assert len(logic.fail_lines(output("bench_two_failures.log"))) == 2


@pytest.mark.parametrize("name", ["reset_undecided.log", "reset_no_cycle.log", "reset_old_format.log",
                                  "bench_stopped.log"])
def test_undecided_or_broken_reset_test_fails(name):
    with pytest.raises(measure.MeasureError):
        logic.reset_figures(output(name))


def test_worst_view_is_taken_in_either_order():
    clean = {"reset_cycles": 1415, "unknown_outputs": 0}
    unknown = {"reset_cycles": 832, "unknown_outputs": 9}
    assert logic.worst_unknown({"rtl": clean, "gates": unknown}) == 9
    assert logic.worst_unknown({"rtl": unknown, "gates": clean}) == 9
    with pytest.raises(measure.MeasureError):
        logic.worst_unknown({})


@pytest.mark.parametrize("name", ["bench_garbled.log", "bench_missing_line.log", "bench_stopped.log",
                                  "bench_count_mismatch.log"])
def test_broken_output_fails(name):
    with pytest.raises(measure.MeasureError):
        logic.bench_figures(output(name), BENCH)


def test_figure_line_takes_whole_numbers_only():
    assert logic.figure_line("failures = 12", "failures") == 12
    for line in ["failures = -1", "failures = 1.5", "failures=1", "checks = 1"]:
        with pytest.raises(measure.MeasureError):
            logic.figure_line(line, "failures")


def test_missing_tools_exit_non_zero(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0 and not done.stdout
    assert "iverilog" in done.stderr
