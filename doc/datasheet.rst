.. ---------------------------------------------------------------------------
.. datasheet.rst  murtrack self-tuning complex channel filter datasheet
.. ---------------------------------------------------------------------------

==================
murtrack datasheet
==================

1 Description
=============

murtrack is a self-tuning complex gm-C channel filter for the low-IF receiver
of a wearable health patch, on IHP SG13G2 (sg13_lv MOS, rsil, cap_cmim). It
passes a 1 MHz band centred on +2.0 MHz with 6 dB of gain and rejects the
image at -2.0 MHz. It runs from a 1.08 to 1.32 V supply over -20 to 85 C.

Two identical complex sections are cascaded. The section follows *A 65 mW,
0.4-2.3 GHz Bandpass Filter for Satellite Receivers* (section Circuit
implementation), in which the centre is g_t/(2 pi C), the bandwidth
1/(pi R_tot C) and the gain g_d R_tot. Every conductance of a section, the
loss included, is a lightly degenerated NMOS pair biased from a copy of one
DAC current I_t. One 6-bit code therefore sets centre, bandwidth and gain
together, and only the centre has to be measured. Each section node holds
its outputs' common mode at VCM with a loop that senses the outputs through
source followers and rsil resistors and drives the gates of its PMOS loads.
The node's two 0.5 pF common-mode capacitors run from the outputs to those
gates, which carry no differential signal, and compensate the loop.

The filter tunes itself at enable. A replica of the section, closed on itself,
oscillates as a quadrature oscillator. Its g_d pairs stay in place with their
inputs at VCM, so that it is loaded as the filter is. A peak detector and an
error amplifier trim the replica's negative conductance to hold its amplitude
at a set-point of about 30 mV peak differential, and a comparator squares its I output into
OSC_CLK. The calibration logic mt_cal counts 32 MHz reference cycles over 8
replica periods and runs a successive-approximation search on the DAC code
toward the count set on TARGET. The replica is then powered down with its
outputs clamped to VSS, and the code is held until EN falls.

The block diagram is shown below.

::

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

2 Pins
======

The IP consists of the analog top murtrack and the calibration logic mt_cal
beside it. Its pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V, 1.2 V nominal
   * - VSS
     - supply
     - ground
   * - IREF
     - input
     - bias current of 10 uA +-10 %, sourced by the host into the pin
   * - EN
     - input
     - to murtrack and mt_cal. High powers the filter up, low powers every
       tail down and resets mt_cal. Each rising edge starts a calibration.
       Asynchronous to CLK_REF.
   * - INP_I, INN_I, INP_Q, INN_Q
     - input
     - differential I and Q inputs at VCM. A wanted (positive-frequency)
       signal has Q lagging I by 90 degrees. Each pin is driven through
       1 kohm in the system bench.
   * - OUTP_I, OUTN_I, OUTP_Q, OUTN_Q
     - output
     - differential I and Q outputs about VCM, the nodes of section 2
       without a buffer, 0.5 pF load per pin
   * - VCM
     - output
     - common-mode reference for the driving mixer
   * - CLK_REF
     - input
     - 32 MHz reference of mt_cal, VSS to VDD
   * - TARGET[7:0]
     - input
     - target count of CLK_REF cycles over 8 replica periods, 131. Static,
       set before EN rises and held through the search.
   * - CODE[5:0]
     - output
     - DAC code from mt_cal, 32 while EN is low, calibrated code after DONE
   * - DONE
     - output
     - high when calibration has ended, held until EN falls
   * - CAL_ERR
     - output
     - high together with DONE when calibration has failed (section 5)

Inside the IP, mt_cal drives CODE[5:0], OSC_EN and KICK into murtrack and
reads OSC_CLK from the comparator. mt_cal is timed with 0.02 pF on each
output and each input driven by an sg13g2_buf_4 cell.

3 Operating conditions
======================

The operating conditions are listed in the table below.

