.. ---------------------------------------------------------------------------
.. crossed_corners.rst  filter, replica and CM loop at crossed corners
.. ---------------------------------------------------------------------------

=========================
murtrack crossed corners
=========================

The locked corners pair slow transistors with a low supply and worst-case
passives, and fast ones with a high supply and best-case passives. The eight
cases below cross those pairings inside the ranges of the specification. They
are run outside CI, from benches/review.toml, which adds them as corners to
the sign-off configuration of the filter. Each case runs the shortest bench
of each block once: the system bench for the whole filter (calibration
transient, then AC, noise and supply runs) and the startup and cmfb decks.

1 Cases
=======

The cases are listed below. IREF stays at the value of the locked corner of
the same process unless the case crosses it.

============== ======= ====== ======= =========== =======
case           process supply temp    res and cap IREF
============== ======= ====== ======= =========== =======
ff_hot_low     ff      1.08 V 85 C    bcs         11 uA
ss_cold_high   ss      1.32 V -20 C   wcs         9 uA
sf             sf      1.2 V  27 C    typical     10 uA
fs             fs      1.2 V  27 C    typical     10 uA
ss_hot_bcs     ss      1.08 V 85 C    bcs         9 uA
ff_cold_wcs    ff      1.32 V -20 C   wcs         11 uA
ff_cold_iref9  ff      1.32 V -20 C   bcs         9 uA
ss_hot_iref11  ss      1.08 V 85 C    wcs         11 uA
============== ======= ====== ======= =========== =======

2 Commands
==========

The figures come from two runs of the design of commit b6d092a. The system
bench, with the extracted core, was run by::

    signoff sim benches/review.toml system --samples 0 -j 8 --out build/signoff/crossed_system \
        --corner ff_hot_low,ss_cold_high,sf,fs,ss_hot_bcs,ff_cold_wcs,ff_cold_iref9,ss_hot_iref11

and the startup and cmfb decks, on schematics, by the same command with
``system startup cmfb`` and ``--out build/signoff/crossed``. In that second run
the system bench timed out at 60 minutes, because it ran at low priority
beside the clean-clone check; its figures come from the first run.

3 Results
=========

The table gives the figures of each case. The limits are those of the
locked rows.

============== ==== ======= ====== ===== ===== ======= ======= ======= ===== ========= =====
case           code fc      bw     gain  image noise   cal     tail    start overshoot PM
                    MHz     MHz    dB    dB    nV/rtHz us      mV      us    %         deg
============== ==== ======= ====== ===== ===== ======= ======= ======= ===== ========= =====
ff_hot_low     18   2.008   1.100  5.40  27.2  50.6    40.3    15.9    2.70  14.7      143.7
ss_cold_high   26   1.995   0.983  7.14  26.9  37.9    42.4    -4.0    1.29  11.2      120.3
sf             22   2.008   1.035  6.36  28.2  44.0    41.9    50.8    1.41  16.4      131.1
fs             21   2.006   1.047  6.18  28.0  43.5    41.5    32.3    1.70  15.3      132.1
ss_hot_bcs     28   2.016   1.084  5.73  27.4  50.9    43.2    51.8    4.43  144       140.8
ff_cold_wcs    17   2.003   1.014  6.62  28.5  38.1    40.5    31.1    1.23  16.9      124.0
ff_cold_iref9  11   2.004   1.060  6.09  27.8  39.6    40.4    26.5    1.91  23.1      128.9
ss_hot_iref11  43   1.991   1.093  5.06  27.2  51.8    42.4    33.1    2.16  785653    136.8
============== ==== ======= ====== ===== ===== ======= ======= ======= ===== ========= =====

Every case calibrates without CAL_ERR, with the centre at 1.991 to 2.016
MHz, and meets the locked rows of the system bench and the phase margin of
the CM loop; the gain of 7.14 dB at ss_cold_high lies above the typical
row's 7 dB, which holds at tt alone, and inside the 7.5 dB of every corner.
Two project rows failed. At ss_cold_high one filter tail sat 4 mV out of
saturation (tail_saturation, at least 0 mV). Three cases fail the startup
bench's amplitude_loop_overshoot row (at most 20 %), which the locked
corners miss as well (signoff/pending):

- ss_hot_iref11: with 11 uA at ss_hot the replica stops after the steps to
  codes 52, 60 and 63 (0.001 mV left at 60) and starts again at the step
  to 20, so the figure is the ratio of the level before the step to the
  residue. The search at this case ends at code 43 and passes no code above
  48, so the calibration holds, but the trim range does not cover the top
  of the DAC range here.
- ss_hot_bcs: the replica holds 10.7 and 8.6 mV at codes 60 and 63, and
  the envelope rises by 144 % of its final level after the steps.
- ff_cold_iref9: 23.1 % after the step from 20 to 4, as at ff_cold.

4 Mended: ss_cold_high
======================

