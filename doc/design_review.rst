.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the murtrack plan and their fixes
.. ---------------------------------------------------------------------------

==========================
murtrack design review
==========================

1 Method
========

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. They worked concrete
cases through it (headroom, range, stability and start-up at the worst corner,
the logic's sequences, the CPU time of the longest run) and reported only faults
that they could show. A second reading of the plan added case S1. The fixes
below are in the design, and no limit was eased.

2 Findings
==========

The table gives each failing case of the first plan, its severity, the fix now
in the design and the run that covers it, with that run's result where it exists.
Results name their run and view (schematic throughout, since no block is drawn
yet).

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, result
   * - R1
     - serious
     - DAC span of 3.3 with typical at code 32 leaves too little current above
       typical. The search rails at code 63 at ss_hot and the centre sits at
       1.56 to 1.70 MHz.
     - Light degeneration (gm Rs/2 about 0.25), DAC span 74/11 = 6.7 with a base
       of 11 LSB, tails sized so that typical lands near code 20, final
       neighbour comparison.
     - system at ss_hot and ff_cold (fc_mhz, code, cal_err), ``make range``.
       The replica spans 1.51 to 4.19 MHz at ff_cold and 0.79 to 2.12 MHz at
       ss_hot over codes 0 to 63 (schematic, doc/range.rst); the codes that
       centre the schematic section 1 are 20 (tt), 26 (ss_cold), 53 (ss_hot)
       and 6 (ff_cold) (doc/ratio.rst). On the extracted core the search
       ends at codes 22, 28, 57 and 7 (clean-clone system run).
   * - R2
     - serious
     - A CMFB sense pair on the node gives G_cm of 12 uS, a third of G_tot, and
       rsil moves 0.74 to 1.35 over the corners, so gain runs 3.2 to 7.8 dB.
     - Resistive sense through source followers, the loss made of g_r alone,
       which tracks the code.
     - system at every corner (passband_gain, bandwidth, image_rejection).
       Gain 4.88 (ss_hot) to 6.86 dB (ss_cold), bandwidth 0.99 to 1.11 MHz,
       image rejection 27.0 to 28.8 dB (schematic, system bench), and 26.6 dB
       at worst over the 10 mismatch samples.
   * - R3
     - serious
     - At 150 mV peak differential the replica's g_t compresses by 5 %, so the
       filter lands at 2.11 MHz, and the pull spreads over the corners.
     - Replica amplitude of 30 mV peak differential (VAMP 15 mV above VCM per
       side), hysteresis about 6 mV, TARGET absorbs the typical ratio.
     - ``make ratio``, system fc_mhz at every corner. Replica-to-section ratio
       0.9967 to 0.9978 over the corners (schematic, doc/ratio.rst).
   * - R4
     - serious
     - g_b at 1.3 times the loss from full scale overshoots to about 0.45 V and
       the first count reads 20 to 45 % slow.
     - Replica g_b from a scaled copy of I_t at 1.075 of its nominal, trimmed
       0.85 to 1.3 by VBB, PI error amplifier, detector of I and Q together,
       first count after a settle time of 160 reference cycles.
     - startup at every corner (oscillator_startup, amplitude_loop_overshoot).
       Start-up within 10 % in 1.25 (tt), 1.26 (ss_cold), 1.98 (ss_hot) and
       1.27 us (ff_cold) after OSC_EN, overshoot of the first start 1 to 19 %.
       The envelope overshoots 28 to 39 % after the steps 60 to 20 and 20 to
       4, so amplitude_loop_overshoot is still pending. Schematic, startup
       bench runs of this first cut.
   * - R5
     - serious
     - Losses that do not scale with I_t change the replica's net conductance
       at each step, and at ff_cold the oscillation dies at trial 8.
     - Every replica loss scales with the code, ratio trim, settle before each
       count.
     - startup code steps 20 to 52, 52 to 60 and 20 to 4, system at ff_cold.
       The oscillation survives every step at tt, ss_cold and ff_cold. At
       ss_hot it falls to 5.8 mV at code 60, where the trim tops out, and
       recovers at the step back to 20. Schematic, startup bench.
   * - R6
     - moderate
     - A kick on EN rising lands before the replica's tails conduct.
     - mt_cal raises OSC_EN on the first reference edge and pulses KICK for 4
       cycles 32 cycles later. KICK sinks about 0.3 I_t from RN_I.
     - startup sequenced as mt_cal sequences it, system first_edge_us.
       The envelope starts from the kick at every corner (startup bench,
       schematic).
   * - R7
     - moderate
     - A 1 pF load per pin on section 2 alone moves the cascade centre by
       -3.1 %.
     - 0.5 pF per pin in every bench, and section 2's floating capacitor
       0.25 pF smaller (two 57.0 um halves in place of 57.7 um).
     - system at every corner with the load. Centre 1.965 (ff_cold) to
       2.011 MHz (tt, ss_hot) after calibration (schematic, system bench).
   * - R8
     - moderate
     - Tail headroom at ss_cold is 20 mV at rest and is lost on the swing.
     - VCM from an input-pair V_GS replica plus a tail V_DS replica, both
       scaled with I_t, and the smaller replica swing of R3.
     - system prints tail_margin_mv, the least V_DS - V_DSsat of the filter's
       tails at the calibrated code. 18 mV at tt, 44 mV at ss_cold, 11 mV at
       ff_cold and -9 mV at ss_hot, where a g_t tail is just out of
       saturation at code 55. The filter still meets every system row there,
       and the margin stays open for the next design pass.
   * - R9
     - serious
     - 30 whole-circuit runs of 8 to 10 minutes exceed 30 minutes on 8 cores.
     - Circuit faults aim at the startup row, the CPU time of one system run
       and of the whole sign-off run are recorded.
     - timed system run at ss_hot, timed ``make check``. The whole-circuit
       system run took 806 s at ss_hot (824 to 904 s over the corners) and
       the replica-side mismatch samples about 7 minutes each, and the whole
       ``make check`` in a clean clone 24.0 minutes on 8 cores (162 CPU
       minutes). Only the reference source's breakpoints had to be
       removed (design note 7); the replica-only search of R9 is used for the
       mismatch samples.
   * - R10
     - serious
     - The PMOS loads add about 4kT times 170 uS, and the filter reads 72 to
       81 nV/rtHz at ss_hot.
     - Noise referred to the quadrature gain, C of 10 pF, PMOS loads at L 2 um.
     - system noise_nv at every corner. 36.4 (ss_cold) to 48.7 nV/rtHz
       (ss_hot) against the quadrature gain (schematic .noise).
   * - S1
     - serious
     - At 40 mV peak differential the replica's g_t compresses by 2 to 4 %,
       which with the step and count errors breaks the centre budget at
       ff_cold.
     - The replica is regulated to 30 mV peak differential (15 mV per side)
       by a mean-square detector with a gain of about 3.5 ahead of its
       followers, so the set-point no longer leans on a follower's threshold,
       and TARGET absorbs the typical ratio: 131 with the drawn core, whose
       replica nodes carry more wiring than section 1's.
     - ``make ratio`` at the four corners: the regulated replica runs at
       0.9967 (tt, ss_cold) to 0.9978 (ff_cold) of the section-1 centre, a
       spread of 0.11 % (schematic, doc/ratio.rst), with 23 to 30 mV of
       amplitude but 1.6 mV at ss_hot and code 53, where the replica started
       at that code has not yet reached its amplitude 14 us after OSC_EN.
       On the extracted core the calibrated centre lies at 2.001 to 2.021 MHz
       over the corners (clean-clone system run).

3 Review of the first cut
=========================

The first whole circuit on transistors was reviewed from its netlists,
benches, configuration and the waveforms of a clean-clone sign-off run, and
the plan of the next work items was read against it. The table gives each
finding, its fix and the run that covers it, with that run's result. Results
name their run and view. "Development run" means a ``signoff sim`` run of the
committed bench on this design in the work tree, before the clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, result
   * - F1
     - serious
     - Under mismatch 2 of 10 samples ended the search at code 16 with the
       filter at 1.83 and 1.84 MHz, one with CAL_ERR. In one, the
       comparator's offset plus half its hysteresis exceeded the 9 to 13 mV
       that the loop held, so OSC_CLK stopped while the replica ran on.
     - Comparator preamplifier and larger detector references (design note
       13): 3-sigma offsets 8.0 mV and 10.0 mV, 12.8 mV together against
       30 mV (25 seeds at tt, each block alone, schematic), above the third
       of the amplitude that section 4 of the plan asks. Replica g_b line of
       note 10, which holds 24 to 31 mV at the codes of the search.
     - Project rows centre_frequency_mismatch and
       calibration_error_mismatch over the 10 samples, met in the
       clean-clone run on the extracted core: codes 20 to 22, centre 1.944
       to 2.029 MHz, no CAL_ERR.
       The 30-seed record at ss_hot (``make mc MC_CORNER=ss_hot
       SAMPLES=30``, doc/mc_ss_hot.rst, extracted core): all 30 centres
       inside 1.991 to 2.081 MHz, 7 samples with CAL_ERR, where the
       replica stops after an up-step at codes 56 to 62 (design note 21);
       open.
   * - F2
     - serious
     - At ss_hot the trim topped out at code 60 and the replica held
       5.8 mV.
     - g_b made of pairs like g_r (note 10): the needed ratio lies between
       0.96 and 1.25 g_r over codes 0 to 63 at the four corners, inside the
       trim's 0.73 to 1.42 (AC runs of one replica section before the wider
       loads of note 14, schematic).
     - startup across the top of the range (60 to 63 to 48) at ss_hot:
       27 mV at code 63 against 38 mV at code 20, 29 % under the set-point
       (clean-clone run, schematic replica). Not yet met from a cold start:
       ``make range`` (doc/range.rst, schematic) finds 22 to 31 mV at every
       code at tt, ss_cold and ff_cold, but at ss_hot 13 mV at codes 0 and
       48 and under 1 mV at 56 and 63 after 8 to 14 us, where the slow
       integrator has not yet moved VBB from its reset value.
   * - F3
     - serious
     - Amplitude loop overshoot of 32 % at tt and 346 % at ss_hot.
     - Proportional gain about 10, capacitors on VPK and VPKREF, the g_b
       line of F2 (note 12). Not yet met after three attempts (note 16).
     - amplitude_loop_overshoot, pending with its best figures: 16.7 % (tt),
       7.9 % (ss_cold), 28.9 % (ss_hot), 22.2 % (ff_cold), clean-clone run
       of the startup bench, schematic.
   * - F4
     - moderate
     - A g_t tail at ss_hot 9 mV out of saturation.
     - PMOS loads 120 um wide and VCM replica device 0.45 um wide (note 14).
     - Project row tail_saturation (system tail_margin_mv at least 0),
       clean-clone run on the extracted core: 41.5 mV (tt), 68.1 mV
       (ss_cold), 32.0 mV (ss_hot), 26.6 mV (ff_cold); 50 mV, the aim of R8,
       is not reached at tt, ss_hot and ff_cold.
   * - F5
     - serious
     - The calibration deck of a sample and its response deck drew
       different dies, and section 1 took the replica's draws.
     - Section 2 is the last instance of murtrack; a sample calibrates on
       murtrack_cal, written by the system bench from murtrack.spice without
       section 2.
     - Review bench die (``signoff sim benches/review.toml die --corner tt
       --samples 2 --schematic``): the g_t device XMT1 of the replica shifts
       by -3.058 and -2.415 mV in both decks of samples 1 and 2, and section
       1's by -0.747 and -6.639 mV in both.
   * - F6
     - serious
     - Tail probes named devices inside mt_core, which the extracted core
       renumbers.
     - Section 1's tails are read by their drain nets, which keep their
       names in the flat extraction (xf_xi_tt), and V_DSsat is taken from
       section 2's identical tails.
     - system on the extracted core prints tail_margin_mv at every corner
       (F4). Unit tests read a flat and a hierarchical core.
   * - F7
     - serious
     - LVS of mt_core cannot match a schematic with wire-load capacitors.
     - ``make lvsview`` writes the core's levels without them, under names
       of their own.
     - ``make core``: DRC clean and LVS match on the core, LVS failure under
       the planted fault gt_gate_on_outp_q (sign-off of mt_core.toml).
   * - F8
     - moderate
     - model_agreement compares two quantised searches near a tie.
     - The model bench will compare at the code the transistors held.
     - Open with the model, which is not built yet.
   * - F9
     - serious
     - CPU time of the next work items.
     - Sample transients end 0.4 us after DONE; the system runs simulate a
       reduced extraction (note 15).
     - The extracted system run at ss_hot did not finish in 30 minutes on
       Magic's netlist as written. With the reduced netlist the clean-clone
       ``.ci/run`` took 35.5 minutes and 231 CPU-minutes; the minutes of each
       bench are in doc/cpu_time.rst.
   * - F10
     - minor
     - first_edge_us read the comparator's level at enable as an edge.
     - The first OSC_CLK edge after KICK is reported.
     - system first_edge_us: 1.08 us (tt), 1.51 us (ss_cold), 1.10 us
       (ss_hot), 1.37 us (ff_cold) after EN, clean-clone run on the
       extracted core.

