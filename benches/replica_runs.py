# ---------------------------------------------------------------------------
# replica_runs.py  replica frequency and section-1 centre at fixed codes
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners  # noqa: E402
import measure  # noqa: E402

ROOT = corners.ROOT

# Replica side alone, wired as in murtrack.spice.
REPLICA = """
XDAC VDD 0 EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VBN VCM VAMP mt_dac
XREP VDD 0 VBN VCM OSC_EN KICK VBB RP_I RN_I RP_Q RN_Q VBNR mt_replica
XPK  VDD 0 RP_I RN_I RP_Q RN_Q VAMP VBNR VPK VPKREF VCM mt_peak
XEA  VDD 0 OSC_EN VBNR VPK VPKREF VCM VBB mt_erramp
XCMP VDD 0 OSC_EN RP_I RN_I VBNR OSC_CLK mt_comp
CVBN VBN 0 3.1p
CWRPI RP_I 0 10f
CWRNI RN_I 0 10f
CWRPQ RP_Q 0 10f
CWRNQ RN_Q 0 10f
IREF VDD IREF {iref}
"""

SETTLE = 8e-6
STOP = 14e-6


def code_sources(code):
    return "\n".join(f"VC{bit} CODE{bit} 0 {{vdd*{code >> bit & 1}}}" for bit in range(6)) + "\n"


def replica_frequency(corner, code, folder):
    """Regulated replica frequency at a fixed code, from the I zero crossings
    between SETTLE and STOP after OSC_EN, and the envelope there."""
    text = f"""* replica at code {code}, {corner}
{corners.header(corner)}
VDDS VDD 0 {{vdd}}
VEN  EN 0 {{vdd}}
VOE  OSC_EN 0 pwl(0 0 0.5u 0 0.501u {{vdd}})
VKK  KICK 0 pwl(0 0 1.5u 0 1.501u {{vdd}} 1.625u {{vdd}} 1.626u 0)
{code_sources(code)}{REPLICA}CLCK OSC_CLK 0 10f
.control
set num_threads=1
save v(RP_I) v(RN_I) v(RP_Q) v(RN_Q)
tran 4n {STOP + 0.5e-6}
let vi = v(RP_I) - v(RN_I)
let vq = v(RP_Q) - v(RN_Q)
wrdata replica.dat vi vq
.endc
.end
"""
    corners.ngspice(folder, "replica", text)
    time, (in_phase, quadrature) = measure.read_real(folder / "replica.dat", 2)
    edges = measure.rising_edges(time, in_phase, 0.0)
    edges = edges[(edges > SETTLE) & (edges < STOP)]
    if len(edges) < 3:
        raise measure.MeasureError(f"{corner} code {code}: the replica does not oscillate")
    window = (time > SETTLE) & (time < STOP)
    amplitude = float(np.mean(measure.envelope(time, in_phase, quadrature)[window]))
    return (len(edges) - 1) / (edges[-1] - edges[0]), amplitude


def section_centre(corner, code, folder):
    """AC centre of filter section 1 inside murtrack, replica off."""
    text = f"""* section 1 at code {code}, {corner}
{corners.header(corner)}
VDDS VDD 0 {{vdd}}
IREF VDD IREF {{iref}}
VEN  EN 0 {{vdd}}
VOE  OSC_EN 0 0
VKK  KICK 0 0
{code_sources(code)}XDUT VDD 0 IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OSC_EN KICK OSC_CLK
+    INP_I INN_I INP_Q INN_Q OUTP_I OUTN_I OUTP_Q OUTN_Q VCM murtrack
CLPI OUTP_I 0 0.5p
CLNI OUTN_I 0 0.5p
CLPQ OUTP_Q 0 0.5p
CLNQ OUTN_Q 0 0.5p
CLCK OSC_CLK 0 10f
VSPI INP_I VCM dc 0 ac 0.5 0
VSNI INN_I VCM dc 0 ac 0.5 180
VSPQ INP_Q VCM dc 0 ac 0.5 -90
VSNQ INN_Q VCM dc 0 ac 0.5 90
.control
set num_threads=1
ac dec 400 0.2meg 10meg
wrdata section.dat v(xdut.m_pi)-v(xdut.m_ni)
.endc
.end
"""
    corners.ngspice(folder, "section", text)
    freq, (response,) = measure.read_complex(folder / "section.dat", 1)
    return measure.centre_and_bandwidth(freq, response)[0]
