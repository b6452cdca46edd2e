#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  model of 1,000 dies against one transistor calibration
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blocks  # noqa: E402
import measure  # noqa: E402
import murtrack_model as mm  # noqa: E402
import system  # noqa: E402

CENTRE = 2.0e6
WINDOW = 0.05
DIES = 1000
# fixed seeds: the kit's mismatch in the block runs, and the model's dies
MISMATCH_SEEDS = range(1, 11)
DIE_SEED = 1
# The kick steps the replica's I pair by about 15 mV (mt_replica's kick).
KICK_STEP = 15e-3
CODES = np.arange(mm.TOP_CODE + 1)


# ---------------------------------------------------------------------------
# Parameters against code
# ---------------------------------------------------------------------------

def parabolic(grid, values, code):
    """Value at `code` from the parabola through the three nearest grid codes."""
    grid = np.asarray(grid, dtype=float)
    nearest = np.sort(np.argsort(np.abs(grid - code), kind="stable")[:3])
    x, y = grid[nearest], np.asarray(values)[nearest]
    out = 0
    for j in range(3):
        others = [k for k in range(3) if k != j]
        out = out + y[j] * np.prod([(code - x[k]) / (x[j] - x[k]) for k in others])
    return out


def over_codes(grid, values):
    return np.array([parabolic(grid, values, code) for code in CODES])


class Corner:
    """The model's parameters at every code of one corner."""

    def __init__(self, grid, p, load_gm, swing, loop, temperature):
        omega = 2 * math.pi * blocks.FREQUENCY
        self.temperature = temperature
        self.loop = loop
        self.g1 = over_codes(grid, p["y1"].real)
        self.c1 = over_codes(grid, p["y1"].imag / omega)
        self.k1 = over_codes(grid, p["k1"])
        self.gd1 = over_codes(grid, p["gd1"])
        self.g2 = over_codes(grid, p["y2"].real)
        self.c2 = over_codes(grid, p["y2"].imag / omega)
        self.k2 = over_codes(grid, p["k2"])
        self.gd2 = over_codes(grid, p["gd2"])
        self.gr_top = over_codes(grid, p["yr"].real)
        self.cr = over_codes(grid, p["yr"].imag / omega)
        self.kr = over_codes(grid, p["kr"])
        self.load_gm = over_codes(grid, load_gm)
        # net conductance against amplitude, the trim at its top
        self.swing = np.array([over_codes(grid, swing[:, a]) for a in range(swing.shape[1])]).T
        self.replica_frequency = np.array([self.replica(code).frequency for code in CODES])

    def sections(self, code, mismatch=None):
        """Both sections at a code; mismatch (eps_c, eps_k) puts the Q pair's
        capacitance and coupling apart from the I pair's, in both sections."""
        eps_c, eps_k = mismatch if mismatch is not None else (0.0, 0.0)
        out = []
        for g, c, k, gd in ((self.g1, self.c1, self.k1, self.gd1), (self.g2, self.c2, self.k2, self.gd2)):
            out.append(mm.Section(g_i=g[code], g_q=g[code], c_i=c[code], c_q=c[code] * (1 + eps_c),
                                  k_iq=-k[code] * (1 + eps_k), k_qi=k[code], g_d=gd[code]))
        return out

    def replica(self, code):
        return mm.Replica(c_i=self.cr[code], c_q=self.cr[code], k_iq=-self.kr[code],
                          k_qi=self.kr[code], g_top=self.gr_top[code])

    def noise_conductances(self, code):
        """Each pair's noise conductance: g_d, g_t, the loss, and half the
        gm of a PMOS load (one on each side)."""
        out = []
        for g, k, gd in ((self.g1, self.k1, self.gd1), (self.g2, self.k2, self.gd2)):
            out.append(abs(gd[code]) + abs(k[code]) + abs(g[code]) + self.load_gm[code] / 2)
        return out


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

def block_runs(folder, vdd, iref, temperature):
    loop = blocks.run_loop_blocks(folder, vdd, iref)
    runs, loads = blocks.run_admittances(folder, vdd, iref, loop["vbb_top"], blocks.GRID, blocks.GRID_DRIVES)
    p = blocks.couplings(runs)
    swing = blocks.run_large_signal(folder, vdd, iref, loop["vbb_top"], blocks.GRID)
    return Corner(blocks.GRID, p, loads, swing, loop, temperature)