4 Review of the drawn core, model, logic and flow
=================================================

Once every part existed, the whole design was read again: a clean-clone
sign-off run, the waveforms of failing mismatch samples, further dies drawn
with another seed, the model and its bench, mt_cal with mutated copies and
its flow, and a fresh clone tried as a new user would. The table gives the
findings that the design has acted on so far, each with its fix and the run
that covers it, or, where the fix is not built yet, what stands. The other
findings of that reading (the centre accuracy under mismatch, the model's
agreement, yield and noise, the first commands and the datasheet) are still
open.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, result
   * - G1
     - serious
     - The mean-square detector gives 0.12 to 0.2 mV per mV of envelope, the
       size of the loop's offsets and of the replica's DC offset: in ss_hot
       mismatch sample 15 the loop's null lies below what a stopped replica
       reads, the loop drives VBB 75 to 106 mV below VCM (never above
       0.73 V) and stops the replica (CAL_ERR).
     - Not built. A detector that samples I and Q at the comparator's edges,
       whose reading cancels the replica's offsets, and a comparator behind
       coupling capacitors (section 5); the records of design notes 21 and
       23 corrected from these waveforms.
     - Development runs of the detector (design note 26): 1.33 to 1.44 mV
       per mV at the four corners, nominal dies. 7 of 30 ss_hot samples
       still end with CAL_ERR in the design (pending list).
   * - G2
     - serious
     - The integrator runs from OSC_EN, 32 cycles before KICK, and is kept
       slow against windup; at ss_hot the envelope sags 25 to 42 % after
       each up-step and the overshoot reaches 28.9 % (22.2 % at ff_cold).
     - Not built. The integrator held until KICK and a start clamp in a
       redesigned error amplifier (section 5).
     - Development runs (design note 26): the built loop with only its
       integrator held until KICK overshoots 22.4, 16.1, 25.2 and 26.1 % at
       tt, ss_cold, ss_hot and ff_cold; amplitude_loop_overshoot stays
       pending.
   * - G5
     - serious
     - The reset test held EN low for the whole run and read the outputs
       once. With the reset of trial_bit removed it found no unknown
       output, and the calibration then ended after its first count with
       DONE and no CAL_ERR.
     - The reset test releases EN with known inputs and a replica model
       running from KICK, and checks every output at every CLK_REF cycle
       until 16 cycles after DONE, on the RTL, on the flow's synthesised
       netlist and on its routed netlist. The end-of-count logic of mt_cal
       carries an unknown register on to its outputs (design note 24).
     - Rows logic_reset (RTL and synthesised netlist, logic bench) and
       logic_reset_routed (routed netlist, flow bench); planted fault
       trial_bit_not_reset, which fails logic_reset. Development runs of
       both benches through ``signoff sim``, and the clean-clone runs of
       5d0cead, 31f2ac9 and 33f3b18: no output unknown in 1,415 cycles on
       each of the three views; with the fault, 9 outputs unknown on the
       RTL, caught by logic_reset.
   * - G6
     - serious
     - At tt and 1.32 V the supply deck's operating point was not solved
       and went on from a transient one; the startup bench's did the same
       at ss_cold.
     - The small-signal decks of the system bench and the startup deck set
       1e-12 S from every node to ground in every solve (design note 27).
       The first commands of a new user stay open.
     - Development decks over 24 cases at tt (1.08 to 1.32 V, codes 19 to
       24): every operating point converged by gmin stepping; tt at 1.2 V
       keeps code 22 with unchanged figures; startup at ss_cold without the
       fallback (``signoff sim``, schematic); system bench at tt at 1.08 and
       1.32 V, extracted core: codes 22 and 21, 2.005 and 2.003 MHz, every
       small-signal operating point solved (doc/crossed_corners.rst,
       section 6).
   * - G8
     - serious
     - ``.ci/run`` took 77.6 to 87.5 minutes on 8 cores. The model fault
       reran the 18-minute model bench at four corners, and each system
       run took 17 to 21 minutes, almost all of it the calibration
       transient.
     - The model fault reruns a short bench at tt, the model's own search
       and response of the nominal die from its block runs.
       The whole-circuit corner runs end 3.2 us after DONE, with the idle
       current taken over 2 us from 1 us after DONE. The calibration
       transient keeps ngspice's default solver and step control: a larger
       step moved the code at ss_hot and the co-simulation cannot go back
       in time, and KLU moved a tie in one mismatch sample (design note
       25). The drawn core's sign-off runs beside the filter's.
     - Clean-clone ``.ci/run``, minutes of each run in doc/cpu_time.rst:
       43.7 minutes and 284 CPU-minutes (commit 33f3b18), every code and
       figure of the filter as in the run of 94fd243 but the idle current
       (+0.15 to 0.33 %). The attempts before it took 42.7 minutes with KLU,
       which moved one sample's code (5d0cead), and 49.4 minutes without
       it on a slower machine (31f2ac9).
   * - G11
     - serious
     - A die of another seed ends with CAL_ERR at every corner: its
       replica's DC offsets (14 mV on Q) read as envelope in the detector
       and shift the comparator's threshold, and the comparator stops
       toggling after the loop has driven the envelope down.
     - Not built: the same detector and comparator as G1.
     - Not yet rerun.
   * - C1
     - serious
     - Section-1 common mode oscillated, 535 mV peak to peak at tt
       (extracted core); the cmfb bench's current ratio had the wrong sign.
     - Common-mode capacitors to the load gates (design note 28).
     - cmfb and tone rows.
   * - C2
     - serious
     - Mismatch dies at tt, ss_cold and ff_cold (schematic core) end with
       CAL_ERR, one 30 % fast without it.
     - Counts across a missed edge end with CAL_ERR (section 7); loop not
       mended (design note 29).
     - make mismatch rows, pending.


