.. ---------------------------------------------------------------------------
.. cpu_time.rst  run times of the sign-off benches
.. ---------------------------------------------------------------------------

==========================
murtrack sign-off run time
==========================

The whole check is ``.ci/run`` in a clean clone with an empty HOME, on 8
cores with nothing else running. It builds the netlists, the logic and the
drawn core, runs the unit tests and then ``signoff run`` on both
configurations. The project keeps it under 45 minutes and aims at 30.
The minutes of a run below are the span of the file times in its run folder
under build/signoff/, links left out; the seconds of a check are those of
the sign-off report (report.json).

1 Whole check
=============

The table lists the clean-clone runs of ``.ci/run``, each with its wall
time, the CPU time that ``/usr/bin/time`` gave for it, and signoff's seconds
for the rows and for the planted faults of the filter. 5d0cead, 31f2ac9 and
33f3b18 are the attempts at the 45 minutes, and 33f3b18 meets them. 22b05bc
changed no bench but for the shunt of the small-signal and startup decks
(design note 27), and took 55.7 minutes: every run of section 2 took longer,
the model runs 34 to 39 % and the system runs 2 to 39 %, while the
small-signal decks of the system run at tt took 19 s as before, and three
development simulations ran beside it during its first 4 minutes. 62956a7
added two transients of the whole filter with tones to each corner run of
the system bench (design note 28), and took 60.0 minutes: the corner runs
took 22.0 to 26.8 minutes against 13.3 to 16.8. 310502e added mt_cal's
period check and a planted fault on it, and took 107.5 minutes: it shared
the machine with the development runs of the mismatch record (eight
calibration transients for its first 18 minutes, four after that), so its
minutes say nothing of the check's own time, and its CPU time of 475 minutes
is that of its own processes, slowed by the sharing. 7877c10 changed records
and the record script but no circuit, bench or row, and took 66.3 minutes
with nothing else running; only its wall time was kept. 5e65e9f ran the
benches, settings and rows of 310502e with nothing else running and took
33.2 minutes, 210 CPU-minutes: each run of a minute or more took 40 to 60 %
of its minutes in the run of 62956a7. The analog circuits, solver settings,
corners and samples are the same, and the benches changed only in what they
read and keep (2535a26) and by mt_cal's period check (310502e), so most of
the difference is the machine's speed. It meets the project's 45 minutes and
misses the aim of 30.

========= ======= ======= ====== ====== =========================================
commit    minutes CPU-min rows s faults s change
========= ======= ======= ====== ====== =========================================
94fd243   87.5    388     2,880  2,286  before
5d0cead   42.7    258     2,119  362    model fault on a short bench of dies at
                                        tt, corner runs end after DONE, KLU in
                                        the calibration
31f2ac9   49.4    303     2,564  366    KLU dropped again, the drawn core's
                                        sign-off beside the filter's, apt
                                        packages fetched only when missing
33f3b18   43.7    284     2,437  152    model fault on the nominal die's
                                        centre, a bench of block runs at tt
22b05bc   55.7    349     3,097  208    1e-12 S shunt in the small-signal and
                                        startup decks
62956a7   60.0    405     3,367  191    tone transients in the corner runs of
                                        the system bench, common-mode Miller
                                        capacitors
310502e   107.5   475     5,930  453    period check of mt_cal and its planted
                                        fault; beside 4 to 8 other
                                        calibration transients
7877c10   66.3    \-      \-     \-     mismatch records; wall time only
5e65e9f   33.2    210     1,760  208    the whole mismatch record at tt and
                                        datasheet text; nothing else running
========= ======= ======= ====== ====== =========================================

None of the changes drops a corner, sample, row or fault. The figures were
compared with a baseline run of the rows of commit e1225bd in the work tree
(``signoff run --only spec`` with 6 jobs), started before any change. Its
logic and flow runs and its run at ss_cold and 1.32 V started after the
changes to rtl/mt_cal.sv and to the corner runs' stop, and serve as no
reference.

- The planted model fault reran the 18-minute model bench at four corners,
  two at a time, for 38 minutes. It first reran a bench of the same block
  runs and 1,000 dies at tt (6.4 to 7.7 minutes), and now reruns
  model_centre at tt, the model's own search and response of the nominal
  die from the block runs without mismatch seeds (2.5 minutes on an idle
  machine). The model bench keeps model_yield and model_agreement at every
  corner.
- The whole-circuit corner runs calibrated for 64 us to take the idle
  current over the 20 us after DONE. They now stop 3.2 us after DONE and
  take it over 2 us from 1 us after DONE. Every step before DONE is the
  same, and the idle current rose by 0.15 to 0.33 % (0.6475 to 0.6490 mA at
  tt).
- The drawn core's sign-off runs beside the filter's, and ``.ci/run``
  fetches its apt packages only when one is missing, so the filter's rows
  start 40 s after the clone in place of 80 s.
- KLU in the calibration transient (5d0cead) was dropped again, because it
  moved a tie of counts in mismatch sample 5 (section 3).

The runs of 5d0cead and 31f2ac9 also show how much the machine's speed
varies from one run to the next: model_dies, which simulates no transient,
took 6.4 and 7.7 minutes, and the flow 6.3 and 7.1.

2 Bench runs
============

The table lists the minutes of each run of the murtrack configuration in
the clean-clone runs. In each, the rows end when the model bench does.
signoff starts the benches in the order of the rows that name them, so the
model's four runs wait for the 14 system runs and the startup runs and
start 19 to 22 minutes into the rows. A development calculation of that
schedule, processor sharing on 8 cores with the minutes of each run of
5d0cead, ends the rows no sooner with 9, 10, 12 or 16 jobs at a time than
with signoff's 8.

