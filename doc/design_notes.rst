.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met on murtrack, causes and fixes
.. ---------------------------------------------------------------------------

=========================
murtrack design notes
=========================

Each note below records one failure met while the design was built, its
cause and its fix. Notes 1 to 9 come from the first cut on schematics, with
the development decks that preceded the committed benches. Notes 10 to 20
come from the drawn core, the repairs of the calibration and the crossed
corners; their figures are schematic unless a note names the extracted core.
Notes 21 to 23 come from the mismatch record at ss_hot and the model, and
notes 24 and 25 from the reset test and the run time of the calibration
transient, note 26 from the development runs of the redesigned amplitude
loop, note 27 from the operating points of review finding G6, note 28
from the common-mode loops of a section, and note 29 from the mismatch dies
that fail to calibrate at tt, ss_cold and ff_cold.

1 Tail fingers unlike the bias diode
====================================

The first transconductor drew its tails with 10 to 14 um fingers, while the
VBN diode of mt_dac is made of 2 um fingers. At equal V_GS a 10 um finger of
SG13G2's sg13_lv_nmos carries 1.54 times, and a 14 um finger 1.76 times, the
current per micron of a 2 um finger, so every tail ran far above its intended
multiple of I_t. Every tail is now drawn in 2 um fingers (1.8 um for MBS), and
the widths were set again from the measured tail currents.

2 Calibrated codes at the bottom of the DAC
===========================================

With the first tail ratios the AC centre of the two-section cascade reached
2.0 MHz at code 12 to 13 at tt and at code 2 at ff_cold, too close to the end of
the range for the neighbour comparison. All signal tails were scaled by 0.8, so
that the codes that centre the cascade are now 20 (tt), 26 (ss_cold), 52
(ss_hot) and 6 (ff_cold), from an AC code search with mt_dac at each corner.

3 Common-mode offset of the outputs
===================================

The first common-mode loop set the whole load current through a PMOS diode fed
by the CM amplifier. The ratio between the VBN-derived currents and the load
demand moved with V_DS from corner to corner, the amplifier ran out of range,
and the output common mode sat 93 mV below VCM at ss_hot and 39 mV above it at
ff_cold, which put the g_t tails into triode at ss_hot. Half of the load
current now comes from a VBN copy (MBS) held at the tails' V_DS by a cascode
whose gate is VCM, and the CM amplifier supplies the other half with a range of
plus and minus 50 %. Its PMOS pair has its wells at the common source and a
wider tail. The offset is now +17 mV at tt, -1 mV at ss_cold, -27 mV at ss_hot
and +37 mV at ff_cold.

4 Replica g_b pair too weak
===========================

With the g_b pair as small as g_r's, the replica needed a g_b tail of 2.8 I_t
to reach its critical point, and the pair ran at 4.5 uA per square. The pair is
now 4 um wide with 800 ohm of degeneration, so that the filter's own g_b (0.2
I_t) and the replica's (about 2 I_t) both stay in reasonable inversion.

5 Replica amplitude runs away
=============================

The first g_b trim gave the replica 0.9 of its critical current with VBB at its
bottom. Its nodes then differ from the AC section only by the peak detector and
comparator, and the oscillation still grew to 180 mV peak differential with
VBB at its bottom. The critical g_b tail was measured by AC at tt and code 20
(18.6 uA, with a g_r tail of 19.1 uA). The fixed part of the trim is now 0.72
of it, the steered part spans up to 1.44, and the amplitude regulates at about
30 mV peak differential at tt.

6 Common-mode ringing of unloaded nodes
=======================================

In the first calibration transient the replica's nodes swung together by
plus and minus 0.27 V at about 60 MHz, which drove the comparator into
chatter and held the time step below 1 ns. The cmfb bench had loaded the
section with the 0.5 pF pin loads, which hid the problem: with the 20 fF that a
replica or section-1 node carries, the loop crossed unity near 40 MHz and the
folded phase margin was 20 degrees. Each section node now has a 0.5 pF cap_cmim
to VSS (0.25 pF more on the differential capacitor, calibrated out), and the
cmfb bench loads the section as the replica is loaded. The phase margin is now
114 degrees at tt. That bench's loop gain was in error, and note 28 moves
these capacitors from VSS to the load gates.

7 Calibration transient over 30 minutes
=======================================

A pulse source for the 32 MHz reference sets four breakpoints a period, and
ngspice restarts with a small step after each one, so the step stayed near
0.3 ns with nothing else happening (1,700 points a microsecond on about 430
PSP devices). The reference is now a full-swing 32 MHz sine, as from a
clipped-sine TCXO, through 1 kohm, which sets no breakpoints. Together with the
fix of note 6, a 3 us stretch of the transient went from 128 s to 27 s.

8 Operating point stopped at ss_cold
====================================

The first clean-clone run of the system bench stopped at ss_cold before its
first time step, with "too many analog/event-driven solution alternations".
Before its 0.3 us delay the sine reference rested at VDD/2, exactly on the
single threshold of the input bridge, so the logic input toggled on every
iteration of the operating point. The sine now starts at -90 degrees, which
holds it at 0 V until it runs. The ss_cold system run then completed
(schematic, system bench, code 26, centre 1.984 MHz).

9 Noise spectrum not found
==========================

The first system run at tt failed after its calibration because the AC deck
looked for its noise spectrum in the plot noise1, which ngspice had named
noise2 after an operating point and two AC sweeps. The noise analysis now runs
first in the supply deck, where its spectrum is noise1.

10 Replica g_b starved at the top of the range
==============================================

