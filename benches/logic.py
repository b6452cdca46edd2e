#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  Icarus bench and reset test of mt_cal
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/mt_cal.sv"
TOOLS = ("iverilog", "vvp")
SHOWN = 20          # FAIL lines echoed to stderr

# top module, its source, and the closing figures it prints in this order
BENCHES = [("mt_cal_tb", ROOT / "benches/mt_cal_tb.sv", ("failures", "checks")),
           ("mt_cal_reset_tb", ROOT / "benches/mt_cal_reset_tb.sv", ("unknown_outputs",))]

FINISH = re.compile(r"\$finish called at \d+")


# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------

def figure_line(line, name):
    """The whole number of a 'name = number' line."""
    match = re.fullmatch(rf"{name} = (\d+)", line.strip())
    if not match:
        raise measure.MeasureError(f"'{line.strip()}' is not '{name} = number'")
    return int(match.group(1))


def closing_figures(output, names):
    """Figures of the bench's last lines: `names` in order, then $finish."""
    lines = [line for line in output.splitlines() if line.strip()]
    if not lines or not FINISH.search(lines[-1]):
        raise measure.MeasureError("the bench stopped before $finish")
    closing = lines[-1 - len(names):-1]
    if len(closing) != len(names):
        raise measure.MeasureError("the bench printed too few closing lines")
    return {name: figure_line(line, name) for name, line in zip(names, closing)}


def fail_lines(output):
    """Lines of failed checks."""
    return [line for line in output.splitlines() if line.startswith("FAIL")]


def bench_figures(output, names):
    """Closing figures, with the failure count matching the FAIL lines."""
    figures = closing_figures(output, names)
    if "failures" in figures and figures["failures"] != len(fail_lines(output)):
        raise measure.MeasureError(f"failures = {figures['failures']} but {len(fail_lines(output))} FAIL lines")
    if "checks" in figures and figures["checks"] == 0:
        raise measure.MeasureError("the bench made no checks")
    return figures


# ---------------------------------------------------------------------------
# Icarus runs
# ---------------------------------------------------------------------------

def missing_tools():
    return [name for name in TOOLS if shutil.which(name) is None]


def run_tool(command, folder, log):
    """Run one tool in a folder, its output kept in `log`; any failure raises."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"{command[0]} exited {done.returncode}, see {folder / log}")
    return done.stdout


def run_bench(top, source, folder):
    """Compile the bench with the RTL and run it; vvp's output."""
    program = folder / f"{top}.vvp"
    run_tool(["iverilog", "-g2012", "-s", top, "-o", str(program), str(source), str(RTL)],
             folder, f"{top}.compile.log")
    return run_tool(["vvp", "-n", str(program)], folder, f"{top}.log")


def main():
    missing = missing_tools()
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)} not on PATH")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for top, source, names in BENCHES:
        output = run_bench(top, source, folder)
        failed = fail_lines(output)
        for line in failed[:SHOWN]:
            print(line, file=sys.stderr)
        if len(failed) > SHOWN:
            print(f"{len(failed) - SHOWN} more FAIL lines in {folder / top}.log", file=sys.stderr)
        figures.update(bench_figures(output, names))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    measure.run_script(main, "logic bench")
