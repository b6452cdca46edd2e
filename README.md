# murtrack

murtrack is a self-tuning complex gm-C channel filter for the low-IF receiver
of a wearable health patch, on IHP SG13G2 (sg13_lv MOS, rsil, cap_cmim). It
passes a 1 MHz band centred on +2.0 MHz with 6 dB of gain and rejects the image
at -2.0 MHz, from a 1.08 to 1.32 V supply over -20 to 85 C. At enable a replica
quadrature oscillator, a copy of the filter section closed on itself, is counted
against a 32 MHz reference, and a successive-approximation search sets the one
6-bit DAC current I_t that biases every transconductor. The replica is then
powered down, its outputs clamped to VSS, and the code is held.

The filter follows the complex section of *A 65 mW, 0.4-2.3 GHz Bandpass Filter
for Satellite Receivers* (section Circuit implementation): the centre is
g_t/(2 pi C), the bandwidth 1/(pi R_tot C) and the gain g_d R_tot. Here every
conductance, the loss included, is a degenerated NMOS pair biased from a copy
of I_t, so one code sets all three and only the centre is measured.

```
 INP_I/INN_I --->+------------+    +------------+---> OUTP_I/OUTN_I  (0.5 pF per pin)
 INP_Q/INN_Q --->| mt_section |--->| mt_section |---> OUTP_Q/OUTN_Q
                 |  filter 1  |    |  filter 2  |
                 +-----^------+    +-----^------+
        IREF --->+-----+-----------------+-----+  VBN
                 | mt_dac  6-bit PMOS DAC,     |-------------+ gated by OSC_EN
 CODE[5:0] ----->| bias, VCM, VAMP             |             v
                 +-----------------------------+     +--------------+
                                                     | mt_replica   | inputs at VCM
                 +-----------+ VBB  +---------+      | (in mt_core) |<-- KICK
                 | mt_erramp |<-----| mt_peak |<-----+              |
                 +-----------+      +---------+      +------+-------+
                                                            v
   CLK_REF, EN, TARGET[7:0] ---> mt_cal (SystemVerilog) <--- mt_comp <--- replica I
                                   | CODE[5:0], OSC_EN, KICK, DONE, CAL_ERR
```

## Results

The figures below come from the `signoff run` of both configurations in a
clean clone by `.ci/run`, on commit 62956a7 (60.0 minutes on 8 cores
against the aim of 30, which stands in the pending list; doc/cpu_time.rst).
The clean-clone runs of commit 310502e, which added mt_cal's period check,
and of commit 5e65e9f (33.2 minutes on another machine) printed the same
figures for every row of the table below to the digits shown; the logic
and flow figures further down are those of 310502e, and 5e65e9f printed the
same checks and slacks. In the system bench, section 1
and the replica are the drawn core mt_core, extracted by Magic with its
parasitic capacitance (fingers merged and couplings under 1 fF grounded, see
layout/reduce_core.py). Section 2, the DAC, detector, error amplifier and
comparator are schematics with estimated wire loads. After the calibration
and the AC runs at the code found, the system bench runs the whole filter
at that code in a transient with 10 mV tones on each input pin, once wanted
and once image, from EN rising: it reads the common-mode swing of section 1
and of the outputs 3.5 to 5.5 us after EN and the gains by lock-in. The
startup and cmfb benches are schematic decks of the replica side and of one
section. The model figures come from the model bench of the same run
(doc/model.rst). signoff's own table
marks the system rows "on the schematic", because that bench also holds
schematic cells; the netlist of each system run names mt_core as extracted.