The first replica cancelled its loss with the small g_b pair of mt_gm run at
about 2.6 I_t from a line of its own. That pair worked at another current
density and inversion level than the g_r pair it cancelled, so the ratio it
needed moved with the code, and at ss_hot the trim topped out at code 60 with
5.8 mV left of a 30 mV set-point. The replica's own g_b now runs at the
filter ratio, and cross-coupled pairs made like g_r (8/11 of its width, 11/8
of its rsil, 8 tail fingers on the same line) cancel the loss: 0.73 g_r fixed
and up to 0.73 g_r steered by VBB on each node pair. The needed ratio now lies
between 0.96 and 1.25 g_r over codes 0 to 63 at the four corners, inside the
trim range of 0.73 to 1.42 (AC runs of one replica section before the wider
loads of note 14, schematic).

11 Added pairs pulled the replica's common mode
===============================================

Drawn from the replica's nodes, the tail current of the added pairs made the
common-mode loop carry up to 28 % more current than section 1's, which moved
the operating point of g_t and shifted the replica by -1.4 to -2.2 % against
the section, differently at each corner. PMOS copies now return each added
tail current to its node pair, so the section's loads carry exactly the
filter's current. The replica then runs at 0.997 of the section-1 centre at
every corner (0.06 % spread, schematic), and TARGET is 128.

12 Amplitude overshoot after a down-step
========================================

The detector's bias follows the code, and after a down-step VPK fell faster
than VPKREF, a false error of 10 to 18 mV that the proportional path (gain
about 40) turned into a VBB swing to its clamp: 30 to 48 % overshoot. VPK and
VPKREF now carry 1.35 pF and 1 pF of cap_cmim, and the proportional gain is
about 10 (M_copy of mt_erramp 2 um in place of 9 um). A faster integrator was
tried and wound up by 180 mV between OSC_EN and KICK, so the integrator stays
slow.

13 Comparator and detector offsets against the amplitude
========================================================

In one mismatch sample of the first cut the regulated replica held only 12 mV
at code 32, because the detector's offset moved the set-point, and after the
step to code 16 the comparator's offset plus half its hysteresis exceeded the
amplitude: the replica still ran at 1.805 MHz, but OSC_CLK stopped and the
watchdog ended the search. The comparator now has a 5 um by 1.5 um NMOS
preamplifier pair ahead of a PMOS-input latch (3-sigma offset 8.0 mV, 25
seeds at tt), and the detector's reference, bias and mirror devices are 16
times larger in area (3-sigma set-point error 10.0 mV). Together they reach
12.8 mV (root sum square) against 30 mV, above the third of the amplitude
that the budget asks. Larger input pairs were tried and slowed the detector
after enable until the start-up overshot by 72 %.

14 Tail headroom at ss_hot
==========================

At ss_hot and code 55 the g_d tails of section 2 sat 18 mV out of saturation
(V_DS - V_DSsat, operating point), since section 1's outputs lie 33 mV below
VCM there and the PMOS loads, at L 2 um and 60 um wide, needed 0.29 V of
V_SD. The loads are now 120 um wide (six 20 um fingers, and the CMFB diode
MCP 24 um to keep 1:5), which returns about 60 mV at the top of the supply,
and the VCM replica device of mt_dac is 0.45 um wide in place of 0.6 um, which
raises VCM by 20 to 60 mV. The least tail margin of a calibrated system run
went from -9 mV to 34 mV at ss_hot and from 18 to 48 mV at tt (schematic,
system bench), against the 50 mV that the plan aims at.

15 Extracted transient too slow
===============================

The first system run on the extracted core had not finished its calibration
transient at ss_hot after 30 minutes, against 10 minutes for the schematic.
Magic lists each transistor finger as a device (611 fingers, which merge
into 163 transistors) and writes 5,546 couplings between inner nets, most of
a few attofarads. On a 6 us stretch of the calibration at
ss_hot, merging the fingers and grounding the couplings below 1 fF took 92 s,
against 55 s for the schematic core and over 6 minutes for the netlist as
extracted; keeping the couplings down to 0.5 fF took 119 s. The system runs
now simulate Magic's netlist reduced that way (layout/reduce_core.py), which
keeps every coupling of 1 fF or more, the I-to-Q couplings of the signal nets
among them.

17 Core bench stalled at ss_cold
================================

On Magic's netlist as extracted, one operating point of the core bench's
replica at ss_cold ran for over 16 minutes after dynamic gmin stepping, in
the first clean-clone run with the drawn core, while the other corners took
one to two minutes a run. The core bench now simulates the same reduced
netlist as the system runs, with 401 points from 1.3 to 3.6 MHz for the
replica's resonance and 391 from 0.6 to 4.5 MHz for section 1, and all four
corners take 30 s together.

16 Amplitude loop overshoot, three attempts
===========================================

The row amplitude_loop_overshoot (at most 20 % after start-up and after each
code step of the startup bench) is still missed. The attempts so far, all on
the schematic replica:

1. First cut, g_b from the small pair of mt_gm, proportional gain about 40:
   32 % at tt and 346 % at ss_hot, where the trim topped out at code 60.
2. g_b line of note 10, proportional gain about 10, capacitors on VPK and
   VPKREF (note 12), bench steps 20 to 52, 52 to 60, 60 to 20, 20 to 4, 4 to
   63 and 63 to 48: 13.9 % at tt, 16.6 % at ss_cold and 17.1 % at ff_cold,
   218 % at ss_hot, where after the jump from code 4 to 63 the envelope fell
   to 12 mV and had not recovered in 10 us.