5 Plan of the amplitude loop
============================

This plan replaces the amplitude loop of findings G1, G2 and G11 of the
review of the built design (murtrack design review, section 5). It was read
by one reviewer with no part in it (section 6) and fixed as below. It is not
built yet: the facts it rests on come from development decks of the
startup bench's circuit (schematic replica, DAC, detector, error amplifier
and comparator; not committed) and from the startup bench's sign-off
waveforms of the built design.

Facts the plan rests on
-----------------------

* VCM follows the code: 0.46 V at ff_cold code 0 to 0.86 V at ss_hot code
  63 (operating points, development decks). A gain stage with its input at
  VCM has no headroom at the top: an NMOS pair with PMOS diode loads of gain
  2.1 at tt code 32 falls to 0.21 at ss_hot code 63.
* The comparator's delay is 30 to 42 degrees of the oscillation at every
  corner and code of the startup bench (built design, sign-off run), since
  its bias follows the replica's.
* The mean-square detector's followers work at a swing near n U_T, where a
  follower with a constant sink reads a square law, not the peak.

Loop
----

1. Comparator coupling. Each replica I output drives a 0.5 pF cap_cmim into
   a node of the comparator's own. Transmission gates hold those nodes at
   VCM until KICK; after KICK they float, and the gates' off conductance
   (about 2 pA at 85 C) moves them by under 1 mV over a calibration. Nothing
   else switches these nodes (design note 26).
