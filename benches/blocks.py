#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# blocks.py  block simulations that give the model its parameters
# ---------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy as np

import measure
import system

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.0e6
# codes of the admittance runs; the model interpolates between them with
# parabolas, finer at the bottom where g_t bends most with the code
GRID = (0, 4, 8, 16, 24, 32, 40, 48, 56, 63)


# ---------------------------------------------------------------------------
# Deck of the filter and replica nodes
# ---------------------------------------------------------------------------
# Every node pair of murtrack is held by a source on each side: section 1's
# outputs (M), section 2's (O), the replica's (R) and the inputs (IN).
# A source driven with +-0.5 V puts 1 V differential on its pair, and the
# currents of the other sources give each conductance as the current into
# one side over the differential voltage, the plan's convention.
PAIRS = {
    "M": ("M_PI", "M_NI", "M_PQ", "M_NQ"),
    "O": ("OUTP_I", "OUTN_I", "OUTP_Q", "OUTN_Q"),
    "R": ("RP_I", "RN_I", "RP_Q", "RN_Q"),
    "IN": ("INP_I", "INN_I", "INP_Q", "INN_Q"),
}
# (name of the run, pair driven, side I or Q)
DRIVES = {"m_i": ("M", "I"), "m_q": ("M", "Q"), "in_i": ("IN", "I"),
          "o_i": ("O", "I"), "r_i": ("R", "I"), "r_q": ("R", "Q")}
# the code grid drives the I pairs: the drawn pairs are symmetric, and the
# seed runs at one code drive both to give the I against Q mismatch
GRID_DRIVES = ("m_i", "in_i", "o_i", "r_i")
SEED_DRIVES = ("m_i", "m_q", "r_i", "r_q")


def source(pair, node):
    """Name of the source that holds a node."""
    return f"V{pair}{node}"


def murtrack_body():
    """Statements of the murtrack subcircuit, continuation lines joined;
    its pins become top-level nets of the deck that holds them."""
    lines = (ROOT / "spice/murtrack.spice").read_text().splitlines()
    start = next((n for n, line in enumerate(lines) if line.lower().startswith(".subckt murtrack ")), None)
    if start is None:
        raise measure.MeasureError("spice/murtrack.spice holds no .subckt murtrack")
    statements = []
    for line in lines[start:]:
        if line.lower().startswith(".ends"):
            break
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            statements.append(line.strip())
    else:
        raise measure.MeasureError(".subckt murtrack has no .ends")
    body = statements[1:]
    if not any(s.split()[0] == "XEA" for s in body):
        raise measure.MeasureError("murtrack has no error amplifier XEA")
    return body


def reference(pair, n):
    """Node that a pair's hold sources return to. The inputs sit at VCM, as
    the driving mixer holds them; an output pair's sources meet at a node of
    their own that nothing else touches, so they set its differential
    voltage and leave its common mode to the common-mode loop, which holds
    it some tens of millivolts above VCM (34 mV at ff_cold)."""
    return "VCMX" if pair == "IN" else f"CM_{pair}{'IQ'[n // 2]}"


def code_sources(code, vdd):
    return "\n".join(f"VC{bit} CODE{bit} 0 {vdd * (code >> bit & 1):g}" for bit in range(6))


def node_deck(vdd, iref, vbb, mismatch_header=None):
    """murtrack's instances at a code set later, every node pair held, the
    replica enabled and its trim VBB held at `vbb` (the top of the g_b trim,
    where the error amplifier's clamp stops it), in place of that amplifier."""
    body = [s for s in murtrack_body() if s.split()[0] != "XEA"]
    holds = [f"{source(pair, node)} {node} {reference(pair, n)} dc 0 ac 0"
             for pair, nodes in PAIRS.items() for n, node in enumerate(nodes)]
    header = mismatch_header or os.environ["SIGNOFF_HEADER"]
    return f"""* murtrack node admittances and transconductances
.include {header}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/mt_section.spice
.option method=gear reltol=1e-4
VDDS VDD 0 {vdd:g}
VSSS VSS 0 0
IREF VDD IREF {iref:.6e}
VEN  EN 0 {vdd:g}
VOSC OSC_EN 0 {vdd:g}
VKCK KICK 0 0
VBBT VBB 0 {vbb:g}
{code_sources(32, vdd)}
* buffered VCM, so that the held pairs load no bias node
EVCM VCMX 0 VCM 0 1
{chr(10).join(body)}
CLPI OUTP_I 0 0.5p
CLNI OUTN_I 0 0.5p
CLPQ OUTP_Q 0 0.5p
CLNQ OUTN_Q 0 0.5p
{chr(10).join(holds)}
"""