3. Wider loads and higher VCM (note 14), comparator and detector of note 13,
   bench steps 20 to 52, 52 to 60, 60 to 63, 63 to 48, 48 to 20 and 20 to 4
   (the search never jumps from code 4 to 63; its largest step up is 32 to
   48): 16.7 % at tt, 22.2 % at ff_cold and 28.9 % at ss_hot. A smaller
   VPKREF capacitor gave 15.5, 21.8 and 29.0 %, a larger one 22.0, 28.6 and
   28.7 %, and half the proportional gain 13.3 % at tt and 22.0 % at ff_cold
   but 76 % at ss_hot, so the design keeps the values of attempt 2.

Two causes remain. At ss_hot and code 63 the needed ratio is 1.25 g_r, VBB
sits at the top of its range and the replica holds 27 mV, 29 % under its
38 mV set-point there; after the step to 48 the envelope rises to 56 mV, and
the integrator, kept slow against windup between OSC_EN and KICK, takes over
8 us to bring it back. At ff_cold the step from 20 to 4 lifts the envelope
from 23.7 to 28.8 mV within 0.2 us, before the loop can act, and it settles
again within 0.5 us; the counter waits two periods after every step, so the
search does not see it. An integrator released at KICK rather than at OSC_EN,
which could then be faster, is the next change to try.

18 Extraction refused by its own configuration
==============================================

The first clean-clone build stopped at ``signoff extract signoff/mt_core.toml
mt_core``: once that configuration named the reduced netlist as the core's
extraction, signoff looked for that file before writing Magic's netlist, from
which the file is made. Magic's extraction now runs through
layout/extract.toml, which lists the core with its layout and LVS view only,
and both sign-off configurations name the reduced netlist that the build
writes from it.

19 System run timed out at ss_cold
==================================

A development run of the system bench at ss_cold on the extracted core
stopped at the bench's limit of 30 minutes, in its AC stage, while other
simulations loaded the machine; the clean-clone run later took 25.1 minutes
there. The bench's limit is now 60 minutes, so a loaded CI machine does not
void the corner. No corner, sample or row was dropped.

20 Operating point of the filter unsolved at -20 C
==================================================

With OSC_EN low the replica's tails are off, and its outputs, supply diodes
and common-mode nodes were set by leakage alone. At -20 C the operating point
of the whole filter at reltol 1e-4 failed in Newton, gmin and source
stepping, and ngspice went on from a pseudo-transient end state ("Transient
op started" in the log), which need not be a DC solution. The AC, noise and
supply runs of the system bench were linearised about that state at ss_cold
and at the crossed case ss_cold_high; at the latter it left section 1's I
and Q nodes 320 mV apart in common mode, and the crossed-corner record's
tail margin of -4 mV came from it. Small development decks, not
committed, showed the powered-down replica alone failing the same way, and
converging once its outputs were held.

Fix: four power-down clamps (XCL1 to XCL4, 0.5 um by 0.5 um) hold the
replica's outputs at VSS while OSC_EN is low, so that the off state is
defined and the replica starts from rest at each enable; they are drawn in
the replica's extra NMOS row. The small-signal decks solve their operating
point at reltol 1e-3, as the calibration transient runs, and the system and
core benches now fail when such a deck falls back to a transient operating
point. In the development decks of the whole filter at ss_cold_high with the
extracted core, reltol 1e-3 alone let the operating point converge by source
stepping in 12 s; with the clamps too it converges by gmin stepping in 2 s,
with section 1 symmetric. The least tail margin is then 69.9 mV (extracted
core, signoff sim of benches/review.toml).

21 Calibration errors of mismatch samples at ss_hot
===================================================

The 30-seed record at ss_hot (doc/mc_ss_hot.rst, extracted core) ends with
CAL_ERR in 7 samples, all with the centre inside 2.0 MHz +-5 % (1.991 to
2.081 MHz). The transients of those samples show the cause: the replica
stops oscillating after an up-step of the search. In samples 15, 16, 17, 18
and 23 it stops within 0 to 4 us of the step from 48 to 56 and the watchdog
ends the search at code 56 (48 in sample 17); in sample 13 it stops for
7.7 us at 56, starts again and stops at 60; in sample 7 it stops for 7.0 us
at 60 and for good at 62. The nominal ss_hot die calibrates at 56 without
CAL_ERR.

This note first named a static shortfall of the steered negative
conductance at the top of the DAC range as the cause. The waveforms show
otherwise. Sample 15 was rerun with VBB, VPK, VPKREF, the integrator node and
the replica's outputs saved (murtrack design review, section 5, finding G1;
extracted core). The mean-square detector turns 1 mV of envelope into only
0.12 to 0.2 mV of VPK - VPKREF, so the whole set-point spans a few
millivolts at VPK. In that die the error amplifier's and detector's offsets
move the null by -3.5 mV, and the stopped replica's own DC output offset
(3.3 mV on I, 7.9 mV on Q) reads as -1.7 mV of amplitude: the null lies
below what a stopped replica reads. From code 48 on the loop drives VBB 75
to 106 mV below VCM and switches the oscillation off at a constant code,
the comparator loses it, and the watchdog ends the search 8 us later. VBB
never rose above 0.73 V, against its clamp at 0.894 V, so the steering
range is not the cause. The fix is a detector whose gain is well above the
loop's offsets and which ignores the replica's DC offset, with the
comparator offset-free too; it is planned in the design review's plan of
the amplitude loop and not built yet. The record stays as it is, with its
misses, until the loop is redesigned.

22 Model's section centre 1.6 % low at ff_cold
==============================================

