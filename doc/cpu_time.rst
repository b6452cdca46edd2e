.. ---------------------------------------------------------------------------
.. cpu_time.rst  run times of the sign-off benches
.. ---------------------------------------------------------------------------

==========================
murtrack sign-off run time
==========================

The times below come from the clean-clone run of ``.ci/run`` on commit
2f12ed8 (``make check``, both configurations, 8 cores). A system-bench run
of seven crossed corners (three jobs at low priority) shared the machine
during that run, so the figures are upper bounds. The minutes of each run
are the span of the file times in its run folder under build/signoff/,
links left out; the seconds of each check are those of the sign-off report
(report.json).

1 Whole check
=============

``.ci/run`` took 54.7 minutes of wall time and 258 CPU-minutes, against the
30 minutes that the plan aims at. signoff's report gives 26 s for DRC, LVS and
extraction of mt_core, 23 s for its core bench at four corners and 15 s for
its layout fault; for murtrack, 3,091 s for the rows and 113 s for the
planted circuit fault. The commit before, b6d092a, took 35.5 minutes and 231
CPU-minutes; this run adds the row tail_saturation_high_supply, one more
system run at ss_cold and 1.32 V. A second clean-clone run, on commit
7e2f171 (documents changed only) with nothing else on the machine, took
54.2 minutes and 283 CPU-minutes with the same figures: signoff started the
run at ss_cold and 1.32 V last, about 30 minutes in, when the other runs
were ending, and its 25 minutes set the end of the check.

2 Bench runs
============

The table lists the minutes of each run of the murtrack configuration.

============================== =========
run                            minutes
============================== =========
system tt                      22.3
system ss_cold                 26.4
system ss_hot                  21.3
system ff_cold                 24.5
system ss_cold at 1.32 V       22.3
system, 10 samples at tt       12.0 to 17.7 each, 140.6 in all
startup, four corners          3.3 to 6.1 each, 18.6 in all
cmfb, four corners             0.1 each
core (mt_core), four corners   0.2 to 0.3 each
============================== =========

Against the estimate of section 4 of the plan, the four system corners on the
extracted core took 95 CPU-minutes (estimate 60 to 70) and the ten samples
141 (estimate 110 to 130). The model, logic and flow benches and their
faults are not built yet, so their share of the estimate is not spent.

3 Extraction
============

On Magic's netlist as extracted, the system run at ss_hot had not finished
its calibration transient after 30 minutes. The runs above simulate the
reduced netlist of layout/reduce_core.py (design note 15).