================================ ============================================
Condition                        Value
================================ ============================================
Supply VDD                       1.08 to 1.32 V, 1.2 V nominal
Temperature                      -20 to 85 C
Bias current IREF                10 uA +-10 % (9 uA and 11 uA at the corners)
Reference CLK_REF                32 MHz
TARGET                           131
Output load                      0.5 pF per output pin to VSS
Input source                     1 kohm per input pin, at VCM
================================ ============================================

TARGET absorbs the ratio of the replica's frequency to the filter's centre.
The drawn replica runs at about 0.975 of the filter centre, because its nodes
carry more wiring than those of section 1. Eight of its periods at a 2.0 MHz
filter centre therefore span 131 reference cycles, where a replica at the
filter centre would give 128.

The figures are taken at the four locked corners of the table below. The
resistor and capacitor corners are those of rsil and cap_cmim.

======== ======= ====== ====== ======== ========= =====
corner   process supply temp   resistor capacitor IREF
======== ======= ====== ====== ======== ========= =====
tt       tt      1.2 V  27 C   typical  typical   10 uA
ss_cold  ss      1.08 V -20 C  wcs      wcs       9 uA
ss_hot   ss      1.08 V 85 C   wcs      wcs       9 uA
ff_cold  ff      1.32 V -20 C  bcs      bcs       11 uA
======== ======= ====== ====== ======== ========= =====

The sign-off run also takes the system bench at ss_cold with the supply at
1.32 V. Unless a figure names another run, it comes from the clean-clone
sign-off run of commit 62956a7. In that run section 1 and the replica are
the drawn core, extracted with its parasitic capacitance, and the other
blocks are schematics with estimated wire loads. The clean-clone run of
commit 310502e, which added mt_cal's period check, printed the same figures
for every row of section 4 to the digits shown; the logic and flow figures
of section 6.5 are its own.

4 Results
=========

The table below gives the figures of the calibrated filter at the four
corners, each in three views. S is the schematic, with mt_core as its
netlist before layout (``signoff sim --schematic`` of the system bench on
commit 6147d6f), and the startup and cmfb benches, which hold the replica
side or one section as schematics. E is the drawn core extracted, section 2
and the other blocks schematic, and M the model at the transistors' code
(doc/model.rst). The startup, cmfb, E and M figures come from the
clean-clone sign-off run of commit 62956a7. A dash marks a figure that a
view does not give.