2. Replica damped until KICK. RUN, an SR latch set by KICK and reset while
   OSC_EN is low, holds the integrator and VBB until KICK, VBB at the lower
   clamp's level, about VCM - 0.3 V, where the steered pairs are off and the
   clamp does not fight the hold (R9). KICK comes 96 reference cycles after
   OSC_EN, so that the transient of the clamps' release, of the size of the
   replica's offset, has decayed to about 6 % when the comparator's coupling
   stores it (R8); this changes mt_cal and goes through its Icarus bench, its
   reset test and the flow, and adds 2 us to the calibration.
3. Comparator, mt_comp unchanged, on the coupled I nodes: its threshold is
   its own offset and hysteresis, with the code-to-code change of the
   replica's I offset after the storage (up to 17 % of it) in its budget.
4. Detector: the replica's outputs sampled at the comparator's edges. Q is
   at its peak where I crosses zero: at a rising OSC_CLK edge QN is high and
   QP low, at a falling edge the reverse (R7). At each edge one floating
   capacitor holds QN - QP (QP - QN at a falling edge) and one holds IP - IN
   (IN - IP), and in the next half period the two are stacked in series
   between VCM and the slave VPK, itself referenced to VCM. No
   preamplifier (R1, R4). The sample is sqrt 2 A cos(phi - 45 degrees) for
   the comparator's delay phi, 1.33 to 1.44 mV per mV of envelope in
   development runs at the four corners. Every DC offset of the replica
   cancels between the rising and the falling edge. VPK is cleared to VCM
   until RUN (R6) and while no OSC_CLK edge has come for 2 us.
