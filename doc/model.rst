.. ---------------------------------------------------------------------------
.. model.rst  behavioural model of murtrack against the transistors
.. ---------------------------------------------------------------------------

======================================
murtrack model against the transistors
======================================

1 Model
=======

model/murtrack_model.py describes the filter and its calibration with the
equations of the plan. Every conductance is the current into one side of a
node pair over the pair's differential voltage. A pair of a section has the
admittance Y = G + j w C, where G is the net loss g_r + G_out - g_b and C
the floating capacitor with half the node capacitances, device and wiring
capacitance included. The crossed g_t couples the I and Q pairs, so that a
section resonates at f0 = g_t / (2 pi C), passes a -3 dB band of
G / (pi C) = 1 / (pi R_tot C) and has the gain g_d R_tot at f0. The model
solves both pairs of both sections at each frequency for a quadrature input,
Q lagging I for the wanted band and leading it for the image, and takes the
centre (mean of the -3 dB edges), bandwidth, gain and image rejection as the
system bench takes them. The input noise adds 4 k T g for the g_d, g_t and
loss of each pair and half the gm of a PMOS load, each carried to the I
output through the cascade, over the quadrature gain.

The replica is the same section closed on itself, and its net conductance is
held at zero by the amplitude loop, so it runs at g_t / (2 pi C) of its own
pairs. The search copies mt_cal: CLK_REF cycles counted over 8 replica
periods, each count the floor of its exact value plus a random phase of the
reference, a trial bit kept when the count is above TARGET, and after six
bits the last trial's neighbour, the code nearer TARGET held and a tie held
at the lower code. A search that ends at code 0 or 63 sets CAL_ERR.

The replica's envelope is followed through the search. At each code the
replica holds the loop's set-point, or less where the describing function of
its net conductance, with the trim VBB at its top, crosses zero below the
set-point, and it decays as exp(-G t / C) where it has no excess left. Where
the envelope is below the comparator's threshold, half its hysteresis plus
the die's offset, at the end of a trial, the watchdog ends the search with
CAL_ERR at that code. A die is a miss when it ends with CAL_ERR or with its
centre more than 5 % from 2.0 MHz.

2 Parameters
============

The model bench, benches/model.py, takes every parameter from block runs at
the corner of the run, through the corner's models and the run's cell
netlists, so that section 1 and the replica are the extracted core. The runs
are listed below.

- The admittance Y, g_t and g_d of every pair, of both sections and the
  replica, come from murtrack's own instances (benches/blocks.py) with every
  node pair held by a source on each side: one AC point at 2 MHz for a 1 V
  drive of each pair, at codes 0, 4, 8, 16 to 56 in steps of 8, and 63, and
  parabolas through the three nearest codes between them. Im(Y) / w gives
  each pair's capacitance, with the extracted core's wiring and the 0.5 pF
  pin loads in it.
- The replica at large signal comes from a DC sweep of its I pair to
  150 mV with VBB at its top, whose fundamental over the amplitude is the
  describing function of its net conductance.
- The top of VBB, the set-point and the comparator's trip points come from
  DC runs of mt_erramp with a large error either way, of mt_peak against a
  DC level on its I inputs, and of mt_comp swept up and then down.
- The mismatch comes from the same node and loop runs at the model's own
  code with the kit's mismatch libraries and the fixed seeds 1 to 10: the
  replica's frequency against section 1's, the I against the Q pair's
  capacitance and g_t, the replica's net conductance, the comparator's
  offset and the detector's set-point.

The pairs' sources return to a node of their own for each pair, so the
common-mode loops set the operating point as in the filter (design note 22).
The error amplifier is replaced by a source holding VBB at the top of its
range, where its clamp stops it.