=================== ============= ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
figure              limit         tt                ss_cold           ss_hot            ff_cold
------------------- ------------- ----------------- ----------------- ----------------- -----------------
\                   \             S     E     M     S     E     M     S     E     M     S     E     M
=================== ============= ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
centre (MHz)        1.9 to 2.1    1.962 2.021 2.020 1.946 2.017 2.017 1.964 2.019 2.019 1.977 2.001 2.002
band (MHz)          0.8 to 1.25   1.024 1.048 1.052 0.981 1.010 1.014 1.054 1.124 1.128 1.048 1.059 1.063
gain (dB)           4.5 to 7.5    6.15  6.27  6.24  6.71  6.84  6.81  5.47  4.80  4.76  6.03  6.08  6.05
image (dB)          24 (27)       28.2  28.0  28.0  28.8  28.6  28.7  27.7  26.9  26.9  27.9  27.8  27.8
gain, tones (dB)    4.5 to 7.5    \-    6.16  \-    \-    6.65  \-    \-    4.74  \-    \-    6.00  \-
image gain, tones   \-            \-    -21.8 \-    \-    -21.8 \-    \-    -22.1 \-    \-    -21.7 \-
image, tones (dB)   24            \-    27.9  \-    \-    28.5  \-    \-    26.8  \-    \-    27.7  \-
noise (nV/rtHz)     70            44.0  43.7  35.2  38.7  38.5  30.5  51.1  52.0  39.8  39.7  39.6  33.5
supply rej. (dB)    \-            \-    65.6  \-    \-    66.1  \-    \-    65.1  \-    \-    65.0  \-
calibration (us)    60            40.7  41.8  \-    41.6  43.2  \-    42.4  43.3  \-    38.5  39.5  \-
code                \-            19    22    22    24    28    28    50    57    57    6     7     7
CAL_ERR             0             0     0     0     0     0     0     0     0     0     0     0     0
supply (mA)         1.4 at tt     0.604 0.657 \-    0.580 0.640 \-    1.020 1.126 \-    0.416 0.437 \-
tail margin (mV)    0             47.2  41.5  \-    70.9  68.3  \-    34.6  32.0  \-    30.3  26.6  \-
CM sect. 1 (mV)     5             \-    1.20  \-    \-    1.31  \-    \-    0.77  \-    \-    1.81  \-
CM outputs (mV)     5             \-    1.95  \-    \-    2.31  \-    \-    1.02  \-    \-    3.02  \-
CM replica (mV)     5             \-    1.23  \-    \-    0.84  \-    \-    1.19  \-    \-    1.33  \-
start-up (us)       10            1.62  \-    \-    2.74  \-    \-    2.65  \-    \-    1.30  \-    \-
overshoot (%)       20            17.8  \-    \-    8.6   \-    \-    28.8  \-    \-    23.7  \-    \-
CM margin (deg)     45            70.3  \-    \-    72.6  \-    \-    75.6  \-    \-    64.7  \-    \-
CM gain marg. (dB)  10            16.9  \-    \-    17.8  \-    \-    19.0  \-    \-    15.1  \-    \-
model yield (%)     99            \-    \-    100   \-    \-    100   \-    \-    100   \-    \-    100
=================== ============= ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

The limits are the specification's, but for those of the common-mode
swings (CM, peak to peak) and gain margin, which are the project's. The
model's yield passes on the model's own dies, but it is withdrawn at every
corner: transistor samples fail to calibrate at each (below). The gain is 5 to 7 dB at
tt and 4.5 to 7.5 dB at every corner, 27 dB is the stretch goal of the
image rejection, and the supply current's limit holds at tt. The
supply rejection is the passband gain over the gain from VDD to the
differential output at 2 MHz.

The tones are 10 mV on each input pin through its 1 kohm source, once
wanted and once image, in a transient of the whole filter at the calibrated
code from EN rising. Their gains are read by lock-in over 3.5 to 5.5 us
after EN. The gain at +2.0 MHz lies 0.06 to 0.19 dB below the AC figure,
and the image gain, at -2.0 MHz in dB on the I output, is read from the
waveforms of the same run. The common-mode
swings of section 1 and of the outputs are peak to peak in the same window,
the 4 MHz product of the tones. The replica's is read over the 2 us that
end 20 ns before OSC_EN falls at the end of the calibration, from the
waveforms of the same run. The common-mode margins are those of the last
unity crossing of the loop gain of one section node, with the other node of
the section closed, at codes 4, 20 and 60 and with a 20 fF or a 0.5 pF load
on each output. At ss_hot the search holds code 57, which lies nearer TARGET
than code 56, and the image rejection there is 0.13 dB under the stretch
goal (design note 28).

On the schematic the filter lands 1 to 3 % low. TARGET 131 absorbs the
drawn replica's ratio of about 0.975 to the filter's centre, and the
schematic replica, without the wiring of the layout, runs nearer the
filter's centre, so the same TARGET sets it to a lower code. Only the
extracted view is signed off. The model's noise reads 15 to 23 % low,
because it counts the noise of the net loss of a pair and not that of the
g_r and g_b pairs that make it up.

Over the 10 fixed mismatch samples at tt (extracted core, same run) the
centre lies between 1.951 and 2.036 MHz with codes 19 to 23 and no CAL_ERR,
the image rejection is 25.9 dB at worst (limit 20 dB) and the supply
rejection 55.9 dB at worst (limit 30 dB). The replica's common mode over
the last count swings 1.9 to 6.7 mV peak to peak in these samples, most of
it at 2 and 4 MHz, the oscillation and its second harmonic, read from the
same waveforms.