def mismatch_runs(folder, vdd, iref, code):
    """Sigmas from the fixed seeds at one code: replica against section 1,
    I against Q, the replica's net conductance, comparator and detector."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    ratio, eps_c, eps_k, g_top, offset, set_point = [], [], [], [], [], []
    for seed in MISMATCH_SEEDS:
        seeded = folder / f"mismatch_header_{seed}.spice"
        seeded.write_text(blocks.mismatch_header(header, seed))
        loop = blocks.run_loop_blocks(folder, vdd, iref, name=f"loop_seed{seed}", header=seeded)
        runs, _ = blocks.run_admittances(folder, vdd, iref, loop["vbb_top"], (code,), blocks.SEED_DRIVES,
                                         name=f"nodes_seed{seed}", header=seeded)
        p = blocks.couplings(runs)
        omega = 2 * math.pi * blocks.FREQUENCY
        c_i, c_q = p["y1"].imag[0] / omega, p["y1q"].imag[0] / omega
        section = mm.Section(g_i=p["y1"].real[0], g_q=p["y1q"].real[0], c_i=c_i, c_q=c_q,
                             k_iq=p["k1q"][0], k_qi=p["k1"][0], g_d=1.0)
        replica = mm.Replica(c_i=p["yr"].imag[0] / omega, c_q=p["yrq"].imag[0] / omega, k_iq=p["krq"][0],
                             k_qi=p["kr"][0], g_top=p["yr"].real[0])
        ratio.append(replica.frequency / section.f0)
        eps_c.append(c_q / c_i - 1)
        eps_k.append(abs(p["k1q"][0]) / abs(p["k1"][0]) - 1)
        g_top.append(p["yr"].real[0] / p["y1"].real[0])
        offset.append((loop["trip_up"] + loop["trip_down"]) / 2)
        set_point.append(loop["set_point"])
    return {
        "ratio": float(np.std(ratio, ddof=1) / np.mean(ratio)),
        "iq_c": float(np.std(eps_c, ddof=1)),
        "iq_gt": float(np.std(eps_k, ddof=1)),
        "g_top": float(np.std(g_top, ddof=1)),
        "offset": float(np.std(offset, ddof=1)),
        "set_point": float(np.std(set_point, ddof=1)),
    }


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def die(corner, sigma, rng, target):
    """One die: its mismatch drawn, its search run with the replica's
    envelope, its centre at the code it holds (a CAL_ERR die is a miss)."""
    ratio = 1 + sigma["ratio"] * rng.standard_normal()
    iq = (sigma["iq_c"] * rng.standard_normal(), sigma["iq_gt"] * rng.standard_normal())
    g_shift = sigma["g_top"] * rng.standard_normal()
    offset = sigma["offset"] * rng.standard_normal()
    set_point = corner.loop["set_point"] + sigma["set_point"] * rng.standard_normal()
    hysteresis = corner.loop["trip_up"] - corner.loop["trip_down"]
    threshold = hysteresis / 2 + abs(offset + (corner.loop["trip_up"] + corner.loop["trip_down"]) / 2)
    frequencies = corner.replica_frequency * ratio
    phases = iter(rng.random(8))
    state = {"amplitude": KICK_STEP}

    def counts_edge(code, duration):
        net = corner.swing[code] + g_shift * corner.g1[code]
        held = mm.held_amplitude(blocks.AMPLITUDES, net, set_point)
        state["amplitude"] = mm.envelope_after(state["amplitude"], held, net[0], corner.cr[code], duration)
        return state["amplitude"] > threshold

    calibration = mm.search(lambda code: frequencies[code], target, phases, counts_edge)
    fc = mm.filter_response(corner.sections(calibration.code, iq)).fc
    return calibration, fc


def population(corner, sigma, target):
    """(CAL_ERR, centre error) of each of the dies, from the fixed seed."""
    rng = np.random.default_rng(DIE_SEED)
    out = []
    for _ in range(DIES):
        calibration, fc = die(corner, sigma, rng, target)
        out.append((calibration.cal_err, fc / CENTRE - 1))
    return out


def nominal_code(corner, target):
    """The nominal die's code, every count at the middle of its quantisation."""
    phases = iter([0.5] * 8)
    return mm.search(lambda code: corner.replica_frequency[code], target, phases).code


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------

