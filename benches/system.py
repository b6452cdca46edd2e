#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# system.py  whole-circuit calibration, then AC, noise and supply runs
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CENTRE = 2.0e6
T_ENABLE = 1.0e-6
T_STOP = 64e-6
# The drawn replica runs at about 0.975 of the filter's centre, its nodes
# carrying more wiring than section 1's, so 8 of its periods at a 2.0 MHz
# filter span 131 reference cycles (system bench on the extracted core).
TARGET = 131
# CODE, DONE and CAL_ERR settle within this time after DONE rises
HOLD = 0.2e-6
# idle current of the whole circuit: the mean over this window after DONE,
# once the replica's power-down has settled
IDLE_FROM = 1.0e-6
IDLE_SPAN = 2.0e-6
SAVED = ["v(EN)", "v(DONE)", "v(CAL_ERR)", "v(OSC_EN)", "v(OSC_CLK)", "v(KICK)", "i(VDDS)"] + [
    f"v(CODE{bit})" for bit in range(6)] + [f"v(xdut.{node})" for node in ("rp_i", "rn_i", "rp_q", "rn_q")]
# the replica's common mode is read over the last count, 3 us after the last
# code step, and ends before OSC_EN falls and the power-down clamps act
REPLICA_CM_SPAN = 2.0e-6
REPLICA_CM_GUARD = 20e-9


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

def head(title):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/murtrack.spice
.option method=gear reltol=1e-4
"""


DUT = """
XDUT VDD 0 IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OSC_EN KICK OSC_CLK
+    INP_I INN_I INP_Q INN_Q OUTP_I OUTN_I OUTP_Q OUTN_Q VCM murtrack
CLPI OUTP_I 0 0.5p
CLNI OUTN_I 0 0.5p
CLPQ OUTP_Q 0 0.5p
CLNQ OUTN_Q 0 0.5p
IREF VDD IREF {iref}
"""

# A mismatch sample calibrates on murtrack without section 2, its last
# instance, so that every other device draws the same mismatch as in the
# whole-circuit decks of that sample: one seed, one die.
CALIBRATION_DUT = """
XDUT VDD 0 IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 OSC_EN KICK OSC_CLK
+    INP_I INN_I INP_Q INN_Q VCM murtrack_cal
IREF VDD IREF {iref}
"""
OUTPUTS = ("OUTP_I", "OUTN_I", "OUTP_Q", "OUTN_Q")


def without_section_two(text):
    """murtrack_cal: the murtrack subcircuit of `text` without its last
    instance XS2 and without the output pins that only XS2 drives."""
    lines = text.splitlines()
    start = next((n for n, line in enumerate(lines) if line.lower().startswith(".subckt murtrack ")), None)
    if start is None:
        raise measure.MeasureError("no .subckt murtrack found")
    stop = next((n for n in range(start, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if stop is None:
        raise measure.MeasureError(".subckt murtrack has no .ends")

    # statements with their continuation lines
    statements = []
    for line in lines[start:stop]:
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    instances = [n for n, statement in enumerate(statements) if statement[0][:1].lower() == "x"]
    if not instances or statements[instances[-1]][0].split()[0].upper() != "XS2":
        raise measure.MeasureError("XS2 is not the last instance of murtrack")

    header = " ".join(" ".join(line.lstrip("+").split()) for line in statements[0]).split()
    if header[:2] != [".subckt", "murtrack"] or not all(pin in header for pin in OUTPUTS):
        raise measure.MeasureError("the murtrack pins do not hold the four outputs")
    pins = [pin for pin in header[2:] if pin not in OUTPUTS]
    body = [statement for n, statement in enumerate(statements) if n not in (0, instances[-1])]
    out = [".subckt murtrack_cal " + " ".join(pins)]
    out += [line for statement in body for line in statement]
    return "\n".join(out) + "\n.ends murtrack_cal\n"


# The driving mixer is a 1 kohm source at VCM.
QUIET_INPUTS = """
RIPI INP_I VCM 1k
RINI INN_I VCM 1k
RIPQ INP_Q VCM 1k
RINQ INN_Q VCM 1k
"""


def quadrature_sources(nodes, amplitude, resistance, tag=""):
    """AC sources about VCM into nodes (P_I, N_I, P_Q, N_Q) through a resistance:
    Q lags I by 90 degrees for a positive frequency. Sources are V{tag}SPI and
    so on, so that the image run can turn VSPQ and VSNQ."""
    phases = (("PI", 0), ("NI", 180), ("PQ", -90), ("NQ", 90))
    sources = [f"V{tag}S{name} {tag}S{name} VCM dc 0 ac {amplitude} {phase}" for name, phase in phases]
    wires = [f"R{tag}I{name} {tag}S{name} {node} {resistance}" for (name, _), node in zip(phases, nodes)]
    return "\n" + "\n".join(sources + wires) + "\n"


def quadrature_inputs():
    """The filter's inputs; the image run turns Q to +90 degrees."""
    return quadrature_sources(("INP_I", "INN_I", "INP_Q", "INN_Q"), 0.5, "1k")