Mismatch dies fail to calibrate at every corner. At ss_hot 7 of 30
transistor samples end with CAL_ERR (doc/mc_ss_hot.rst, extracted core).
Whole calibrations on the core's schematic with its estimated wire loads
(``make mismatch``, circuits of commit 310502e) fail at tt and ff_cold. At
tt 45 of 50 samples calibrate inside 2.0 MHz +-5 % (doc/mismatch_tt.rst):
samples 20 and 32 end with CAL_ERR at code 32 (2.349 and 2.330 MHz), and
samples 12, 35 and 42 land at 1.883 to 1.898 MHz without CAL_ERR. At
ff_cold 22 of 30 calibrate inside (doc/mismatch_ff_cold.rst): samples 16,
20, 24 and 28 end with CAL_ERR (2.498 to 3.260 MHz), and samples 2, 9, 15
and 23 land at 1.862 to 1.897 MHz without CAL_ERR. The low centres add the
schematic's 1 to 3 % low landing (above) to the die's spread. Development
runs of the design before the period check (design note 29) end ss_cold
sample 24 with CAL_ERR at code 32 (2.155 MHz) and held ff_cold sample 16 at
code 16, 2.595 MHz, 30 % fast, with no CAL_ERR. The amplitude loop is the
cause: its offsets and the replica's DC offset can stop the replica or let
its swing sag below the comparator's threshold (design notes 21 and 29).
With the period check of section 5.2 such a die ends with CAL_ERR instead
of holding a wrong code. The model's 1,000 dies at each corner all lie
within 2.0 MHz +-5 %, between -4.0 and +4.5 % at ff_cold, where the DAC
step is coarsest, but the model leaves out the loop's offsets, so its yield
of 100 % is withdrawn at every corner (section 9).

5 Calibration
=============

5.1 Sequence
------------

mt_cal runs on CLK_REF and holds every flop in reset while EN is low. The
sequence from EN rising is listed below, with times in CLK_REF cycles of
31.25 ns.

1. The first CLK_REF edge raises OSC_EN, which biases the replica, the
   detector, the error amplifier and the comparator.
2. 32 cycles later KICK is pulsed for 4 cycles to start the oscillation,
   because the replica holds no noise in a transient simulation.
3. The replica settles for 160 cycles before the first count.
4. Each trial waits for 2 OSC_CLK edges, then counts
   CLK_REF cycles over the next 8 OSC_CLK periods, and checks each period
   from the second on against the one before (section 5.2). OSC_CLK passes
   a two-flop synchroniser, and the count saturates at 511.
5. The first trial is code 32. A count above TARGET means the replica is
   slow, and the trial bit is kept. Six trials set the six bits.
6. The neighbour of the search result on the side of the last trial is
   counted, and the code whose count lies nearer TARGET is held. A tie keeps
   the lower code.
7. DONE rises and OSC_EN falls. The replica is powered down and its outputs
   are clamped to VSS, while the filter stays biased at the held code.

The search thus takes 7 counts of about 10 replica periods each after 197
cycles (6.16 us) of start-up, so the calibration time depends on the replica
frequency at the trial codes. The filter's centre follows each trial code,
so the filter output is valid only after DONE. EN falling at any time aborts
the search and resets mt_cal.

5.2 Calibration error
---------------------

CAL_ERR rises together with DONE in any of three cases:

- no OSC_CLK edge arrives for 256 CLK_REF cycles (8 us) during a wait or a
  count,
- a period of a count, from its second on, differs from the period before
  it by more than a quarter of that period plus one CLK_REF cycle, as a
  missed or an extra comparator edge makes it, or
- the search ends at code 0 or 63.