def transistor_centre(folder, vdd, code):
    """Centre of the whole filter at a code, from the system bench's AC."""
    text = system.head("* murtrack response at the calibrated code") + "VDDS VDD 0 {vdd}\n" + system.DUT \
        + system.frozen_code(code) + system.quadrature_inputs() + f"""
.control
set num_threads=1
{system.OP_TOLERANCE}
ac dec 400 0.2meg 10meg
wrdata wanted.dat v(OUTP_I)-v(OUTN_I)
.endc
.end
"""
    system.ngspice(folder, "ac", text, small_signal=True)
    freq, (wanted,) = measure.read_complex(folder / "wanted.dat", 1)
    return measure.centre_and_bandwidth(freq, wanted)[0]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def nominal_figures(folder, vdd, iref, temperature, target):
    """Block runs at one corner and the nominal die's search: the model's
    corner, its own code, and the filter's figures at that code."""
    corner = block_runs(folder, vdd, iref, temperature)
    own_code = nominal_code(corner, target)
    own = mm.filter_response(corner.sections(own_code))
    return corner, own_code, {
        "model_code": own_code,
        "fc_mhz": own.fc / 1e6,
        "bw_mhz": own.bw / 1e6,
        "gain_db": own.gain_db,
        "irr_db": own.irr_db,
        "replica_ratio": corner.replica(own_code).frequency / corner.sections(own_code)[0].f0,
    }


def dies_figures(folder, vdd, iref, temperature, target):
    """Block runs and the 1,000 dies at one corner: the model's corner, its
    own code, and the figures of its dies."""
    corner, own_code, nominal = nominal_figures(folder, vdd, iref, temperature, target)
    sigma = mismatch_runs(folder, vdd, iref, own_code)

    dies = population(corner, sigma, target)
    errors = [error for _, error in dies]
    misses = sum(flag or abs(error) > WINDOW for flag, error in dies)
    (folder / "dies.txt").write_text("".join(f"{100 * e:.4f}\n" for e in errors))
    figures = {
        "yield_pct": 100 * (DIES - misses) / DIES,
        "model_code": own_code,
        "model_own_fc_mhz": nominal["fc_mhz"],
        "dies_cal_err": sum(flag for flag, _ in dies),
        "dies_outside": sum(abs(error) > WINDOW for error in errors),
        "dies_mean_error_pct": 100 * float(np.mean(errors)),
        "dies_sigma_error_pct": 100 * float(np.std(errors)),
        "dies_least_error_pct": 100 * min(errors),
        "dies_greatest_error_pct": 100 * max(errors),
        "sigma_ratio_pct": 100 * sigma["ratio"],
        "sigma_iq_gt_pct": 100 * sigma["iq_gt"],
        "sigma_iq_c_pct": 100 * sigma["iq_c"],
        "sigma_replica_g_pct": 100 * sigma["g_top"],
        "sigma_offset_mv": 1e3 * sigma["offset"],
        "sigma_set_point_mv": 1e3 * sigma["set_point"],
        "set_point_mv": 1e3 * corner.loop["set_point"],
        "hysteresis_mv": 1e3 * (corner.loop["trip_up"] - corner.loop["trip_down"]),
        "vbb_top_v": corner.loop["vbb_top"],
        "replica_g_top_worst_us": 1e6 * float(np.max(corner.gr_top)),
    }
    return corner, own_code, figures


def corner_environment():
    return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_IREF"]), float(os.environ["SIGNOFF_TEMP"]))


def main():
    folder, vdd, iref, temperature = corner_environment()
    corner, own_code, dies = dies_figures(folder, vdd, iref, temperature, system.TARGET)

    # the transistors' calibration, replica side, and the filter at its code
    calibrated = system.calibrate(folder, vdd, whole=False)
    code = calibrated["code"]
    fc_transistors = transistor_centre(folder, vdd, code)
    own_fc = dies.pop("model_own_fc_mhz") * 1e6
    at_code = mm.filter_response(corner.sections(code))
    # F8: the model's centre at the transistors' code; its own code must be
    # that code or its neighbour, else its own centre is compared
    model_fc = at_code.fc if abs(own_code - code) <= 1 else own_fc
    figures = {
        "yield_pct": dies.pop("yield_pct"),
        "fc_error_pct": 100 * abs(model_fc / fc_transistors - 1),
        "code": code,
        "cal_err": calibrated["cal_err"],
        "model_code": dies.pop("model_code"),
        "fc_mhz": fc_transistors / 1e6,
        "model_fc_mhz": at_code.fc / 1e6,
        "model_own_fc_mhz": own_fc / 1e6,
        "model_bw_mhz": at_code.bw / 1e6,
        "model_gain_db": at_code.gain_db,
        "model_irr_db": at_code.irr_db,
        "model_noise_nv": 1e9 * mm.input_noise(corner.sections(code), corner.noise_conductances(code), temperature),
        "replica_ratio": corner.replica(code).frequency / corner.sections(code)[0].f0,
    }
    measure.print_figures(figures | dies)


if __name__ == "__main__":
    measure.run_script(main, "model bench")