| Row | Limit | View | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| Centre frequency (MHz) | 1.9 to 2.1 | extracted core | 2.021 | 2.017 | 2.019 | 2.001 |
| -3 dB bandwidth (MHz) | 0.8 to 1.25 | extracted core | 1.048 | 1.010 | 1.124 | 1.059 |
| Gain at +2.0 MHz (dB) | 5 to 7 at tt, 4.5 to 7.5 | extracted core | 6.27 | 6.84 | 4.80 | 6.08 |
| Image rejection (dB) | at least 24 (27 stretch) | extracted core | 28.0 | 28.6 | 26.9 | 27.8 |
| Gain at +2.0 MHz by tones (dB) | 5 to 7 at tt, 4.5 to 7.5 | extracted core | 6.16 | 6.65 | 4.74 | 6.00 |
| Gain at -2.0 MHz by tones, I output (dB) | | extracted core | -21.8 | -21.8 | -22.1 | -21.7 |
| Image rejection by tones (dB) | at least 24 | extracted core | 27.9 | 28.5 | 26.8 | 27.7 |
| Section-1 common-mode swing (mV) | at most 5 | extracted core | 1.20 | 1.31 | 0.77 | 1.81 |
| Output common-mode swing (mV) | at most 5 | extracted core | 1.95 | 2.31 | 1.02 | 3.02 |
| Input noise at 2 MHz (nV/rtHz) | at most 70 | extracted core | 43.7 | 38.5 | 52.0 | 39.6 |
| Supply rejection at 2 MHz (dB) | | extracted core | 65.6 | 66.1 | 65.1 | 65.0 |
| Calibration time (us) | at most 60 | extracted core | 41.8 | 43.2 | 43.3 | 39.5 |
| Calibrated code | | extracted core | 22 | 28 | 57 | 7 |
| CAL_ERR | 0 | extracted core | 0 | 0 | 0 | 0 |
| Replica common-mode swing, last count (mV) | at most 5 | extracted core | 1.23 | 0.84 | 1.19 | 1.33 |
| Supply current after calibration (mA) | at most 1.4 at tt | extracted core | 0.657 | 0.640 | 1.126 | 0.437 |
| Least tail V_DS - V_DSsat (mV) | at least 0 | extracted core | 41.5 | 68.3 | 32.0 | 26.6 |
| Replica start-up (us) | at most 10 | schematic | 1.62 | 2.74 | 2.65 | 1.30 |
| Amplitude-loop overshoot (%) | at most 20 | schematic | 17.8 | 8.6 | 28.8 | 23.7 |
| CM loop phase margin (deg) | at least 45 | schematic | 70.3 | 72.6 | 75.6 | 64.7 |
| CM loop gain margin (dB) | at least 10 | schematic | 16.9 | 17.8 | 19.0 | 15.1 |
| Section-1 centre, core bench (MHz) | 1.9 to 2.1 | extracted core | 1.967 | 1.968 | 1.971 | 1.961 |
| Model centre at the transistors' code (MHz) | | model | 2.020 | 2.017 | 2.019 | 2.002 |
| Model against the transistors (%) | at most 2 | model | 0.039 | 0.022 | 0.009 | 0.023 |
| Model code | | model | 22 | 28 | 57 | 7 |
| Model dies of 1,000 within +-5 % (%) | at least 99 | model | 100 | 100 | 100 | 100 |

The model's yield row passes on the model's own dies, but transistor
samples fail to calibrate at every corner (below), which the model leaves
out, so its 100 % is withdrawn at every corner.

The swings are peak to peak, and with the tones on they are the 4 MHz
product of the tones. The common-mode loops settle, with 64.7 degrees of
phase margin at worst at the last unity crossing of their loop gain, because
the 0.5 pF common-mode capacitors of each section node run from its outputs
to the gates of its PMOS loads (design note 28). The gains by tones lie 0.06
to 0.19 dB below the AC figures. The limits of 5 mV and 10 dB are the
project's. The gain at -2.0 MHz and the replica's swing are taken from the
waveforms of that run as the bench now prints them. The replica's window is
the 2 us that end 20 ns before OSC_EN falls; the bench of that commit ended
it at DONE, inside the power-down, and printed 2.2 to 2.7 mV. At ss_hot the search ends at code
57, which lies nearer TARGET than code 56, and the image rejection there
misses the stretch goal of 27 dB by 0.13 dB. Code 56, which the runs before
held on its count, gives 27.0 dB (design note 28).