5. Reference: VAMP, above VCM by an IREF copy through rsil (mt_dac's
   resistor doubled), so that the set-point is near 30 mV at tt.
6. Error amplifier: a PI amplifier from VPK and VAMP to VBB that works with
   its inputs at VCM up to 0.86 V at 1.08 V, with a null within 2 mV, K_p
   times the detector's gain of 2 to 3 (R2), a proportional range of at
   least +-60 mV that does not rail, an integrator released by RUN and held
   until the first sample reaches VAMP (a start clamp, R2), its capacitors
   referenced to VCM, and its bias from IREF (R5). The attempts of design
   note 26 fixed these figures; the block is designed against them before
   the loop is closed.

Budgets, to be shown by block runs
----------------------------------

* Detector gain: error signal at least 1 mV per mV of envelope and within
  +-30 % over codes 0 to 63 and the four corners. A Q sample alone gave 0.70
  to 0.84 mV per mV; the stacked I and Q samples give 1.33 to 1.44
  (development runs, nominal dies, code 20, four corners).
* Loop offset, 3-sigma, referred to the envelope, replica included, at most
  a fifth of the set-point: the reference current and rsil, the error
  amplifier's input devices and mirrors, charge injection of the switches,
  each term listed (R5).
* Comparator: 3-sigma offset plus half its hysteresis plus the untracked
  change of the replica's I offset, below the least envelope after any code
  step.