def frozen_code(code, enable="{vdd}"):
    """EN from `enable` through 1 kohm, the replica off and the code held."""
    lines = [f"VEN ENS 0 {enable}\nREN ENS EN 1k",
             "VOSC OSC_EN 0 0\nVKICK KICK 0 0"]
    for bit in range(6):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"VC{bit} CS{bit} 0 {level}\nRC{bit} CS{bit} CODE{bit} 1k")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def ngspice(folder, name, text, small_signal=False):
    """Run a deck; a small-signal deck also fails on an unsolved operating point."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = measure.failure_lines(done.stdout + done.stderr)
    if small_signal:
        bad += measure.unsolved_op_lines(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        raise measure.MeasureError(f"ngspice failed in {name}: {bad[:2] or done.returncode}; see {log}")
    return log


def calibrate(folder, vdd, whole):
    """Calibration transient with mt_cal, on the whole circuit or the replica side alone."""
    vvp = folder / "mt_cal_cosim.vvp"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(ROOT / "build/rtl/mt_cal_cosim.vvp")
    cosim = (ROOT / "benches/cosim_cal.inc").read_text().replace("$ROOT/build/rtl/", "./")
    if whole:
        circuit = DUT + QUIET_INPUTS
    else:
        circuit = without_section_two((ROOT / "spice/murtrack.spice").read_text()) + CALIBRATION_DUT + QUIET_INPUTS
    text = head("* murtrack calibration transient") + "VDDS VDD 0 {vdd}\n" + circuit + f"""
.param target={TARGET}
VEN ENS 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 1e-9} {{vdd}})
REN ENS EN 1k
* reference: a full-swing 32 MHz sine, as from a clipped-sine TCXO, through 1 kohm.
* Its smooth edges set no breakpoints, which a pulse source sets four times
* a period, so the transient takes a fraction of the time. The -90 degree
* phase holds it at 0 V before it starts: resting on the bridge threshold,
* it stopped the operating point at ss_cold.
VCLK CLKS 0 sin({{vdd/2}} {{vdd/2}} 32meg 0.3u 0 -90)
RCLK CLKS CLK_REF 1k
CCLK CLK_REF 0 10f
{cosim}
.control
set num_threads=1
save {" ".join(SAVED)}
option reltol=1e-3
{stop_after_done(vdd)}
tran 4n {T_STOP}
{resume_after_done(IDLE_FROM + IDLE_SPAN + HOLD if whole else 2 * HOLD)}
wrdata cal.dat {" ".join(SAVED)}
.endc
.end
"""
    ngspice(folder, "cal", text)
    time, (en, done, error, osc_en, osc_clk, kick, supply, *rest) = measure.read_real(folder / "cal.dat", len(SAVED))
    bits, (rp_i, rn_i, rp_q, rn_q) = rest[:6], rest[6:]
    t_en = measure.first_rising(time, en, vdd / 2)
    t_done = measure.first_rising(time, done, vdd / 2, t_en)
    # F10: the comparator's level at enable is no oscillation
    t_kick = measure.first_rising(time, kick, vdd / 2, t_en)
    first_edge = measure.first_rising(time, osc_clk, vdd / 2, t_kick)
    held = time >= t_done + HOLD
    if held.sum() < 2:
        raise measure.MeasureError(f"the run ends {1e6 * (time[-1] - t_done):.2f} us after DONE, before the code is held")
    figures = {
        "cal_us": (t_done - t_en) * 1e6,
        "first_edge_us": (first_edge - t_en) * 1e6,
        "code": measure.code_from_levels([bit[held][0] for bit in bits], vdd),
        "cal_err": int(error[held][0] > vdd / 2),
        "replica_cm_swing_mv": replica_cm_swing_mv(time, osc_en, ((rp_i, rn_i), (rp_q, rn_q)), vdd, t_kick),
    }
    if whole:
        figures["idd_ma"] = idle_current_ma(time, supply, t_done)
    return figures


def replica_cm_swing_mv(time, osc_en, pairs, vdd, after):
    """Largest common-mode swing of the replica's output pairs, peak to peak
    in mV, over REPLICA_CM_SPAN ending REPLICA_CM_GUARD before OSC_EN falls."""
    t_off = measure.first_rising(time, -osc_en, -vdd / 2, after)
    stop = t_off - REPLICA_CM_GUARD
    return 1e3 * max(measure.peak_to_peak(time, (plus + minus) / 2, stop - REPLICA_CM_SPAN, stop)
                     for plus, minus in pairs)


def idle_current_ma(time, supply, t_done):
    """Supply current in mA over the idle window after DONE, from the
    current of the supply source, which flows out of its positive node."""
    idle_from = t_done + IDLE_FROM
    if idle_from + IDLE_SPAN > time[-1]:
        raise measure.MeasureError(f"DONE at {t_done * 1e6:.1f} us leaves no idle window before {time[-1] * 1e6:.1f} us")
    return -measure.mean_between(time, supply, idle_from, idle_from + IDLE_SPAN) * 1e3


def stop_after_done(vdd):
    return f"stop when v(DONE) > {vdd / 2:g}"


def resume_after_done(after):
    """The run goes on for `after` seconds past DONE: long enough for the
    held code, and for the idle window where the idle current is taken."""
    return f"""let t_done = time[length(time) - 1]