Each die draws its mismatch from normal distributions with those sigmas,
with the fixed seed 1 of numpy's default generator, and 1,000 dies are run.
The bench also runs one calibration of the transistors, replica side with
mt_cal in d_cosim as a mismatch sample calibrates, and the whole filter's AC
at the code found. Following the design review's finding F8, the model's
centre is compared at the transistors' code, and the model's own code is
printed beside it; if that code were neither the transistors' code nor its
neighbour, the model's own centre would be compared instead.

The bench model_centre runs the same block runs at the corner, without the
mismatch seeds, the dies or the transistors' calibration, and prints the
model's own search and response of the nominal die, in 2.5 minutes at tt
against about 15 for the model bench (development run on an idle machine).
Its row model_centre holds that centre to the window at tt, and the planted
fault section2_cap_digits_swapped (section 2's capacitor written 50.7u for
57.0u) reruns it there: the centre moves from 2.020 to 2.221 MHz
(development runs of ``signoff sim`` at tt, without and with the patch, and
the clean-clone run of commit 33f3b18, where the bench took 3.2 minutes
while the other benches loaded the machine).

3 Agreement at the corners
==========================

The model bench was run at the four corners with ``signoff sim
signoff/murtrack.toml model`` on commit 490396f, section 1 and the replica
as the extracted core, and again in the clean-clone sign-off run of commit
94fd243, which printed the same figures and the same 1,000 centre errors. The table below sets the model's figures at the
transistors' code beside the transistors' own: the centre and code from the
bench's calibration and AC, and the band, gain, image rejection and noise
from the clean-clone sign-off run of the system bench on commit 7e2f171,
whose calibration found the same codes and centres.

=================== ========== ========== ========== ==========
figure              tt         ss_cold    ss_hot     ff_cold
=================== ========== ========== ========== ==========
code, transistors   22         28         56         7
code, model         22         28         57         7
centre, transistors 2.0210     2.0170     2.0067     2.0015
centre, model       2.0201     2.0174     2.0064     2.0018
centre error (%)    0.042      0.019      0.012      0.019
band, extracted     1.048      1.010      1.110      1.059
band, model         1.052      1.014      1.114      1.063
gain, extracted     6.27       6.84       4.92       6.08
gain, model         6.24       6.81       4.89       6.05
image, extracted    28.0       28.6       27.0       27.8
image, model        28.0       28.7       27.0       27.8
noise, extracted    43.7       38.5       51.9       39.6
noise, model        35.2       30.5       39.8       33.5
=================== ========== ========== ========== ==========

Centres and bands are in MHz, gains and image rejection in dB, noise in
nV/rtHz at 2 MHz. The model's centre at the transistors' code lies within
0.05 % of theirs at every corner, against the 2 % of the row
model_agreement. At ss_hot the model's own search ends one code higher, at
57, the neighbour that finding F8 of the design review allows, whose centre
is 2.0189 MHz. The model's noise reads 15 to 23 % low, because it counts 4 k T g for the net
loss G of a pair, while the g_r and g_b pairs that make it up each add their
own noise.

4 Dies against the mismatch samples
===================================

The 1,000 dies of each corner, from the same run, are summarised below,
with the transistor mismatch samples beside them: the 10 fixed seeds at tt
of the clean-clone sign-off run of commit 7e2f171, and the 30 seeds at ss_hot
of doc/mc_ss_hot.rst. A centre error is the calibrated centre over 2.0 MHz,
less one.

=================== ======= ======== ======== ======= ===== =======
dies                 mean %  sigma %  least %  most %  miss  CAL_ERR
=================== ======= ======== ======== ======= ===== =======
model, tt            0.30    1.01     -2.67    3.10    0     0
model, ss_cold       0.37    1.00     -2.48    3.23    0     0
model, ss_hot        0.55    0.57     -1.19    2.67    0     0
model, ff_cold       0.14    1.08     -3.99    4.49    0     0
transistors, tt      0.34    1.46     -2.45    2.01    0     0
transistors, ss_hot  0.81    0.83     -0.45    4.04    7     7
=================== ======= ======== ======== ======= ===== =======