* VBB ripple at the oscillation frequency below 10 mV; overshoot at most
  20 % after start-up and after each step of the startup bench at the four
  corners, beside a loop model from block-run gains.
* Mismatch: 25-seed block runs at ff_cold and ss_hot at the codes each
  search visits, then the mismatch records.

6 Review of the amplitude-loop plan
===================================

The first version of the plan of section 5 was read by one reviewer with no
part in it, given the requirements (architecture budgets of the amplitude
loop, findings G1, G2, G11 and P1, P2, P4, P6) and the plan. The reviewer
ran operating-point and DC runs of single devices at the four corners and a
discrete-time model of the envelope loop with gains of its own estimate,
and simulated no circuit. Its findings and their fixes in the plan are
below; none is yet covered by a run of the built loop.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 40

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
   * - R1
     - serious
     - The preamplifier's tail followed the code: its gain spans 1.10 to
       2.97 over codes 0 to 63 and the corners, beyond +-30 %, and the
       error signal falls to 0.77 to 0.91 mV per mV at ss_hot code 0.
     - No preamplifier; the I and Q samples of each edge are stacked.
   * - R2
     - serious
     - Alternating shares of 0.2 pF into 0.8 pF set complex loop poles of
       radius 0.89 a half period; with K_p about 25 the loop model rings
       (about 70 % overshoot at ff_cold), and start-up with VBB at its top
       overshoots 78 to 257 %.
     - K_p times the detector gain of 2 to 3 and a start clamp; the error
       amplifiers tried in development runs overshot by 13 to over 100 %
       (design note 26), so the error amplifier is designed as a block
       first.
   * - R3
     - serious
     - Alternating rising and falling samples leave 0.22 G a peak to peak on
       the detector for an offset a, 54 to 81 mV of VBB ripple at a
       3-sigma preamplifier offset.
     - No preamplifier ahead of the samples, the replica's offsets
       cancelled by the sampling, and a VBB pole filtering at the
       oscillation frequency; development runs with alternating shares
       showed 13 to 66 mV of VBB ripple with the built error amplifier and
       1 to 7 mV with a pole on VBB.
   * - R4
     - serious
     - A PMOS pair after a PMOS-diode-loaded preamplifier has 0.046 V for
       its tail against 0.124 V needed at ss_cold.
     - No preamplifier; the error amplifier's input stage is designed for
       inputs at VCM (design note 26).
   * - R5
     - moderate
     - Loop offset underestimated: the reference pair alone 4.3 mV
       3-sigma referred to the envelope, the error amplifier's bleed
       mirrors 1.3 to 1.6 mV sigma, 5.4 mV in all against 4.6 mV at
       ff_cold.
     - No reference pair (VAMP against VPK); no bleed mirrors; every term
       in the budget.
   * - R6
     - moderate
     - Samples undefined before the first edge: stale values of 30 to 50 mV
       drive VBB down and the kick decays.
     - VPK cleared to VCM until RUN and when no edge comes for 2 us (built
       in the development decks: the detector reads no envelope at KICK).
   * - R7
     - moderate
     - The inverting preamplifier put the low samples on VPK: positive
       feedback.
     - No preamplifier; QN is high at the rising edge.
   * - R8
     - moderate
     - At ss_hot code 32 the clamps' release transient decays with
       1.07 us, so 39 % of it is stored at KICK; with the code-to-code
       drift, up to 6.6 mV reaches the comparator of the G11 die.
     - KICK 96 cycles after OSC_EN (about 6 % left); the drift in the
       comparator's budget.
   * - R9
     - minor
     - VBB held at VSS fights clamp_low, 28 to 37 uA for 1 us.
     - VBB held at the clamp's level.