def currents():
    return " ".join(f"{source(pair, node)}#branch" for pair, nodes in PAIRS.items() for node in nodes)


def drive_lines(pair, side, on):
    positive, negative = PAIRS[pair][0:2] if side == "I" else PAIRS[pair][2:4]
    level = 0.5 if on else 0.0
    return [f"alter @{source(pair, positive)}[acmag] = {level}",
            f"alter @{source(pair, negative)}[acmag] = {level}",
            f"alter @{source(pair, negative)}[acphase] = 180"]


# op quantities for the noise of the loads, read in section 2
LOAD_PROBES = ("@n.xs2.xi.xmlp.nsg13_lv_pmos[gm]",)


def admittance_control(codes, vdd, drives, deck):
    """Control lines: at each code an op for the load gm, then one AC point
    for each drive, appended to a file of the deck and drive."""
    lines = ["set num_threads=1", system.OP_TOLERANCE, "set appendwrite"]
    for code in codes:
        lines += [f"alter @VC{bit}[dc] = {vdd * (code >> bit & 1):g}" for bit in range(6)]
        lines += ["op", f"print {' '.join(LOAD_PROBES)} > {deck}_loads_{code}.txt"]
        for name in drives:
            pair, side = DRIVES[name]
            lines += drive_lines(pair, side, True)
            lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata {deck}_{name}.dat {currents()}"]
            lines += drive_lines(pair, side, False)
    return "\n".join(lines)


def run_admittances(folder, vdd, iref, vbb, codes, drives, name="nodes", header=None):
    """Currents into each held pair for each drive at each code: a dict of
    drive name to a dict of (pair, node) to an array over the codes, and the
    load gm of each code."""
    for old in folder.glob(f"{name}_*.dat"):
        old.unlink()
    text = node_deck(vdd, iref, vbb, header) + f".control\n{admittance_control(codes, vdd, drives, name)}\n.endc\n.end\n"
    system.ngspice(folder, name, text, small_signal=True)
    order = [(pair, node) for pair, nodes in PAIRS.items() for node in nodes]
    runs = {}
    for drive in drives:
        # one row a code, all at FREQUENCY: each vector as frequency, real, imaginary
        data = measure.read_columns(folder / f"{name}_{drive}.dat", 3 * len(order), least=1)
        if data.shape[0] != len(codes) or not np.allclose(data[:, 0::3], FREQUENCY):
            raise measure.MeasureError(f"{name}_{drive}.dat does not hold one row at {FREQUENCY:g} Hz for each code")
        columns = data[:, 1::3] + 1j * data[:, 2::3]
        columns = columns.T
        # current into each node is minus the source's branch current
        runs[drive] = {order[k]: -columns[k] for k in range(len(order))}
    loads = np.array([read_printed(folder / f"{name}_loads_{code}.txt", len(LOAD_PROBES))[0] for code in codes])
    return runs, loads


def one_side(run, pair, side):
    """Current into one side of a pair over the 1 V differential drive."""
    positive, negative = PAIRS[pair][0:2] if side == "I" else PAIRS[pair][2:4]
    return (run[(pair, positive)] - run[(pair, negative)]) / 2


def couplings(runs):
    """The model's quantities from the drive runs, each an array over codes.

    y1, y2, yr: admittance of the I pair of section 1, section 2 and the
    replica (yr with the trim at its top); y1q, yrq of the Q pairs.
    k1, k2, kr: current into the Q pair per volt on the I pair, g_t;
    k1q, krq: into the I pair per volt on Q, -g_t, the crossed inputs.
    gd1: section 1's input transconductance, gd2 section 2's. A held pair's
    source takes the current that the circuit drives into it, so a
    coupling is minus the current the source gives."""
    p = {}
    if "m_i" in runs:
        p |= {"y1": one_side(runs["m_i"], "M", "I"), "k1": -one_side(runs["m_i"], "M", "Q")}
    if "m_q" in runs:
        p |= {"y1q": one_side(runs["m_q"], "M", "Q"), "k1q": -one_side(runs["m_q"], "M", "I")}
    if "in_i" in runs:
        p |= {"gd1": -one_side(runs["in_i"], "M", "I")}
    if "o_i" in runs:
        p |= {"y2": one_side(runs["o_i"], "O", "I"), "k2": -one_side(runs["o_i"], "O", "Q"),
              "gd2": -one_side(runs["m_i"], "O", "I")}
    if "r_i" in runs:
        p |= {"yr": one_side(runs["r_i"], "R", "I"), "kr": -one_side(runs["r_i"], "R", "Q")}
    if "r_q" in runs:
        p |= {"yrq": one_side(runs["r_q"], "R", "Q"), "krq": -one_side(runs["r_q"], "R", "I")}
    for name in ("k1", "k2", "kr"):
        if name in p and not np.all(p[name].real > 0):
            raise measure.MeasureError(f"the I-to-Q coupling {name} is not positive")
        if name + "q" in p and not np.all(p[name + "q"].real < 0):
            raise measure.MeasureError(f"the Q-to-I coupling {name}q is not negative")
    return p