The first block runs of the model held every output pair of murtrack at VCM
with a voltage source on each side, and read the conductances from the
currents of those sources. At ff_cold the model's cascade centre at code 7
came out 1.6 % below the transistors' (1.969 against 2.001 MHz), while it
agreed within 0.5 % at tt. An operating point of the whole filter showed the
cause: the common-mode loops hold the outputs 34 mV above VCM at ff_cold
(0.545 V against 0.512 V), so the held pairs ran at another operating point
than the free ones. Each pair's two sources now return to a node of their
own that nothing else touches, so they set the pair's differential voltage
and leave its common mode to the common-mode loop. The model's centre at the
transistors' code then agrees within 0.05 % at all four corners in the
development runs (extracted core).

23 Calibration errors at ss_hot are not in the model
====================================================

The model counts a die as a miss where the replica's held amplitude, with
the trim VBB at its top, falls below the comparator's threshold and offset
at a code the search visits. It finds no such die at any corner, while 7 of
the 30 mismatch samples at ss_hot end with CAL_ERR (note 21). Development
decks of the model, on the extracted core at ss_hot and not committed,
showed why. The top of VBB is the clamp of mt_erramp, 0.894 V. With VBB
held there, the replica's net conductance at 2 MHz stays negative up to
code 63 (-8.7 uS at code 56, -2.5 uS at 63, against a loss of 62 and 68 uS
in section 1), and a transient at code 60 with VBB held at the clamp grew
from the kick to 135 mV. So the replica does
hold an amplitude at these codes once VBB reaches its top, and a static
shortfall is not the cause. A DC sweep of VBB in the same decks put the VBB
at which the replica's DC conductance crosses zero at about 0.70 V at code
32, 0.76 V at 48, 0.80 V at 56 and 0.87 V at 63. This note then named the loop's dynamics after
an up-step as the cause; the rerun of sample 15 with the loop's nodes saved
(note 21; murtrack design review, section 5, finding G1) shows that VBB
never came near its top there. The loop's offsets, of the size of its
weak detector's whole set-point, put its null below what a stopped replica
reads, and the loop itself stops the replica. The model's miss test sees
neither those offsets nor the replica's DC offset, so its yield at ss_hot is
optimistic against the transistor record; it stands in the pending list as
a project item with that reason until the amplitude loop is redesigned and
the model's miss test rests on the loop's offsets.

24 Unknown search register hidden by the logic
==============================================

With the reset of trial_bit removed from mt_cal, the reset test of the time
held EN low for the whole run, read the outputs once and found none unknown,
while the calibration then ended after its first count with DONE and no
CAL_ERR (at code 33 with the stimulus of the present reset test, RTL). Two
things hid the unknown register. In RTL simulation an if
statement whose condition is unknown takes its else branch, so the
end-of-count test ``trial_bit != 0`` chose the branch that holds the result.
In synthesis Yosys takes the undefined start value of a register without
reset as free, and the flow's netlist of that design kept 37 of 53
flip-flops and 290 of 818 cells, ending at the same point with known
outputs. The end-of-count logic of mt_cal is now written with the
conditional operator, which carries an unknown register on to CODE, DONE and
OSC_EN. The reset test releases EN with known inputs and a replica model
that runs from KICK, and checks every output at every CLK_REF cycle until 16
cycles after DONE, on the RTL and the flow's synthesised netlist (logic
bench) and on the routed netlist (flow bench). Each of the 14 resets was
removed in turn (RTL, development runs). Without its reset, trial_bit gives
9 unknown outputs, CODE 6, and OSC_EN, KICK, DONE and CAL_ERR one each. The
registers state, osc_sync, osc_last, edges, count, miss_last and above are
written before they are read, and the calibration is unchanged (1,415
cycles). Without its reset, timer leaves the search in its bias step with
every output known; the test then reports that DONE never came, which fails
the logic bench. The planted fault trial_bit_not_reset removes trial_bit's
reset and fails logic_reset.

25 Step control of the calibration transient
============================================

A calibration transient takes about 1,000 time points and 3,000 Newton
iterations a microsecond, and spends 80 % of its CPU time in the PSP model's
evaluation. ngspice lowers trtol to 1 in any circuit with a code-model
device ("Reducing trtol to 1 for xspice 'A' devices"), so the option trtol
has no effect there; the control variable xtrtol overrides it. Two effects
of the mixed-signal run limit what the step control may change. First, the
bridges pass an edge at the first time point after its threshold crossing,
so a count near a tie depends on the step sizes and even on the rounding of
the linear solver. Second, d_cosim cannot take Icarus back in time: when
ngspice rejects a time point after Verilog has run to it, the log shows
"Error: time reversal ... in Icarus Shim VPI!" and the input reaches
Verilog late, which the benches treat as a failed run. In development runs
on the extracted core these reversals came at the output changes of mt_cal
(OSC_EN at 1.03 us, KICK at 2.03 and 2.15 us, and at 32.5 us) whenever the
steps there grew: with xtrtol 2, 4 and 7, and with the 10 fF load of CLK_REF
removed. With xtrtol 7 the calibration at ss_hot took half the CPU time but ended at code
55 against 56, since its trial at code 56 counted on the other side of
TARGET. KLU as the linear solver kept the code and the calibration time at
tt and ss_hot and took 7 % off the run, but in the clean-clone run of
commit 5d0cead mismatch sample 5 at tt then held code 21 against 22: its
final neighbour comparison was a tie of counts, and the solver's rounding
moved it. The calibration transient therefore keeps ngspice's default
solver and step control, and its figures are those of the runs before
(doc/cpu_time.rst). Its run time was cut only where nothing is counted: the
whole-circuit corner runs now end 3.2 us after DONE.

26 Redesigned amplitude loop, development runs
==============================================

The plan of the redesigned loop (design review, sections 5 and 6) was tried
in development decks of the startup bench's circuit at the four corners
(schematic replica, DAC, detector, error amplifier and comparator; not part
of the design), over the start and the step from code 20 to 52 and, for the
last two items, over the whole bench. None of this circuit is in the design
yet. What the runs showed:

* The detector works as planned once it samples the replica's outputs
  directly. At each OSC_CLK edge two floating 0.3 pF capacitors hold the Q
  difference and the I difference, stacked in series into the slave VPK,
  which is referenced to VCM. It read 1.33 to 1.44 mV per mV of envelope at
  the four corners (nominal dies, code 20) and followed the envelope within
  about a period. By construction the replica's DC offsets cancel between
  the rising and the falling edge, and taking I with Q leaves a factor
  cos(phi - 45 degrees), within 4 % over the comparator's 30 to 42 degrees
  of delay; no mismatch die has been run.
* A detector behind coupling capacitors on floating nodes drifts. The
  sampling capacitors moved the coupled nodes' DC level at every edge,
  which shifted the comparator's threshold and missed edges. The
  comparator keeps coupling capacitors of its own, which nothing else
  switches.
* Stacked samples transferred to a reference level other than their
  tracking level (VB, 0.2 to 0.35 V, against VCM) carry the parasitic
  charge of that step into the slave: the detector read 40 to 50 mV with
  no envelope. The stack is transferred at VCM, and the set-point is VAMP,
  above VCM by an IREF copy through rsil (its resistor doubled, 216 um).
* A stage at VCM has no headroom at the top of the range. VCM follows the
  code from 0.46 V (ff_cold, code 0) to 0.86 V (ss_hot, code 63); an NMOS
  pair with PMOS diode loads of gain 2.1 at tt code 32 gains 0.21 at ss_hot
  code 63, and an NMOS-input integrator left its range at ss_hot code 63.
* Weak-inversion OTAs whose output node sits 0.2 to 0.3 V from their
  mirror's diode have 3 to 10 mV of systematic offset (DC runs at the four
  corners); NMOS source followers that move VPK and VAMP down one VGS to a
  PMOS-input integrator with 64 um long NMOS mirrors cut it to 0.3 to
  3.5 mV.
* Proportional paths: a PMOS in triode as the resistor of a series R-C
  lost its gain as VBB fell; a proportional current into a follower gives
  at most 0.5 V/V in weak inversion; an OTA connected as a conductance
  from VBB to the integrator gives the ratio of two transconductances but
  rails VBB once the proportional current exceeds its tail. Every one of
  these loops overshot by 30 to 100 % or more at some corner, and some
  stopped the replica and froze the samples.
* The built loop with only its integrator held until KICK (an SR latch
  set by KICK) overshoots by 22.4 % at tt, 16.1 % at ss_cold, 25.2 % at
  ss_hot and 26.1 % at ff_cold over the whole startup bench, against 16.7,
  7.9, 28.9 and 22.2 % for the built design. The overshoots that remain
  come after the down-steps 48 to 20 and 20 to 4, within a fraction of a
  microsecond of the step, and after 63 to 48 at ss_hot, where the replica
  holds 26 mV at code 63 with VBB near its clamp. A 0.5 to 1 pF capacitor
  from VBB to VCM, which makes VBB follow VCM's step, cut the down-step
  overshoots at ss_hot to 14 to 19 % but raised 63 to 48 to 33 and 44 %.

The error amplifier is therefore the open block: a PI amplifier that works
from VCM inputs at 1.08 V up to VCM 0.86 V, with its null within 2 mV, a
proportional range of at least +-60 mV that does not rail, and a start
clamp. Its first cut as a block (DC, AC and short transient runs at the four
corners and codes 0, 20 and 63, inputs from sources) found:

* Plain NMOS mirrors of this kit have a low Early voltage even at 16 to
  64 um of length (current up 9 to 17 % over 0.2 to 1 V), which is the
  cause of the systematic offsets above; self-cascode NMOS mirrors bring it
  to about 2 %, long PMOS mirrors are flat to 0.5 %. With NMOS followers,
  PMOS pairs and self-cascode mirrors the null lies within -0.68 to
  +0.82 mV.
* A proportional pair against a multi-tanh doublet (width ratios 7:1 and
  1:7) that compares VBB with the integrator gives K_p of 1.46 to 2.02 with
  the doublet's tail larger than the pair's, so VBB saturates near
  +-100 to 130 mV and never rails.
* Still open: the integrator's gain spreads from 0.16 to 0.45 per us
  (weak-inversion transconductance and the capacitor corners), the VBB pole
  falls to 0.2 to 0.3 MHz at ss_cold, and the start comparator fires at
  KICK when KICK comes 0.7 us after enable, since the followers take about
  2 us to settle from the bias switch.

27 Operating points lost with the replica powered down
======================================================

Review finding G6: at tt and 1.32 V (the row tail_saturation_high_supply
moved to tt) the supply deck of the system bench, at the calibrated code 21,
went on from a transient operating point. Its log held "singular matrix" at
inner nodes of the extracted core's rsil segments (x519 and x313, then
net_404_64_129, x558, x770 and x838). It also held 532 warnings that rsil
voltages exceeded vmax. The r3_cmc default for vmax is 9.9e9 V, so these
nodes had diverged. Every singular node, and every vmax warning but the 4 of
the DAC's XRamplitude, lies in the replica: the rsil-joined sources and tails
of its pairs, which the powered-down replica leaves to leakage alone. The transient end state was not a DC
solution: OUTP_I was 0.697 V against the 0.657 V that is solved, and section
1's outputs sat at 0.529 V against 0.659 V. The AC deck, which has the same
circuit, converged.

Development decks, not part of the design, on the supply deck's netlist (extracted
core) showed that the operating point exists and that ngspice loses its way
to it:

- Plain Newton rarely converges, at any supply. It failed in all 24 cases at
  tt (1.08, 1.2, 1.26 and 1.32 V at codes 19 to 24). It failed in 35 of 36
  runs of the core alone at four corners, and in 20 of 36 runs of schematic
  section 1 alone. Dynamic gmin stepping is the normal path. Of the 24 cases,
  only tt, 1.32 V and code 21 failed. Eight showed "singular matrix" during
  the first Newton run, in the rsil-joined source clusters of the replica
  (five cases) and of section 1 (three cases).
- Any perturbation that should not matter made the failing case converge
  in 3 to 4 s: 1 Gohm from section 1's tail net xf_xi_td to VSS, the 298
  Rfloat shunts of the extraction's floating metal at 1e9 instead of
  1e15 ohm, or the AC deck's drive of the same inputs. So the floating metal
  of the extraction is not the cause, and the rsil segments are only where
  the runaway shows.
- ".option gshunt=1e-12" also made the case converge. It changes nothing in
  the stepping down to 1e-12 S, and the first Newton run still reported the
  same singular nodes. It keeps 1e-12 S in the last solve, where the plain
  run has 0. So the failure lies in that last solve. Newton started from the
  1e-12 S solution, through .nodeset, converged at once with no shunt at all.
- At the solution, the powered-down replica's nodes have 1e-8 to 7e-7 S to
  the rest of the circuit. mt_erramp's clamp_gate_n has about 3e-11 S:
  1e-12 S on every node moves it by 28 mV. Section 1's nodes have uS and
  more. PSP adds only 1e-15 S from drain to source (PSP103_module.include),
  and no gmin across its junctions. So when Newton cuts off every device
  that touches such a node, almost nothing holds the node.

Fix: the AC and supply decks of the system bench set "option rshunt=1e12",
1e-12 S from every node to ground in every solve. This is the value at which
gmin stepping already solves the circuit. Over the same 24 cases, every
operating point then converged by dynamic gmin stepping, and no "singular
matrix" appeared. At tt and 1.2 V the code stays 22. The printed figures are
unchanged except the tail margin, 41.506 against 41.509 mV. The filter's
responses differ by at most 2e-5 dB, and the supply response by 1e-4 dB at
-90 dB. A circuit fix was not taken. Clamping each leakage-held node of the
replica would take at least 14 more devices in the drawn core. It would
leave out the nodes of mt_erramp and mt_comp and those of section 1. It
would also not cure plain Newton: with 1 Gohm from each of 35 such replica
nodes to VSS, the core alone converged by Newton in 4 of 36 runs, against 1
of 36 without.

The startup bench's deck had the same failure at ss_cold: its operating
point at time zero, with EN low, failed in Newton, gmin and source stepping
and went on from a transient one (sign-off run of the design before this
note). The deck now sets the same option before its transient; at ss_cold
its operating point converges by dynamic gmin stepping, and the bench prints
start_us 2.790 us against 2.765 us and the overshoot 7.930 % against 7.932 %
(``signoff sim`` at ss_cold, schematic replica), with the envelope at every
step within 0.03 mV of the run before.

28 Common-mode loops of a section oscillating
=============================================

A transient of the whole filter at its calibrated code (system bench, tone
runs, extracted core, design of commit 56d8974) showed section 1's common
mode swinging 535 mV peak to peak at tt, 347 mV at ss_cold and 541 mV at
ff_cold from EN rising, with the outputs' common mode following at 119 to
184 mV. Only ss_hot settled (0.83 mV). In that state the tones read a gain
at +2.0 MHz of 1.80 dB at tt and -0.19 dB at ff_cold, against 6.27 and
6.08 dB by AC, and an image rejection of 20.1 dB at ff_cold. The AC, noise
and supply figures describe the filter about an operating point that it
does not stay at.

The cmfb bench had passed with 131 degrees for two reasons. Its current
ratio of Tian's method, the CMO-side over the CMI-side current of the
probe, carried a minus sign. That form reads -1 for a passive break whose
two sides are equal, and it is right only where the CMI side's impedance
is far above the CMO side's. At the break between the CM amplifier's
output (the 137 uS diode MCP) and the load gates (3.5 pF of PMOS gate) the
two sides are comparable above a few MHz, so the loop gain there was
wrong. The bench also read the phase at the first unity crossing. On a
loop of known gain the deck's formula now returns the loop gain to 1e-6
(tests/test_cmfb_post.py), and the margins come from the last unity
crossing, with the gain margin at every crossing of -180 degrees. The
corrected bench gives 4.7 degrees and 2.0 dB at tt and -6.7 degrees and
-2.1 dB at ff_cold (code 20, node load 20 fF, schematic).

The loop has two poles a few MHz apart: the outputs, each with its 0.5 pF
capacitor and the devices on it, and the load gates, 3.5 pF on the diode
MCP, near 5.6 MHz at tt and code 20 by the operating point. With the
outputs' capacitors to VSS the loop crossed unity at 6 to 34 MHz over the
corners and loads, above both. The I and Q loops
of a section couple through the g_t pairs, whose tails conduct 41 uS from
drain to source (tt, code 20) against about 25 uS of a node's own
common-mode conductance, so where the I and Q common modes move apart a
node's conductance is negative and damps nothing.

Fix: the 0.5 pF common-mode capacitors of each node run from the outputs to
the node's load gates (CM_I, CM_Q) in place of VSS. This is Miller
compensation of the loop: the load gates take the dominant pole, and the
outputs' pole moves above the crossover. The load gates carry no
differential signal, so the filter's nodes still see 0.5 pF each. No device
is added and the drawn core keeps its size; the capacitors' bottom plates
join the CM_I and CM_Q tracks (DRC clean, LVS match). The corrected cmfb
bench gives 64.7 to 85.9 degrees and 15.1 to 20.6 dB over the four corners,
the three codes and both loads (schematic). The system bench on the
extracted core (``signoff sim`` at the four corners, and the clean-clone
run of commit 62956a7, which printed the same figures) gives:

- section 1's common mode 0.77 to 1.81 mV peak to peak and the outputs'
  1.0 to 3.0 mV, the 4 MHz product of the tones;
- the replica's common mode 0.84 to 1.33 mV peak to peak over the 2 us
  that end 20 ns before OSC_EN falls, and 1.9 to 6.7 mV over the 10
  mismatch samples at tt, most of it at 2 and 4 MHz (waveforms of that
  clean-clone run);
- a gain by tones of 6.16, 6.65, 4.74 and 6.00 dB at tt, ss_cold, ss_hot
  and ff_cold, 0.06 to 0.19 dB below AC, and an image rejection by tones
  within 0.18 dB of AC;
- at tt, ss_cold and ff_cold the codes of the design before, and AC figures
  within 0.01 dB and 0.01 %, with the supply rejection 1.8 to 2.1 dB higher;
- a supply current after calibration 0.4 to 1.4 % higher than before. The
  operating point with the replica off draws 0.6550 mA at tt and code 22
  in both designs; the transient now settles to it, 0.6550 mA 20 us after
  OSC_EN falls, where the limit cycle of the loops averaged 0.649 mA.

At ss_hot the search now ends at code 57 in place of 56, while the
replica's frequency at each trial code moved by at most 0.03 %. In the
final comparison code 57 lies 0.06 % fast of TARGET and code 56 0.55 %
slow, so their counts over 8 periods would be 130.9 and 131.7 against
TARGET 131. The counts are whole numbers either side of those values. The
run before counted 56 at least as near and held it, since a tie keeps the
lower code, and the runs now count 57 nearer. At code
56 the filter's AC figures equal those before the fix to 0.006 dB. At code 57 the centre is 2.019 MHz and the image rejection
26.9 dB, 0.13 dB under the stretch goal of 27 dB. The startup bench
(schematic replica) moved by up to 1.5 points of overshoot, to 17.8 % at tt,
8.6 % at ss_cold, 28.8 % at ss_hot and 23.7 % at ff_cold, the largest after
the down-steps.

Two faults of the new tone runs and replica figure were met in the
clean-clone run of 62956a7 and mended after it. The replica's window ended
at DONE, when OSC_EN has already fallen and the power-down clamps pull the
outputs down, so it printed 2.2 to 2.7 mV. It now ends 20 ns before OSC_EN
falls. The image tone run wrote image.dat over the AC image response that
the passband plot reads. The tone runs now write files of their own.


29 Mismatch dies that fail to calibrate at tt, ss_cold and ff_cold
=================================================================

The fixed mismatch set of the sign-off run is 10 samples at tt on the
extracted core, all of which calibrate, and the 30-sample record is at
ss_hot. Whole calibrations of other samples, on the core's schematic with
its estimated wire loads (the system bench's calibration deck of a sample,
signoff's seeds and corner lines, design of commit f0904ee), fail at the
other corners too:

========== ============================ ========== =====================
sample     end of calibration           held code  centre at held code
========== ============================ ========== =====================
tt 20      CAL_ERR at 14.15 us          32         2.349 MHz
tt 32      CAL_ERR at 14.16 us          32         2.330 MHz
ss_cold 24 CAL_ERR at 14.15 us          32         2.155 MHz
ff_cold 16 DONE at 35.62 us, no CAL_ERR 16         2.595 MHz (+30 %)
ff_cold 20 CAL_ERR at 14.16 us          32         3.260 MHz
ff_cold 24 CAL_ERR at 14.15 us          32         3.260 MHz
ff_cold 28 CAL_ERR at 18.72 us          16         2.498 MHz
========== ============================ ========== =====================

On the extracted core the same seeds draw other dies, since the kit draws
mismatch in netlist order: tt 20 and 32 and ff_cold 16, 20, 24 and 28 hold
codes 21, 22, 6, 7, 8 and 8 there with centres of 1.970 to 2.057 MHz and no
CAL_ERR. The mismatch record of whole calibrations
(signoff/murtrack_mismatch.toml, ``make mismatch``, 50 samples at tt and 30
at ff_cold on the schematic core) keeps these dies as rows. Its run on the
design of this note, with the period check below, gives at ff_cold 22 of 30
samples inside the window, CAL_ERR in samples 16, 20, 24 and 28, and four
samples 5.1 to 6.9 % low without CAL_ERR (doc/mismatch_ff_cold.rst); at tt
45 of 50 samples inside, CAL_ERR in samples 20 and 32 at code 32, and
samples 12, 35 and 42 5.1 to 5.9 % low (doc/mismatch_tt.rst). The low
centres add the schematic's own 1 to 3 % low landing (datasheet, section 4)
to the die's spread.

Two causes act. The first is the amplitude loop's. Block runs of the
mean-square detector alone (ideal sines at VCM, nominal die, schematic) read
VPK - VPKREF of -11.9 mV at zero envelope and 0 at 30 mV at tt code 20,
-4.6 and 0 at about 38 mV at ss_hot code 56, and -7.8 and 0 at 23 mV at
ff_cold code 6, with 0.2 to 0.7 mV per mV at the set-point. Over 24 seeds at
ss_hot its reading at zero envelope spans -2.3 to -6.8 mV. The error
amplifier's offset and the replica's DC offset, which the mean-square reader
takes as envelope, come on top. So the loop's null can fall below what a
stopped replica reads, or near the comparator's threshold. In tt 20 the
replica's I output carries -10 mV of DC offset, the comparator gives three
edges after KICK, the last at 2.98 us, and the watchdog ends the search at
14.15 us. In ff_cold 16 the swing on I sags to 16 to 23 mV peak to peak
with 2 to 4 mV of DC offset, and the comparator gives no edge from 4.72 us
for 3.8 us and from 13.35 us for 4.4 us (waveforms of the runs above). The
second cause is mt_cal's: those gaps are shorter than the 256-cycle
watchdog, so a count runs across them, reads the replica slow, and the
search keeps both bits and ends 30 % fast with no CAL_ERR.

Fix of the counts: mt_cal compares each period of a count, from the second
on, with the period before it, in whole CLK_REF cycles at the synchronised
edges. A period off its predecessor by more than a quarter of it plus one
cycle ends the search as the watchdog does: code held, DONE and CAL_ERR
high, OSC_EN low. The first period of a count is only stored, since the
replica may still settle from the code change before it: the logic bench's
replica model runs its first periods after a change at the old code, and a
first version that checked the count's first period against the one before
the count failed 192 of the bench's checks. The logic bench adds five
cases of a missed edge (in the first and second period of a count, mid-count,
at the last edge of the neighbour's count, and at ff_cold's 7 to 8 cycles a
period), each ending with CAL_ERR two cycles after the edge that ends the
long period; the planted fault period_check_removed disables the check and
fails 13 checks of the bench. A replica that misses every other edge
steadily through a trial reads twice its period and is not caught. Over the
14 calibrations of the clean-clone run of commit 62956a7 (extracted core,
four corners, 1.32 V at ss_cold and 10 samples at tt), OSC_CLK sampled on
the 32 MHz grid at eight phases shows no pair of successive periods that
the check would reject (periods 10 to 21 cycles). With the check, ff_cold
16 ends with CAL_ERR at 16.87 us, holding code 16 (2.595 MHz): the die still
fails, but it says so (same deck and netlist, design of this note).

The amplitude loop is not mended. Three attempts were run in development
decks of the startup bench's circuit (schematic replica, DAC, detectors,
error amplifier and comparator, nominal dies; not part of the design), and
their plans were reviewed (below):