7 Review of the period check
============================

The period check of mt_cal (design note 29; datasheet, section 5.2) was
read as part of a plan for the calibration by one reviewer with no part in
it, given the facts of the built circuit, the failing dies and the
architecture's budgets. Two further reviewers read later versions of that
plan, whose amplitude-loop parts are not built (their findings are in
design note 29). The plan of the check:

  mt_cal compares each period of a count, from the second on, with the
  period before it, in whole CLK_REF cycles at the synchronised edges; a
  period off its predecessor by more than a quarter plus one cycle ends the
  search as the watchdog does, with the code held, DONE and CAL_ERR high
  and OSC_EN low. The first period of a count is only stored, since the
  replica may still settle from the code change before it.

The reviewers worked the check by hand against the periods of the search
(7.6 to 40 cycles) and reported:

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 40

   * - No.
     - Severity
     - Failing case
     - Fix
   * - V1
     - minor
     - A replica that misses every other edge steadily through one trial
       gives a reference of two periods and counts of two periods, so that
       trial reads slow; in the most significant trial of a die whose code
       is 20 the search ends near 31 or 32 with no CAL_ERR.
     - Not fixed: an absolute bound on the period cannot tell this from the
       search's own range of 7.6 to 40 cycles. Stated as a limit of the
       check (datasheet, section 5.2).

They found no failing case in the synchroniser's quantisation (at 7.6
cycles a period, 8, 9 and 6 differ by 3 against a threshold of 3, which
passes since the check needs more than the threshold), in the first period
after the largest code step (a period ratio of about 1.16) or in the
calibration time (37 to 44 us against 60 us).