delete all
let t_end = t_done + {after:g}
stop when time > $&t_end
resume"""


# ---------------------------------------------------------------------------
# Tail headroom
# ---------------------------------------------------------------------------
# F6: the extracted core is flat and its devices are renumbered, so section
# 1's tails are read by their drain nets, and their V_DSsat is taken from the
# identical tails of section 2, the only devices probed by name.
NODES = ("xi", "xq")
TAILS = {"td": "xmdt", "tt": "xmtt", "tr": "xmrt", "tb": "xmbt"}


def section_one_nets(netlist_text):
    """Names of section 1's tail drain nets below xdut.xcore, as the netlist
    holds them: hierarchical for a schematic core, flat for an extracted one."""
    lines = netlist_text.lower().splitlines()
    start = next((n for n, line in enumerate(lines) if line.startswith(".subckt mt_core ")), None)
    wanted = [f"xf.{node}.{net}" for node in NODES for net in TAILS]
    if start is None:
        return [f"xcore.{name}" for name in wanted]
    body = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        body.append(line)
    if any(line.split()[:1] and line.split()[0] == "xf" for line in body):
        return [f"xcore.{name}" for name in wanted]
    tokens = {token for line in body if not line.startswith("*") for token in line.split()}
    flat = {}
    for token in tokens:
        flat.setdefault(re.sub(r"[^a-z0-9]", "_", token), token)
    missing = [name for name in wanted if name.replace(".", "_") not in flat]
    if missing:
        raise measure.MeasureError(f"the extracted mt_core has no net for {missing[0]}")
    return [f"xcore.{flat[name.replace('.', '_')]}" for name in wanted]


def margin_probes(netlist_text):
    """Print list of the op: V_DS and V_DSsat of section 2's tails, then the
    drain voltages of section 1's tails in the same order."""
    probes = [f"@n.xdut.xs2.{node}.{device}.nsg13_lv_nmos[{value}]"
              for node in NODES for device in TAILS.values() for value in ("vds", "vdss")]
    probes += [f"v(xdut.{net})" for net in section_one_nets(netlist_text)]
    return probes