In each case mt_cal holds the code it has reached, drops OSC_EN and keeps
DONE and CAL_ERR high until EN falls. The filter stays biased at the held
code. mt_cal takes no further action. The period check keeps a count taken
across a gap of the comparator's edges from steering the search: such a
count reads the replica slow, and on a mismatch die of design note 29 it
held a code 30 % fast with no CAL_ERR. A replica that misses every other
edge steadily through a whole count reads twice its period and is not
caught.

5.3 Figures
-----------

The table below gives the figures of the calibration on the extracted core.

================================ ====================== ===================
figure                           value                  run
================================ ====================== ===================
calibration time                 39.5 to 43.3 us        sign-off, 4 corners
calibrated code                  7 (ff_cold) to 57      sign-off, 4 corners
                                 (ss_hot)
codes over 10 mismatch samples   19 to 23, no CAL_ERR   sign-off, tt
================================ ====================== ===================

The specification's limit on calibration time is 60 us from EN rising. The
trace below shows a whole calibration at tt.

.. figure:: calibration.png
   :width: 100%

   Calibration transient, CODE and OSC_CLK, system bench at tt, clean-clone
   sign-off run of commit 7e2f171, extracted core.

6 Integration notes
===================

6.1 Bias and reference
----------------------

IREF must be a current of 10 uA +-10 % sourced into the pin. The corners take
9 uA at ss and 11 uA at ff, and the crossed corners of doc/crossed_corners.rst
take the opposite pairings as well. CLK_REF is a 32 MHz clock. The system
bench drives it as a full-swing sine through 1 kohm, as from a clipped-sine
TCXO.

6.2 Signal pins
---------------

The inputs are transconductor gates with no bias of their own. The system
bench ties each input to VCM through its 1 kohm source, so the mixer's
outputs are expected to sit at VCM. VCM comes from mt_dac, from a V_GS
replica of an input pair and a tail V_DS replica, both scaled with I_t, so it
moves with the code and the corner. In the system bench the only load on VCM
is the four 1 kohm input sources, which carry no DC current. No DC load on
VCM has been simulated.

The outputs are the nodes of section 2, and the system bench loads each of
them with 0.5 pF to VSS and nothing else. Section 2's floating capacitors are
0.25 pF smaller to allow for that load. The calibration measures the replica
and not section 2, so a different output load moves the centre by an amount
that the search cannot correct. A resistive output load has not been
simulated.

6.3 Supply
----------

The filter sits beside the patch's digital core. Supply ripple at 2 MHz
reaches the differential output at least 55.9 dB below the passband gain over
the 10 mismatch samples at tt (extracted core), against the specification's
30 dB, and 65.0 to 66.1 dB below it at the four corners. A schematic run of the system bench (``signoff sim --schematic`` on
commit 6147d6f) also took every corner at 1.32 V, and each calibrated without
CAL_ERR with a least tail margin of 30.3 mV.

6.4 Enable
----------

EN powers the whole filter. While EN is low every tail is off and mt_cal is
in reset, so a new calibration needs EN to fall and rise again, and the
filter is off in between. The code found after EN rises is held, and does
not follow temperature or supply. A large enough temperature change after
calibration takes the centre outside 2.0 MHz +-5 %, so EN must fall and
rise again to recalibrate after a temperature change. At the slow process,
1.08 V and an IREF of 9 uA the search holds code 28 at -20 C and code 57 at
85 C (section 4, extracted core, clean-clone run of commit 62956a7). After
DONE the replica, detector, error amplifier and comparator stay powered
down, and the replica's outputs are clamped to VSS.

6.5 Calibration logic
---------------------

mt_cal is written in SystemVerilog and goes through the kit's stock OpenROAD
flow by flow/run.sh. The flow places it on a die of 201.1 by 201.1 um, set
for a core utilisation of 35 %. The routed block holds 1,122 standard cells, not
counting fillers, and its timing is checked at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) libraries with a 5 % derate. The figures below come
from the clean-clone sign-off run of commit 310502e.