def read_printed(path, count):
    """Values of an ngspice print of `count` names, 'name = value' a line."""
    values = []
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        try:
            values.append(float(line.partition("=")[2]))
        except ValueError:
            raise measure.MeasureError(f"{path}: unreadable value in {line!r}") from None
    if len(values) != count:
        raise measure.MeasureError(f"{path} holds {len(values)} values, not {count}")
    return values


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def mismatch_header(header_text, seed):
    """The run's header with each corner library taken in its mismatch
    variant, where the kit has one, and the given seed."""
    out, changed = [], 0
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            library = Path(words[1])
            wanted = f"{words[2]}_mismatch"
            if library.is_file() and re.search(rf"^\.lib\s+{wanted}\s*$", library.read_text(), re.M | re.I):
                line = f".lib {words[1]} {wanted}"
                changed += 1
        elif words and words[0].lower() == ".option" and any(w.startswith("seed=") for w in words):
            line = " ".join(f"seed={seed}" if w.startswith("seed=") else w for w in words)
        out.append(line)
    if not changed:
        raise measure.MeasureError("the run's header names no corner library with a mismatch variant")
    if not any(line.lower().startswith(".option") and f"seed={seed}" in line for line in out):
        out.append(f".option seed={seed}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# Replica at large signal
# ---------------------------------------------------------------------------
# The replica's I pair is swept in DC by two controlled sources about VCM,
# its Q pair held, the trim at its top: the current into one side against
# the differential voltage gives the describing function of the net
# conductance, the fundamental of that current over the peak amplitude.
SWEEP_MV = 150
SWEEP_STEP_MV = 2.5
AMPLITUDES = np.linspace(1e-3, 0.12, 120)


def large_signal_deck(vdd, iref, vbb, codes):
    text = node_deck(vdd, iref, vbb)
    text = text.replace("VRRP_I RP_I CM_RI dc 0 ac 0", "ERP RP_I CM_RI VDIF 0 0.5")
    text = text.replace("VRRN_I RN_I CM_RI dc 0 ac 0", "ERN RN_I CM_RI VDIF 0 -0.5")
    if "ERP" not in text or "ERN" not in text:
        raise measure.MeasureError("the replica's I pair has no hold source to replace")
    lines = ["set num_threads=1", system.OP_TOLERANCE, "set appendwrite"]
    for code in codes:
        lines += [f"alter @VC{bit}[dc] = {vdd * (code >> bit & 1):g}" for bit in range(6)]
        lines += [f"dc VDIF {-SWEEP_MV / 1e3:g} {SWEEP_MV / 1e3:g} {SWEEP_STEP_MV / 1e3:g}",
                  "wrdata swing.dat erp#branch ern#branch"]
    return text + "VDIF VDIF 0 0\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def run_large_signal(folder, vdd, iref, vbb, codes=GRID):
    """Net conductance of the replica against peak amplitude at each code,
    an array codes x AMPLITUDES."""
    (folder / "swing.dat").unlink(missing_ok=True)
    system.ngspice(folder, "swing", large_signal_deck(vdd, iref, vbb, codes))
    data = measure.read_columns(folder / "swing.dat", 4)
    points = int(round(2 * SWEEP_MV / SWEEP_STEP_MV)) + 1
    if data.shape[0] != points * len(codes):
        raise measure.MeasureError(f"swing.dat holds {data.shape[0]} rows, not {points * len(codes)}")
    curves = []
    for k in range(len(codes)):
        rows = data[k * points:(k + 1) * points]
        # the sources take the current that the replica drives into the pair
        current = (-rows[:, 1] + rows[:, 3]) / 2
        curves.append(describing_function(rows[:, 0], current, AMPLITUDES))
    return np.array(curves)


def describing_function(voltage, current, amplitudes):
    """Fundamental of current(A sin t) over A, for each amplitude A."""
    theta = np.linspace(0, 2 * math.pi, 257)[:-1]
    out = []
    for amplitude in amplitudes:
        if amplitude > max(abs(voltage[0]), abs(voltage[-1])):
            raise measure.MeasureError(f"the sweep does not reach {amplitude * 1e3:.0f} mV")
        swing = np.interp(amplitude * np.sin(theta), voltage, current)
        out.append(2 * np.mean(swing * np.sin(theta)) / amplitude)
    return np.array(out)


# ---------------------------------------------------------------------------
# Comparator and detector
# ---------------------------------------------------------------------------
# The comparator's trip points come from a DC sweep up and then down, each
# point starting from the last; the detector's set-point is the DC level on
# its I inputs at which its output meets its reference; the error
# amplifier's output with a large error either way gives the top of the
# trim VBB, where its clamp holds it. All are biased from the DAC at
# mid-range, as the replica side biases them.
COMPARE_MV = 25
DETECT_MV = 80


def loop_deck(vdd, iref, header=None):
    header = header or os.environ["SIGNOFF_HEADER"]
    return f"""* murtrack comparator and detector
.include {header}
.include {os.environ['SIGNOFF_NETLIST']}
.option method=gear reltol=1e-4
VDDS VDD 0 {vdd:g}
IREF VDD IREF {iref:.6e}
VEN  EN 0 {vdd:g}
VOSC OSC_EN 0 {vdd:g}
{code_sources(32, vdd)}
XDAC VDD 0 EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VBN VCM VAMP mt_dac
EVCM VCMX 0 VCM 0 1
* comparator on its own pair, the detector on the I and Q pairs
ECP CP VCMX VCMP 0 0.5
ECN CN VCMX VCMP 0 -0.5
XCMP VDD 0 OSC_EN CP CN VBN OUT mt_comp
EDP DP VCMX VDET 0 0.5
EDN DN VCMX VDET 0 -0.5
XPK VDD 0 DP DN VCMX VCMX VAMP VBN VPK VPKREF VCM mt_peak
* error amplifier, its error held at -+60 mV about the detector's reference
EEH PKH VPKREF VPKREF 0 0 -0.06
EEL PKL VPKREF VPKREF 0 0 0.06
XEAH VDD 0 OSC_EN VBN PKH VPKREF VCM VBBH mt_erramp
XEAL VDD 0 OSC_EN VBN PKL VPKREF VCM VBBL mt_erramp
VCMP VCMP 0 0
VDET VDET 0 0
.control
set num_threads=1
{system.OP_TOLERANCE}
op
print v(VBBH) v(VBBL) > trim.txt
dc VCMP {-COMPARE_MV / 1e3:g} {COMPARE_MV / 1e3:g} 0.1m
wrdata rise.dat v(OUT)
dc VCMP {COMPARE_MV / 1e3:g} {-COMPARE_MV / 1e3:g} -0.1m
wrdata fall.dat v(OUT)
dc VDET 0 {DETECT_MV / 1e3:g} 0.25m
wrdata detect.dat v(VPK)-v(VPKREF)
.endc
.end
"""


def crossing(x, y, level):
    """First x at which y crosses `level`, interpolated."""
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if not len(changes):
        raise measure.MeasureError(f"no crossing of {level:g}")
    k = changes[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def run_loop_blocks(folder, vdd, iref, name="loop", header=None):
    """Trip points of the comparator (rising, falling input) and the
    detector's set-point, in volts differential, and the top of VBB."""
    system.ngspice(folder, name, loop_deck(vdd, iref, header))
    rise = measure.read_columns(folder / "rise.dat", 2)
    fall = measure.read_columns(folder / "fall.dat", 2)
    detect = measure.read_columns(folder / "detect.dat", 2)
    trim = read_printed(folder / "trim.txt", 2)
    return {
        "vbb_top": max(trim),
        "trip_up": crossing(rise[:, 0], rise[:, 1], vdd / 2),
        "trip_down": crossing(fall[:, 0], fall[:, 1], vdd / 2),
        "set_point": crossing(detect[:, 0], detect[:, 1], 0.0),
    }

