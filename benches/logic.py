#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  Icarus bench and reset test of mt_cal, RTL and gates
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
BENCH = ROOT / "benches/mt_cal_tb.sv"
RESET_BENCH = ROOT / "benches/mt_cal_reset_tb.sv"
FLOW = ROOT / "flow/run.sh"
TOOLS = ("iverilog", "vvp", "yosys")
SHOWN = 20          # FAIL lines echoed to stderr

# closing figures of each bench, in the order printed
BENCH_FIGURES = ("failures", "checks")
RESET_FIGURES = ("reset_cycles", "unknown_outputs")

# the synthesised netlist of the flow, under its work folder
SYNTH_NETLIST = Path("results/ihp-sg13g2/mt_cal/base/1_2_yosys.v")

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


def reset_figures(output):
    """Figures of the reset test. A FAIL line there means that the outputs
    stayed known but DONE never came, which leaves the test undecided."""
    figures = bench_figures(output, RESET_FIGURES)
    failed = fail_lines(output)
    if failed:
        raise measure.MeasureError(f"reset test undecided: {failed[0]}")
    if figures["reset_cycles"] == 0:
        raise measure.MeasureError("the reset test checked no cycle")
    return figures


def worst_unknown(views):
    """The most unknown outputs over the views run, {view: figures}."""
    if not views:
        raise measure.MeasureError("no reset test ran")
    return max(figures["unknown_outputs"] for figures in views.values())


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


def run_bench(top, sources, folder, name):
    """Compile a bench with its sources and run it; vvp's output."""
    program = folder / f"{name}.vvp"
    run_tool(["iverilog", "-g2012", "-s", top, "-o", str(program), *map(str, sources)],
             folder, f"{name}.compile.log")
    return run_tool(["vvp", "-n", str(program)], folder, f"{name}.log")


def cell_models():
    """Verilog models of the kit's standard cells, for gate-level runs."""
    if "PDK_ROOT" not in os.environ:
        raise measure.MeasureError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise measure.MeasureError(f"missing cell models: {', '.join(missing)}")
    return models


def reset_test(netlist, folder, name):
    """The reset test on the RTL (netlist None) or on a gate-level netlist."""
    sources = [RESET_BENCH, RTL] if netlist is None else [RESET_BENCH, netlist, *cell_models()]
    return reset_figures(run_bench("mt_cal_reset_tb", sources, folder, name))


def synthesise(folder, work):
    """The flow's synthesis of mt_cal in `work`, logged in `folder`; its netlist."""
    run_tool(["sh", str(FLOW), str(work), "synth"], folder, "synth.log")
    netlist = work / SYNTH_NETLIST
    if not netlist.is_file():
        raise measure.MeasureError(f"the flow's synthesis left no {netlist}")
    return netlist


def main():
    missing = missing_tools()
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)} not on PATH")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    output = run_bench("mt_cal_tb", [BENCH, RTL], folder, "mt_cal_tb")
    failed = fail_lines(output)
    for line in failed[:SHOWN]:
        print(line, file=sys.stderr)
    if len(failed) > SHOWN:
        print(f"{len(failed) - SHOWN} more FAIL lines in {folder / 'mt_cal_tb.log'}", file=sys.stderr)
    figures = bench_figures(output, BENCH_FIGURES)

    views = {"rtl": reset_test(None, folder, "reset_rtl"),
             "gates": reset_test(synthesise(folder, folder / "synth"), folder, "reset_gates")}
    figures["unknown_outputs"] = worst_unknown(views)
    for view, reset in views.items():
        figures[f"unknown_outputs_{view}"] = reset["unknown_outputs"]
        figures[f"reset_cycles_{view}"] = reset["reset_cycles"]
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    measure.run_script(main, "logic bench")
