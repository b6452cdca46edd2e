#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py  section-1 centre with the replica set to the target
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import system  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = 32e6
PERIODS = 8
# mid-range code; the bench current takes the place of the code search
CODE = 32
# f grows about as I^0.65, so a secant on log f against log I converges in a few runs
RUNS = 8
TOLERANCE = 2e-4


def target_frequency(target=system.TARGET):
    """Replica frequency at which 8 periods span TARGET reference cycles."""
    return PERIODS * REFERENCE / target


def deck(title, bias, analysis):
    bits = "\n".join(f"VC{bit} CODE{bit} 0 {{vdd*{CODE >> bit & 1}}}" for bit in range(6))
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/build/xschem/mt_dac.spice
.option method=gear reltol=1e-4

* bias from the DAC at a fixed code, its reference current searched
VDDS VDD 0 {{vdd}}
IREF VDD IREF {bias:.6e}
VEN  EN 0 {{vdd}}
{bits}
XDAC VDD 0 EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VBN VCM VAMP mt_dac

* core, replica enabled, trim at its bottom so that g_b stays below the loss
VOE  OES 0 {{vdd}}
ROE  OES OSC_EN 1k
RKK  KICK 0 1k
RBB  VBB 0 1k
XDUT VDD 0 VBN VCM OSC_EN KICK VBB INP_I INN_I INP_Q INN_Q
+    OUTP_I OUTN_I OUTP_Q OUTN_Q RP_I RN_I RP_Q RN_Q VBNR mt_core

* section 2's inputs and their wires on section 1
CLPI OUTP_I 0 20f
CLNI OUTN_I 0 20f
CLPQ OUTP_Q 0 20f
CLNQ OUTN_Q 0 20f
{analysis}
.end
"""


def replica_analysis():
    """Quadrature currents into the replica's nodes through 1 Mohm."""
    return system.quadrature_sources(("RP_I", "RN_I", "RP_Q", "RN_Q"), 1, "1meg", "R") + """RIPI INP_I VCM 1k
RINI INN_I VCM 1k
RIPQ INP_Q VCM 1k
RINQ INN_Q VCM 1k
.control
set num_threads=1
ac lin 401 1.3meg 3.6meg
wrdata replica.dat v(RP_I)-v(RN_I)
.endc"""


def section_analysis():
    return system.quadrature_inputs() + """
.control
set num_threads=1
ac lin 391 0.6meg 4.5meg
wrdata section.dat v(OUTP_I)-v(OUTN_I)
.endc"""


def resonance(folder, bias):
    system.ngspice(folder, "replica", deck("* mt_core replica resonance", bias, replica_analysis()), small_signal=True)
    freq, (response,) = measure.read_complex(folder / "replica.dat", 1)
    return measure.centre_and_bandwidth(freq, response)[0]


def search(folder, start, target):
    """Bench current at which the replica resonates at `target`."""
    bias, frequency = start, resonance(folder, start)
    previous = None
    for _ in range(RUNS):
        if abs(frequency / target - 1) < TOLERANCE:
            return bias, frequency
        slope = 0.65
        if previous is not None and previous[1] != frequency:
            slope = math.log(frequency / previous[1]) / math.log(bias / previous[0])
            if not 0.2 < slope < 2.0:
                raise measure.MeasureError(f"the replica frequency moves as I^{slope:.2f} with the bias")
        previous = (bias, frequency)
        bias *= (target / frequency) ** (1 / slope)
        frequency = resonance(folder, bias)
    raise measure.MeasureError(f"no bias within {RUNS} runs: {frequency / 1e6:.4f} MHz against {target / 1e6:.4f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    target = target_frequency()
    bias, replica = search(folder, float(os.environ["SIGNOFF_IREF"]), target)
    system.ngspice(folder, "section", deck("* mt_core section-1 response", bias, section_analysis()), small_signal=True)
    freq, (response,) = measure.read_complex(folder / "section.dat", 1)
    centre, bandwidth = measure.centre_and_bandwidth(freq, response)
    measure.print_figures({
        "fc_mhz": centre / 1e6,
        "section_bw_mhz": bandwidth / 1e6,
        "replica_mhz": replica / 1e6,
        "bias_ua": bias * 1e6,
        "ratio": replica / centre,
    })


if __name__ == "__main__":
    measure.run_script(main, "core bench")