================================ ===========
figure                           value
================================ ===========
worst setup slack                24.565 ns
worst hold slack                 0.091 ns 
detailed-route violations        0
logic bench checks               3373
logic bench failures             0
unknown outputs, RTL             0
unknown outputs, synthesised     0
unknown outputs, routed          0
================================ ===========

The logic bench is a self-checking Icarus bench around mt_cal. The reset
test holds EN low for 8 cycles with CLK_REF running, releases it with TARGET
at 131 and a replica model that runs from KICK, and reads every output at
every CLK_REF cycle until 16 cycles after DONE. It runs on the RTL, on the
netlist of the flow's synthesis and on the routed netlist, and fails on any
unknown output. In the system bench mt_cal runs in ngspice's d_cosim under
Icarus. Its inputs are read at VDD/2 and its outputs are driven from rail
to rail through 1 kohm with 1 ns edges.

7 Area
======

The drawn core mt_core holds filter section 1 and the replica beside it. It
measures 460.8 um by 380.4 um (0.175 mm2), has no DRC error in the kit's
KLayout deck and matches its schematic in LVS. Section 2, the DAC, the peak
detector, the error amplifier and the comparator are not drawn yet, so the
total area of the IP is not known. mt_cal occupies its own die of 201.1 by
201.1 um from the flow.

.. figure:: mt_core.png
   :width: 100%

   Layout of the drawn core mt_core, section 1 and the mirrored replica,
   460.8 by 380.4 um, written by ``make picture``.

8 Plots
=======

The response of the calibrated filter is shown below.

.. figure:: passband.png
   :width: 100%

   Passband and image response at the four corners, system bench,
   clean-clone sign-off run of commit 7e2f171, extracted core.

The centre error after calibration of the model's dies is shown below.

.. figure:: model_histogram.png
   :width: 100%

   Centre error after calibration of the model's 1,000 dies at tt, model
   bench, clean-clone sign-off run of commit 94fd243, parameters from block
   runs on the extracted core.

9 Open items
============

The items below stand open in signoff/pending:

- The amplitude-loop overshoot misses its limit of 20 % at ss_hot and
  ff_cold, with 28.8 % and 23.7 % (startup bench, schematic, sign-off run).
- Mismatch dies fail to calibrate at tt, ss_cold and ff_cold as well as at
  ss_hot. 7 of 30 mismatch samples at ss_hot end with CAL_ERR, all with
  the centre inside 2.0 MHz +-5 % (doc/mc_ss_hot.rst, extracted core, the
  design before design note 28, not run again since). On the core's
  schematic, 5 of 50 samples at tt and 8 of 30 at ff_cold miss (records of
  ``make mismatch``): tt samples 20 and 32 and ff_cold samples 16, 20, 24
  and 28 end with CAL_ERR, and the others land 5.1 to 6.9 % low, the
  schematic's low landing on top of the die's spread. ss_cold sample 24
  ended with CAL_ERR in a development run, and ff_cold sample 16 held a
  code 30 % fast with no CAL_ERR before the period check (design note 29).
  The cause is the amplitude loop's weak detector: its offsets and the
  replica's DC offset put the loop's null below what a stopped replica
  reads or near the comparator's threshold. Three redesigns of the loop
  were tried in development runs and their plans reviewed (design note
  29); none is built.
- Three crossed corners of doc/crossed_corners.rst miss the overshoot row
  (startup bench of commit b6d092a, schematic).
- The model's miss test sees neither the amplitude loop's offsets nor the
  replica's DC offset, so it finds no failing die where the transistor
  samples above fail, and its yield of 100 % is withdrawn at every corner
  (doc/model.rst, design notes 23 and 29).
- The sign-off check took 33.2 minutes in a clean clone on 8 cores
  (commit 5e65e9f) against the specification's aim of 30, and 66.3
  minutes for the same benches on another machine (commit 7877c10,
  doc/cpu_time.rst).
