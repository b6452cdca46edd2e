.. ---------------------------------------------------------------------------
.. cpu_time.rst  run times of the sign-off benches
.. ---------------------------------------------------------------------------

==========================
murtrack sign-off run time
==========================

The times below come from the clean-clone run of ``.ci/run`` on commit
b6d092a (``make check``, both configurations, 8 cores). Other simulations
of the design at low priority shared the machine during that run, so the
figures are upper bounds. The minutes of each run are the span of the file
times in its run folder under build/signoff/; the seconds of each check are
those of the sign-off report (report.json).

1 Whole check
=============

``.ci/run`` took 35.5 minutes of wall time and 231 CPU-minutes, against the
30 minutes that the plan aims at. signoff's report gives 30 s for DRC, LVS and
extraction of mt_core, 30 s for its core bench at four corners and 15 s for
its layout fault; for murtrack, 1,984 s for the rows and 73 s for the planted
circuit fault.

2 Bench runs
============

The table lists the minutes of each run of the murtrack configuration.

============================== =========
run                            minutes
============================== =========
system tt                      20.5
system ss_cold                 25.1
system ss_hot                  18.4
system ff_cold                 19.9
system, 10 samples at tt       11.1 to 13.6 each, 124.7 in all
startup, four corners          3.8 to 6.4 each, 20.5 in all
cmfb, four corners             0.1 each
core (mt_core), four corners   0.2 to 0.4 each
============================== =========

Against the estimate of section 4 of the plan, the four system corners on the
extracted core took 84 CPU-minutes (estimate 60 to 70) and the ten samples
125 (estimate 110 to 130). The model, logic and flow benches and their
faults are not built yet, so their share of the estimate is not spent.

3 Extraction
============

On Magic's netlist as extracted, the system run at ss_hot had not finished
its calibration transient after 30 minutes. The runs above simulate the
reduced netlist of layout/reduce_core.py (design note 15).