================================ ========== ========== ========== ========== ========== ========== ==========
run                              5d0cead    31f2ac9    33f3b18    22b05bc    62956a7    310502e    5e65e9f
================================ ========== ========== ========== ========== ========== ========== ==========
system tt                        11.9       11.9       12.4       14.1       22.0       42.4       10.7
system ss_cold                   12.1       15.8       14.7       16.8       26.8       50.6       13.5
system ss_hot                    11.4       11.8       12.2       13.3       22.8       45.0       10.9
system ff_cold                   11.9       14.1       12.9       14.7       23.7       45.7       11.7
system ss_cold at 1.32 V         11.3       17.2       15.6       21.2       19.8       32.6       11.5
system sample 1                  9.9        12.1       12.7       13.3       15.4       32.7       7.3
system sample 2                  9.4        10.3       10.6       11.0       16.8       32.8       6.7
system sample 3                  9.5        10.2       10.7       10.9       16.5       34.4       7.0
system sample 4                  9.8        10.9       11.1       11.4       15.5       31.7       6.9
system sample 5                  9.3        11.9       11.3       14.3       14.4       24.3       8.0
system sample 6                  9.7        11.0       10.8       15.0       18.4       28.9       9.6
system sample 7                  9.0        11.3       10.6       14.3       13.5       23.3       7.8
system sample 8                  9.1        10.7       10.3       13.6       14.2       23.2       7.9
system sample 9                  9.6        10.8       10.2       14.2       13.8       23.7       7.0
system sample 10                 9.6        12.1       11.9       15.8       13.6       23.5       7.3
startup tt                       4.5        4.2        4.6        5.7        6.1        10.1       3.4
startup ss_cold                  4.1        3.8        3.8        5.0        5.8        9.7        3.0
startup ss_hot                   3.4        3.5        3.7        4.3        4.5        9.1        2.6
startup ff_cold                  6.2        6.9        6.4        8.4        8.3        17.2       4.3
cmfb tt                          0.1        0.1        0.1        0.1        0.3        0.4        0.2
cmfb ss_cold                     0.1        0.1        0.1        0.1        0.4        0.6        0.2
cmfb ss_hot                      0.1        0.1        0.1        0.1        0.2        0.4        0.1
cmfb ff_cold                     0.0        0.1        0.1        0.1        0.3        0.5        0.1
model tt                         15.0       18.3       16.8       22.7       21.2       35.6       11.6
model ss_cold                    16.3       20.8       19.0       26.5       22.3       36.6       12.2
model ss_hot                     14.4       18.1       16.9       22.7       20.8       33.9       11.9
model ff_cold                    15.7       20.1       18.0       24.2       22.1       36.9       12.7
model_dies tt                    6.4        7.7        \-         \-         \-         \-         \-
model_centre tt                  \-         \-         3.2        3.9        3.9        7.8        2.1
logic tt                         0.2        0.2        0.2        0.3        0.3        0.6        0.2
flow (two cores)                 6.3        7.1        6.3        8.1        9.1        15.7       4.0
================================ ========== ========== ========== ========== ========== ========== ==========

3 Calibration transient
=======================

A calibration transient takes about 1,000 time points and 3,000 Newton
iterations a microsecond, and spends 80 % of its CPU time in the PSP model's
evaluation (ngspice's rusage of a 5 us stretch at tt). Each setting below
was changed alone, in development runs of the system bench's deck of the
baseline run, on the whole circuit with the drawn core extracted, for the
full 64 us at tt and at ss_hot. The runs shared the machine with 8 to 13
other simulations, so their wall times compare only roughly, while the
iteration counts do not depend on the load. "Before" is the baseline run:
Sparse 1.3, trtol lowered to 1 by XSPICE, steps of at most 4 ns.

==================== ==== ========= ========== ====== ========================
setting              code cal_us    iterations wall s note
==================== ==== ========= ========== ====== ========================
tt, before           22   41.7794   not kept   1,108  baseline run
tt, KLU              22   41.7793   178,158    962
tt, step limit 8 ns  22   41.7788   178,820    1,206
tt, xtrtol 4                                          void: time reversal at
                                                      32.5 us, stopped
tt, xtrtol 7                                          void: time reversal at
                                                      1.03 us
ss_hot, before       56   43.3100   not kept   1,028  baseline run
ss_hot, KLU          56   43.3100   168,409    939
ss_hot, 8 ns         56   43.3100   168,982    1,182
ss_hot, xtrtol 4     56   43.3105   117,258    961
ss_hot, xtrtol 7     55   43.7811   82,331     491    code moved
==================== ==== ========= ========== ====== ========================

Over the first 5 us at tt, run side by side, KLU took 96.8 s against
103.9 s for Sparse (7 % less), and the same deck without the 10 fF load of
CLK_REF took 80.5 s but showed time reversals at 2.03 and 2.15 us. The step
limit changes nothing, since the truncation error holds the steps below
4 ns; xtrtol raises them and with them the risk of a reversal at an output
change of mt_cal, and xtrtol 7 moved the code at ss_hot (design note 25).
KLU left both codes, every calibration time within 1 ns and the idle
current within 1e-5 %, and went into the clean-clone run of 5d0cead. There,
mismatch sample 5 at tt held code 21 against 22: its search took the same
path and its final comparison of neighbours was a tie of counts, which
KLU's rounding moved (centre 2.0005 against 2.0327 MHz). Since the codes
must stay as they were at every corner and sample, the calibration keeps
ngspice's default solver and step control.

4 Extraction
============

On Magic's netlist as extracted, the system run at ss_hot had not finished
its calibration transient after 30 minutes. The runs above simulate the
reduced netlist of layout/reduce_core.py (design note 15).