The tail margin of -4 mV at ss_cold_high was not a property of the circuit:
the operating point of the AC, noise and supply runs had not been solved,
and ngspice had gone on from a pseudo-transient state in which section 1's
I and Q nodes sat 320 mV apart in common mode (design note 20). The locked
corner ss_cold had run the same way. The replica now has power-down clamps
on its outputs, the small-signal runs solve their operating point, and the
system bench fails when one does not. The system bench was run again on
that design (commit 12b31e5, the circuit of 2f12ed8), with the extracted
core, by::

    signoff sim benches/review.toml system --samples 0 --corner ss_cold_high \
        --out build/signoff/crossed_ssch
    signoff sim benches/review.toml system --samples 0 -j 3 --out build/signoff/crossed_system2 \
        --corner ff_hot_low,sf,fs,ss_hot_bcs,ff_cold_wcs,ff_cold_iref9,ss_hot_iref11

Because the configuration now holds the row tail_saturation_high_supply,
whose runs are at 1.32 V, the second command also ran each case at 1.32 V;
those runs are not part of this record and were stopped once the seven
cases had their figures. The startup and cmfb decks were not run again, so
the start-up, overshoot and phase-margin figures of section 3 stand.

============== ==== ======= ====== ===== ===== ======= ======= =======
case           code fc      bw     gain  image noise   cal     tail
                    MHz     MHz    dB    dB    nV/rtHz us      mV
============== ==== ======= ====== ===== ===== ======= ======= =======
ff_hot_low     18   2.008   1.100  5.40  27.2  50.6    40.3    15.8
ss_cold_high   26   1.999   0.983  7.08  29.0  38.6    42.4    69.9
sf             22   2.008   1.035  6.36  28.2  44.0    41.9    50.8
fs             21   2.006   1.047  6.18  28.0  43.5    41.5    32.3
ss_hot_bcs     28   2.016   1.084  5.73  27.4  50.9    43.2    51.8
ff_cold_wcs    17   2.003   1.014  6.62  28.5  38.1    40.5    31.1
ff_cold_iref9  11   2.004   1.060  6.09  27.8  39.6    40.4    26.5
ss_hot_iref11  44   2.007   1.109  4.93  27.0  51.9    42.4    32.2
============== ==== ======= ====== ===== ===== ======= ======= =======

Every case calibrates without CAL_ERR, within 1.999 to 2.016 MHz, and meets
every row of the system bench that holds at every corner and the project
row tail_saturation. ss_cold_high, with 69.9 mV of tail margin, stands as
the project row tail_saturation_high_supply of the filter's configuration:
the locked corner ss_cold run at 1.32 V, which is the case exactly (ss,
-20 C, res and cap wcs, 9 uA). A run of the locked corner ss_cold on the
same design (signoff sim signoff/murtrack.toml system --corner ss_cold)
gives a tail margin of 68.3 mV, against 68.1 mV before. The other cases
moved by at most one code and 0.016 MHz from section 3.

5 Open
======

The three overshoot cases are not mended, so none of them stands as a row
of the configuration. They share the causes of the locked corners'
overshoot: an integrator that runs from OSC_EN and is kept slow against
windup, so that the envelope sags after up-steps and overshoots after
down-steps, and a replica held near the top of VBB's range at code 63 at
85 C (design note 16; murtrack design review, section 5, finding G2).
amplitude_loop_overshoot stays in signoff/pending at the locked corners
until the amplitude loop is redesigned (design note 26).

6 Supply extremes at tt
=======================

At tt and 1.32 V the supply deck's operating point went on from a transient
one, and the system bench failed (design note 27). With the small-signal
decks' shunt of note 27, the system bench was run at tt at both ends of the
supply by::

    signoff sim signoff/murtrack.toml system --corner tt --at vdd=1.08 --samples 0
    signoff sim signoff/murtrack.toml system --corner tt --samples 0

the second of which also runs the row tail_saturation_high_supply moved to
tt at 1.32 V. Extracted core, the design of this record with that shunt:

========= ==== ======= ====== ===== ===== ======= ===== ======= ======= =====
case      code fc      bw     gain  image noise   PSRR  cal     tail    idle
               MHz     MHz    dB    dB    nV/rtHz dB    us      mV      mA
========= ==== ======= ====== ===== ===== ======= ===== ======= ======= =====
tt 1.08 V 22   2.005   1.049  6.15  27.95 43.7    63.5  41.97   40.4    0.635
tt 1.2 V  22   2.021   1.048  6.27  28.03 43.7    63.7  41.78   41.5    0.649
tt 1.32 V 21   2.003   1.035  6.31  28.17 43.9    63.8  41.53   41.8    0.644
========= ==== ======= ====== ===== ===== ======= ===== ======= ======= =====

Every small-signal operating point converged by gmin stepping, none from a
transient, and every figure meets the rows of the system bench. The same
shunt at ss_cold and 1.32 V keeps code 26 and a tail margin of 69.9 mV. The
calibration transient's own start at ss_cold and 1.32 V, with EN low, still
passes through ngspice's transient operating point; its deck is left as it
is, since any change to the calibration transient's solves can move a count
at a tie (design note 25).