At ss_cold with the supply at 1.32 V (the row tail_saturation_high_supply, a
crossed case of doc/crossed_corners.rst) the least tail margin is 69.9 mV.
Over the 10 fixed mismatch samples at tt, each calibrated on murtrack
without section 2 and measured on the whole circuit with the same draw, the
centre lies between 1.951 and 2.036 MHz with codes 19 to 23 and no CAL_ERR,
the image rejection is 25.9 dB at worst (limit 20 dB) and the supply
rejection 55.9 dB at worst (limit 30 dB). The drawn core is 460.8 um by
380.4 um (0.175 mm2), with no DRC error in the kit's KLayout deck and an LVS
match; doc/mt_core.png shows it. The amplitude-loop overshoot misses its
limit at ss_hot and ff_cold and stands in the pending list with its best
figures.

The self-checking Icarus bench of mt_cal makes 3,373 checks with no failure
(clean-clone run of commit 310502e, like the logic and flow figures below).
The reset test releases EN with known inputs and a running replica model and
reads every output at every clock cycle until DONE; on the RTL, on the
flow's synthesised netlist and on its routed netlist no output is ever
unknown (1,415 cycles). The OpenROAD flow places and routes mt_cal on a
201.1 um square die with no detailed-route violation, and its worst slack
over the slow and fast libraries with a 5 % derate is 24.565 ns for setup
and 0.091 ns for hold. The five planted faults of the filter (the replica's
pairs uncrossed, the SAR keeping the bit when the replica is fast, the
reset of the search register removed, mt_cal's period check removed,
section 2's capacitor with two digits swapped) are each caught by their row, the last one by model_centre, the
model's calibrated centre of the nominal die on a short bench at tt. doc/datasheet.rst gathers these figures with the
schematic and model views at every corner.

Mismatch dies fail to calibrate at every corner. Outside CI, the 30-sample
record at ss_hot (doc/mc_ss_hot.rst, extracted core) has every centre
inside 1.991 to 2.081 MHz, but 7 samples end with CAL_ERR. The record of
whole calibrations on the core's schematic (`make mismatch`, circuits of
commit 310502e) fails at tt and ff_cold too. At tt (doc/mismatch_tt.rst)
45 of 50 samples calibrate inside the window, samples 20 and 32 end with
CAL_ERR at code 32 (2.349 and 2.330 MHz), and samples 12, 35 and 42 land
5.1 to 5.9 % low without CAL_ERR. At ff_cold (doc/mismatch_ff_cold.rst)
22 of 30 calibrate inside, samples 16, 20, 24 and 28 end with CAL_ERR
(2.498 to 3.260 MHz), and samples 2, 9, 15 and 23 land 5.1 to 6.9 % low.
The low centres add the schematic's own 1 to 3 % low landing (TARGET
absorbs the drawn replica's ratio to the filter) to the die's spread.
Development runs of the design before mt_cal's period check (design note
29) end ss_cold sample 24 with CAL_ERR at code 32 (2.155 MHz) and held
ff_cold sample 16 at code 16, 30 % fast, with no CAL_ERR. The cause is the amplitude loop:
its detector's gain is the size of the loop's offsets and of the replica's
DC offset, so the loop can stop the replica or let its swing sag below the
comparator's threshold (design notes 21 and 29). mt_cal now ends the
search with CAL_ERR when a count runs across a missed comparator edge, so
such a die no longer holds a wrong code without CAL_ERR; the amplitude
loop itself is not mended (three development attempts with their reviewed
plans, design note 29). The model, whose failure mode is a replica
amplitude below the comparator's threshold with the trim at its top, finds
none of these failures, since it leaves out those offsets (design note
23): its yield of 100 % is withdrawn at every corner. Three crossed
corners of doc/crossed_corners.rst miss the overshoot row. All of these
stand in the pending list.