def tail_margin(path):
    """Least V_DS - V_DSsat over both sections' tails, in mV, from the op print."""
    values = []
    for line in path.read_text().splitlines():
        if "=" in line:
            name, _, value = line.partition("=")
            try:
                values.append(float(value))
            except ValueError:
                raise measure.MeasureError(f"{path}: unreadable value in {line!r}") from None
    count = 3 * len(NODES) * len(TAILS)
    if len(values) != count:
        raise measure.MeasureError(f"{path} holds {len(values)} values, not {count}")
    second = np.array(values[:2 * len(NODES) * len(TAILS)]).reshape(-1, 2)
    first_vds = np.array(values[2 * len(NODES) * len(TAILS):])
    margins = np.concatenate((second[:, 0] - second[:, 1], first_vds - second[:, 1]))
    return float(np.min(margins) * 1e3)


# The small-signal runs rest on an operating point that must be solved: at
# reltol 1e-4 Newton, gmin and source stepping all failed at ss_cold and the
# run went on from a pseudo-transient state (design note 20). The linear
# analyses themselves do not use reltol.
OP_TOLERANCE = "option reltol=1e-3"

# With OSC_EN low, the powered-down replica, mt_erramp and mt_comp have nodes
# that only subthreshold leakage defines, and the kit's PSP adds no gmin
# across its junctions. ngspice's gmin stepping reaches the operating point
# with 1e-12 S from every node to ground, then solves once more without it.
# At tt and 1.32 V that last solve failed in the supply deck (design note 27).
# A 1e12 ohm shunt on every node keeps that 1e-12 S in every solve. It draws a
# few pA, and the filter's nodes carry uA.
OP_SHUNT = "option rshunt=1e12"