The sigmas that the dies draw, from the ten seeded block runs of the same
run, are listed below. The replica's net conductance is given relative to
section 1's loss, the comparator's offset and the detector's set-point in
millivolts differential.

=============================== ======= ======= ======= =======
sigma                           tt      ss_cold ss_hot  ff_cold
=============================== ======= ======= ======= =======
replica against section 1 (%)   0.54    0.58    0.33    0.75
g_t, I against Q (%)            1.23    1.39    0.70    1.82
C, I against Q (%)              0.013   0.013   0.053   0.014
replica net conductance (%)     2.42    2.88    2.71    3.62
comparator offset (mV)          3.26    3.25    3.35    3.18
detector set-point (mV)         3.48    3.46    4.49    3.25
set-point, nominal (mV)         30.0    24.5    39.6    22.5
=============================== ======= ======= ======= =======

The transistors' sigmas are those of 10 and 30 samples. At tt the model
and the samples agree in their mean and range; the samples spread somewhat
wider, 1.46 % against 1.01 %, which ten samples cannot separate from the
model's. At ss_hot the 23 samples that calibrate without CAL_ERR have a mean
of 0.73 % and a sigma of 0.40 %, against the model's 0.55 % and 0.57 %.

The miss counts differ at ss_hot: 7 of the 30 samples end with CAL_ERR, and
none of the model's dies. Every one of those samples has its centre inside
the window, so they are misses by CAL_ERR alone. Their replica stops after
an up-step of the search (design note 21). The model's failure mode, an
amplitude below the comparator's threshold and offset with the trim at its
top, does not occur at ss_hot: with VBB at its clamp the extracted replica
keeps a net negative conductance up to code 63, and its least, at code 63,
is -2.5 uS against a loss of 68 uS in section 1 (replica_g_top_worst_us of
the bench). Design notes 21 and 23 trace the samples' failure to the
amplitude loop's offsets: its detector's gain is of the size of those offsets
and of the replica's DC offset, so the loop's null lies below what a stopped
replica reads (murtrack design review, section 5, finding G1), which the
model leaves out. Its yield of 100 % at ss_hot is therefore optimistic
against the transistors, and stands in the pending list as the project item
model_loop_dynamics.

The same holds at the other corners. Whole calibrations on the core's
schematic (doc/mismatch_tt.rst, doc/mismatch_ff_cold.rst and design note
29) end with CAL_ERR in tt samples 20 and 32 of 50, ff_cold samples 16, 20,
24 and 28 of 30 and ss_cold sample 24, by the same loop's offsets; the
model's dies at tt, ss_cold and ff_cold have none of these failures. Its yield of 100 % is therefore withdrawn at every corner.
Its miss test is not brought to those runs: the amplitude loop, which they
show failing, is not mended, so there is no repaired design for the miss
test to follow.

5 What the model leaves out
===========================

The model leaves out the items below, each of which its agreement with the
transistors above covers only as far as those runs reach.

- The amplitude loop's offsets (detector, error amplifier, comparator and
  the replica's DC offset) and its dynamics: the peak detector's hold, the
  PI integrator and their response to a code step (section 4).
- The replica's frequency is its small-signal resonance with the trim at its
  top, not the regulated oscillation at its set-point. The compression at 30
  to 40 mV is below 0.5 % by design, and the model's codes agree with the
  transistors' within one step.
- Mismatch of the DAC, which both the replica and the filter share, and
  mismatch of section 2 against section 1. Each die draws the replica
  against section 1 and the I against the Q pair, with the sigmas of ten
  seeds at one code; a sigma from ten samples is uncertain by about a
  quarter.
- The comparator and the detector are biased at code 32 with their inputs
  about VCM, while the replica's outputs sit some tens of millivolts above it.
- The noise of the g_r and g_b pairs is counted as that of their net
  conductance (section 3).