## Commands

`make typ` runs the whole circuit at the typical corner: the calibration
transient with mt_cal in ngspice's d_cosim, then the AC, noise and supply runs
at the code it found. `make check` is the test command: it builds the
netlists, the logic and the drawn core with its extraction, runs the unit
tests, runs `signoff run` on both configurations (signoff/mt_core.toml for
the drawn core, signoff/murtrack.toml for the whole filter) and prints the
pending list.

| Target | Does |
|---|---|
| `make typ` | system bench at tt |
| `make corners` | system, startup and cmfb benches at every locked corner |
| `make mc` | system bench over fixed mismatch seeds (10 at tt by default) and its record doc/mc_CORNER.rst; `make mc MC_CORNER=ss_hot SAMPLES=30` wrote doc/mc_ss_hot.rst |
| `make mismatch` | mismatch record of whole calibrations, signoff/murtrack_mismatch.toml: 50 samples at tt and 30 at ff_cold on the core's schematic, about 45 minutes on 8 cores, into doc/mismatch_tt.rst and doc/mismatch_ff_cold.rst |
| `make layout` | draws mt_core with layout/mt_core.tcl in Magic |
| `make extract` | Magic's extraction of mt_core and the reduced netlist that the runs simulate |
| `make core` | draws the core and runs `signoff run signoff/mt_core.toml` (DRC, LVS, core bench, layout fault) |
| `make picture` | doc/mt_core.png from the layout |
| `make range` | replica frequency and amplitude against code at the four corners, into doc/range.rst |
| `make ratio` | regulated replica frequency against the section-1 centre, into doc/ratio.rst |
| `make model` | model bench at tt: yield of 1,000 model dies and the model's centre against the transistors' |
| `make logic` | Icarus bench of mt_cal, reset test on the RTL and the synthesised netlist |
| `make flow` | OpenROAD flow of mt_cal at the slow and fast corners, into build/flow |
| `make plots` | datasheet plots doc/passband.png, doc/calibration.png, doc/model_histogram.png from run folders |
| `make check` | build, unit tests, `signoff run` of both configurations, pending list |

Crossed corners and the one-die check of the mismatch samples run outside CI
from benches/review.toml with `signoff sim`; doc/crossed_corners.rst records
them. The mismatch records of `make mc` and `make mismatch` run outside CI
too, for their run time; their misses stand in the pending list.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, and
judges nothing itself that signoff checks. The last line of `signoff run` is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in [signoff/pending](signoff/pending) with its reason.
It also needs ngspice 45 (with d_cosim and the ivlng library), xschem, Icarus
Verilog 13, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, for
the picture), Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`
(for mt_cal's flow, and the synthesis that its reset test simulates) and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the
Python packages of [requirements.txt](requirements.txt) in a venv and runs
`make check`.

## Repository

| Folder | Holds |
|---|---|
| cells/ | xschem leaf schematics and symbols: mt_gm, mt_dac, mt_peak, mt_erramp, mt_comp |
| spice/ | hand-written levels above them: mt_section, mt_replica, mt_core, murtrack |
| layout/ | Magic Tcl script of mt_core, its extraction configuration, the netlist reduction, the picture script |
| rtl/ | mt_cal, the calibration logic |
| model/ | the Python model of the filter and its calibration |
| flow/ | OpenROAD flow script of mt_cal and its constraints |
| benches/ | system, core, model, model_centre, logic and flow command benches, startup and cmfb decks, mt_cal's Icarus benches, measurement code, review runs, plots |
| signoff/ | configurations of the filter and the drawn core, the copied locked limits, pending list |
| tests/ | unit tests of the measurement code, cases/, faults/ |
| doc/ | datasheet, design review, design notes, model record, review-run records, plots |
