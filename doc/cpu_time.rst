.. ---------------------------------------------------------------------------
.. cpu_time.rst  run times of the sign-off benches
.. ---------------------------------------------------------------------------

==========================
murtrack sign-off run time
==========================

The times below come from the clean-clone run of ``.ci/run`` on commit
94fd243 (``make check``, both configurations, 8 cores, nothing else on the
machine). The minutes of each run are the span of the file times in its run
folder under build/signoff/, links left out; the seconds of each check are
those of the sign-off report (report.json).

1 Whole check
=============

``.ci/run`` took 87.5 minutes of wall time and 388 CPU-minutes, against the
30 minutes that the plan aims at. signoff's report gives 22 s for DRC, LVS and
extraction of mt_core, 21 s for its core bench at four corners and 15 s for
its layout fault; for murtrack, 2,880 s for the rows and 2,286 s for the
three planted faults. The faults run after the rows, and signoff gives each
fault two jobs, so the model fault's four corners ran two at a time, each
with its own replica-side calibration, and took 38 of those minutes.

Earlier runs: commit b6d092a took 35.5 minutes and 231 CPU-minutes; commit
2f12ed8, which added the row tail_saturation_high_supply, 54.7 minutes and
258 CPU-minutes with other runs sharing the machine; commit 7e2f171
(documents only) 54.2 minutes and 283 CPU-minutes. The run of 94fd243 adds
the model, logic and flow benches and two planted faults, and gives the
filter's figures of the run of 7e2f171 unchanged.

2 Bench runs
============

The table lists the minutes of each run of the murtrack configuration.

================================ =========================================
run                              minutes
================================ =========================================
system tt                        18.3
system ss_cold                   21.0
system ss_hot                    17.3
system ff_cold                   20.3
system ss_cold at 1.32 V         19.6
system, 10 samples at tt         11.0 to 13.6 each, 120.2 in all
model, four corners              17.4 to 19.7 each, 72.9 in all
startup, four corners            3.9 to 6.1 each, 19.3 in all
cmfb, four corners               0.1 each
flow (two cores)                 3.5
logic                            0.1
model fault, four corners        16.5 to 21.0 each, 72.3 in all
startup fault, four corners      1.3 to 1.4 each
logic fault                      0.1
core (mt_core), four corners     0.2 to 0.3 each
================================ =========================================

Against the estimate of section 4 of the plan, the four system corners on the
extracted core took 77 CPU-minutes and the run at 1.32 V 20 more (estimate 60
to 70 for the corners), the ten samples 120 (estimate 110 to 130), the
model's four corners 73 (estimate about 32) and the planted faults 78
(estimate about 40). In a model run the block runs take
about 6 minutes and the replica-side calibration of the transistors the rest.

3 Extraction
============

On Magic's netlist as extracted, the system run at ss_hot had not finished
its calibration transient after 30 minutes. The runs above simulate the
reduced netlist of layout/reduce_core.py (design note 15).