1. A sampling detector that reads the replica's outputs through source
   followers at the comparator's edges and stacks the I and Q samples,
   driving the whole PI error amplifier, with the comparator behind
   coupling capacitors stored at KICK. As a block, in its last form (the
   VCM follower at the signal followers' V_GS), it reads 1.09 mV per mV of
   envelope, linear from 0 to 50 mV, -0.9 mV at zero envelope, and a
   5 mV offset on I and on Q moves its reading by 0.003 mV (tt, ideal
   sines). In the loop its reading lags the envelope by about 0.4 us, while
   after an up-step the envelope grows by e in about 0.7 us: with the error
   amplifier's gain a half or a quarter of today's the loop oscillated and
   stopped the replica, and with its mirrors an eighth of today's it held
   30 mV but overshot by about 300 % after the step from 20 to 52 (tt).
2. The sampled error driving only the integrator through a second input
   pair, the mean-square detector keeping the proportional path: the DC
   null is then the sampling detector's, and the loop settles smoothly, but
   the overshoot is 39 % at tt, 30 % at ss_cold, 51 % at ss_hot and 45 % at
   ff_cold, against 17.8, 8.6, 28.8 and 23.7 % for the built loop, most of
   it at the down-steps from 48 to 20 and from 20 to 4.
3. As 2 with the integrator's mirrors a third and no bleed on the second
   pair: 37.6 % at tt and 53.8 % at ss_hot; with the reference raised to
   about 38 mV at tt as well, 38.6 % at ss_hot (after the steps 60 to 63
   and 63 to 48), while at ss_cold the envelope stayed 1.7 mV of sampled
   error short of its set-point, VBB pinned by the summing stage (below),
   and the transient stopped at 36 us on a time step too small. With a summing stage four times wider the replica starved at
   ss_hot, its envelope at 5 to 12 mV with VBB held near VCM - 10 mV, and
   that transient stopped on a time step too small as well.

The plans of these attempts were read in turn by three reviewers with no
part in them (design review, section 7, for the period check). Their
findings on the loop, and what the attempts did with them:

- Coupling capacitors stored at KICK in front of the mean-square detector
  remove the replica's offset but move a stopped replica's reading at
  ss_hot by 1.3 mV at most, against 3.3 to 4.6 mV of detector and error
  amplifier offset: the detector itself had to change (attempt 1).
- Moving KICK to 96 cycles lengthens the integrator's windup; KICK stays
  at 32 cycles, since the replica's common mode is within 2 to 6 mV of
  its settled value 1 us after OSC_EN (clean-clone run of commit 62956a7).
- Sampling capacitors switched across the replica's outputs would load them
  by about 16 % on I; the samples sit behind source followers. A leak on
  the sampled node costs gain and makes it depend on the period; there is
  none, and the sampled node is held at its reference until RUN.
- A second rsil segment without bends gave half the wanted reference,
  since rsil's length counts its bends; it has seven, as the first.
- The error amplifier's summing stage saturates once the proportional
  path's error passes 2.4 to 4 mV and then pins VBB (attempt 3's steady
  error at ss_cold); the second pair's null, its bleed and the reference
  followers spread by 3.0 mV sigma over 15 seeds, above the budget of a
  fifth of the set-point; a sampled node that no edge refreshes drifts by
  up to 100 mV in 20 us. None of these is mended.

So the loop stays as built, and the dies above fail as recorded; the
record and the pending list keep them.