def frequency_runs(folder, code):
    frozen = frozen_code(code)
    common = "VDDS VDD 0 {vdd}\n" + DUT + frozen
    sweep = "ac dec 400 0.2meg 10meg"
    outputs = "v(OUTP_I)-v(OUTN_I) v(OUTP_Q)-v(OUTN_Q)"
    margins = " ".join(margin_probes(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    text = head("* murtrack response at the calibrated code") + common + quadrature_inputs() + f"""
.control
set num_threads=1
{OP_TOLERANCE}
{OP_SHUNT}
op
print {margins} > margins.txt
{sweep}
wrdata wanted.dat {outputs}
alter @VSPQ[acphase]=90
alter @VSNQ[acphase]=270
{sweep}
wrdata image.dat {outputs}
.endc
.end
"""
    ngspice(folder, "ac", text, small_signal=True)
    supply = head("* murtrack supply rejection") + "VDDS VDD 0 dc {vdd} ac 1\n" + DUT + frozen + QUIET_INPUTS + f"""
.control
set num_threads=1
{OP_TOLERANCE}
{OP_SHUNT}
noise v(OUTP_I,OUTN_I) VDDS lin 3 1.99meg 2.01meg
setplot noise1
wrdata noise.dat onoise_spectrum
{sweep}
wrdata supply.dat {outputs}
.endc
.end
"""
    ngspice(folder, "supply", supply, small_signal=True)

    freq, (wanted_i, wanted_q) = measure.read_complex(folder / "wanted.dat", 2)
    image_freq, (image_i, image_q) = measure.read_complex(folder / "image.dat", 2)
    supply_freq, supply_out = measure.read_complex(folder / "supply.dat", 2)
    if not (np.array_equal(freq, image_freq) and np.array_equal(freq, supply_freq)):
        raise measure.MeasureError("the sweeps have different frequency axes")
    centre, bandwidth = measure.centre_and_bandwidth(freq, wanted_i)
    gain = measure.gain_db(freq, wanted_i, 1.0, CENTRE)
    noise_freq, (noise,) = measure.read_real(folder / "noise.dat", 1)
    output_noise = float(np.interp(CENTRE, noise_freq, noise))
    return {
        "fc_mhz": centre / 1e6,
        "bw_mhz": bandwidth / 1e6,
        "gain_db": gain,
        "irr_db": measure.image_rejection_db(freq, [wanted_i, wanted_q], [image_i, image_q], CENTRE),
        "noise_nv": output_noise / (10 ** (gain / 20)) * 1e9,
        "psrr_db": measure.supply_rejection_db(gain, freq, supply_out, 1.0, CENTRE),
        "tail_margin_mv": tail_margin(folder / "margins.txt"),
    }


# ---------------------------------------------------------------------------
# Tones in a transient at the calibrated code
# ---------------------------------------------------------------------------
# The AC runs linearise the filter about its operating point. A transient
# with tones shows whether the filter stays there: the common-mode swing of
# section 1 and of the outputs once settled, and the gains at +2.0 and
# -2.0 MHz by lock-in over whole periods.
TONE = 10e-3
TONE_ENABLE = 0.5e-6
TONE_WINDOW = (4.0e-6, 6.0e-6)
SECTION_ONE = ("xdut.m_pi", "xdut.m_ni", "xdut.m_pq", "xdut.m_nq")


def tone_sources(image):
    """Tones of TONE on each input pin through 1 kohm, from rest: Q lags I by
    a quarter period (wanted) or leads it (image), and starts at a zero
    crossing so that no source steps."""
    period = 1 / CENTRE
    delay_q = (0.75 if image else 0.25) * period
    lines = []
    for name, node, amplitude, delay in (("PI", "INP_I", TONE, 0), ("NI", "INN_I", -TONE, 0),
                                         ("PQ", "INP_Q", TONE, delay_q), ("NQ", "INN_Q", -TONE, delay_q)):
        lines.append(f"VT{name} T{name} VCM sin(0 {amplitude:g} {CENTRE:g} {delay:g} 0 0)")
        lines.append(f"RT{name} T{name} {node} 1k")
    return "\n".join(lines) + "\n"


def tone_run(folder, code, image):
    """One transient of the whole filter from EN rising, code frozen, tones on."""
    name = "tone_image" if image else "tone_wanted"
    nodes = [f"v({node})" for node in SECTION_ONE + OUTPUTS]
    enable = f"pwl(0 0 {TONE_ENABLE:g} 0 {TONE_ENABLE + 1e-9:g} {{vdd}})"
    text = head(f"* murtrack {name} at the calibrated code") + "VDDS VDD 0 {vdd}\n" + DUT + \
        frozen_code(code, enable) + tone_sources(image) + f"""
.control
set num_threads=1
{OP_SHUNT}
save {" ".join(nodes)}
tran 1n {TONE_WINDOW[1]:g} 0 1n
wrdata {name}.dat {" ".join(nodes)}
.endc
.end
"""
    ngspice(folder, name, text)
    time, traces = measure.read_real(folder / f"{name}.dat", len(nodes))
    return time, dict(zip(SECTION_ONE + OUTPUTS, traces))


def tone_figures(runs):
    """Common-mode swings and tone gains of the wanted and image runs."""
    start, stop = TONE_WINDOW
    section, outputs, phasors = [], [], {}
    for name, (time, trace) in runs.items():
        for pins, swings in (((SECTION_ONE[:2], SECTION_ONE[2:]), section), ((OUTPUTS[:2], OUTPUTS[2:]), outputs)):
            for plus, minus in pins:
                swings.append(measure.peak_to_peak(time, (trace[plus] + trace[minus]) / 2, start, stop))
        phasors[name] = [measure.tone_phasor(time, trace[plus] - trace[minus], CENTRE, start, stop)
                         for plus, minus in (OUTPUTS[:2], OUTPUTS[2:])]
    gains = [abs(wanted) / abs(image) for wanted, image in zip(phasors["tones"], phasors["image"])]
    return {
        "cm_swing_mv": 1e3 * max(section),
        "out_cm_swing_mv": 1e3 * max(outputs),
        "tone_gain_db": 20 * np.log10(abs(phasors["tones"][0]) / (2 * TONE)),
        "tone_image_gain_db": 20 * np.log10(abs(phasors["image"][0]) / (2 * TONE)),
        "tone_irr_db": 20 * np.log10(min(gains)),
    }


def tone_runs(folder, code):
    return tone_figures({"tones": tone_run(folder, code, False), "image": tone_run(folder, code, True)})


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # R9: the mismatch samples take their code from the replica side alone,
    # with the same mt_cal; the corner runs calibrate the whole circuit.
    whole = not os.environ.get("SIGNOFF_SEED")
    figures = calibrate(folder, vdd, whole)
    figures |= frequency_runs(folder, figures["code"])
    if whole:
        figures |= tone_runs(folder, figures["code"])
    measure.print_figures(figures)


if __name__ == "__main__":
    measure.run_script(main, "system bench")
