* ---------------------------------------------------------------------------
* mt_replica.spice  replica oscillator, its bias gate, g_b trim and kick
* ---------------------------------------------------------------------------
* The replica is section 1 closed on itself: its g_d inputs sit at VCM, its
* own g_b runs at the filter ratio from VBNR, and cross-coupled pairs added on
* each node pair cancel the loss. They copy the g_r pair (2u by 0.5u, rsil
* 114u a side on 11 tail fingers) in width, degeneration and current density,
* so the needed ratio stays near one g_r at every code, inversion and corner.

.subckt mt_replica VDD VSS VBN VCM OSC_EN KICK VBB RP_I RN_I RP_Q RN_Q VBNR

* replica section
XR   VDD VSS VBNR VBNR VCM VCM VCM VCM VCM RP_I RN_I RP_Q RN_Q
+    mt_section cside=57.7u

* ---------------------------------------------------------------------------
* Replica bias gate
* ---------------------------------------------------------------------------
* minimum inverter
XEN1 OSC_ENB OSC_EN  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1  m=1
XEN2 OSC_ENB OSC_EN  VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1  m=1
* low on-resistance gate
XGN  VBN     OSC_EN  VBNR VSS sg13_lv_nmos w=4u    l=0.13u ng=1  m=1
XGP  VBN     OSC_ENB VBNR VDD sg13_lv_pmos w=4u    l=0.13u ng=1  m=1
* holds VBNR at VSS when off
XOFF VBNR    OSC_ENB VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1  m=1

* ---------------------------------------------------------------------------
* Fixed negative conductance, 0.73 g_r on each node pair
* ---------------------------------------------------------------------------
* g_r pair width times 8/11
XFI1 RN_I    RP_I    SFI1 VSS sg13_lv_nmos w=1.45u l=0.5u  ng=1  m=1
XFI2 RP_I    RN_I    SFI2 VSS sg13_lv_nmos w=1.45u l=0.5u  ng=1  m=1
* g_r rsil times 11/8
XRF1 SFI1    TFI     VSS      rsil         w=0.5u  l=157u        m=1 b=0
XRF2 SFI2    TFI     VSS      rsil         w=0.5u  l=157u        m=1 b=0
* 8 tail fingers, 1.6 It
XTFI TFI     VBNR    VSS  VSS sg13_lv_nmos w=16u   l=1u    ng=8  m=1
* g_r pair width times 8/11
XFQ1 RN_Q    RP_Q    SFQ1 VSS sg13_lv_nmos w=1.45u l=0.5u  ng=1  m=1
XFQ2 RP_Q    RN_Q    SFQ2 VSS sg13_lv_nmos w=1.45u l=0.5u  ng=1  m=1
* g_r rsil times 11/8
XRF3 SFQ1    TFQ     VSS      rsil         w=0.5u  l=157u        m=1 b=0
XRF4 SFQ2    TFQ     VSS      rsil         w=0.5u  l=157u        m=1 b=0
* 8 tail fingers, 1.6 It
XTFQ TFQ     VBNR    VSS  VSS sg13_lv_nmos w=16u   l=1u    ng=8  m=1

* ---------------------------------------------------------------------------
* Steered negative conductance, 0 to 0.73 g_r on each node pair
* ---------------------------------------------------------------------------
* g_r pair width times 8/11
XSI1 RN_I    RP_I    SSI1 VSS sg13_lv_nmos w=1.45u l=0.5u  ng=1  m=1
XSI2 RP_I    RN_I    SSI2 VSS sg13_lv_nmos w=1.45u l=0.5u  ng=1  m=1
* g_r rsil times 11/8
XRS1 SSI1    TSI     VSS      rsil         w=0.5u  l=157u        m=1 b=0
XRS2 SSI2    TSI     VSS      rsil         w=0.5u  l=157u        m=1 b=0
* 8 tail fingers, up to 1.6 It
XTSI TSI     VBS     VSS  VSS sg13_lv_nmos w=16u   l=1u    ng=8  m=1
* g_r pair width times 8/11
XSQ1 RN_Q    RP_Q    SSQ1 VSS sg13_lv_nmos w=1.45u l=0.5u  ng=1  m=1
XSQ2 RP_Q    RN_Q    SSQ2 VSS sg13_lv_nmos w=1.45u l=0.5u  ng=1  m=1
* g_r rsil times 11/8
XRS3 SSQ1    TSQ     VSS      rsil         w=0.5u  l=157u        m=1 b=0
XRS4 SSQ2    TSQ     VSS      rsil         w=0.5u  l=157u        m=1 b=0
* 8 tail fingers, up to 1.6 It
XTSQ TSQ     VBS     VSS  VSS sg13_lv_nmos w=16u   l=1u    ng=8  m=1

* steering, VBB against VCM
* 2 fingers, 0.4 It to steer
XST  STAIL   VBNR    VSS  VSS sg13_lv_nmos w=4u    l=1u    ng=2  m=1
* matched pair, half steered at VBB = VCM
XS1  STR     VBB     STAIL VSS sg13_lv_nmos w=2u   l=0.5u  ng=1  m=1
* matched pair, dump side
XS2  VDD     VCM     STAIL VSS sg13_lv_nmos w=2u   l=0.5u  ng=1  m=1
* 4 supply units, 0.1 It each
XSD  STR     STR     VDD  VDD sg13_lv_pmos w=8u    l=1u    ng=4  m=1
* 1 to 1 into the tail diode
XSM  VBS     STR     VDD  VDD sg13_lv_pmos w=8u    l=1u    ng=4  m=1
* 2 tail fingers, 4 to each tail
XBD  VBS     VBS     VSS  VSS sg13_lv_nmos w=4u    l=1u    ng=2  m=1

* ---------------------------------------------------------------------------
* DC supply of the added pairs
* ---------------------------------------------------------------------------
* PMOS copies return each added tail current to its node pair, so the
* section's loads and common-mode loop carry exactly the filter's current
* and its operating point, hence its g_t, equals section 1's. A supply unit
* is a 2u by 1u finger, a quarter of the load pairs' density, which keeps
* it saturated at ss_hot and 1.08 V up to code 63.
* 2 fingers, 0.4 It
XFS  FIX     VBNR    VSS  VSS sg13_lv_nmos w=4u    l=1u    ng=2  m=1
* 4 supply units, 0.1 It each
XFD  FIX     FIX     VDD  VDD sg13_lv_pmos w=8u    l=1u    ng=4  m=1
* half of 8 fixed tail fingers
XFPI RP_I    FIX     VDD  VDD sg13_lv_pmos w=16u   l=1u    ng=8  m=1
XFNI RN_I    FIX     VDD  VDD sg13_lv_pmos w=16u   l=1u    ng=8  m=1
XFPQ RP_Q    FIX     VDD  VDD sg13_lv_pmos w=16u   l=1u    ng=8  m=1
XFNQ RN_Q    FIX     VDD  VDD sg13_lv_pmos w=16u   l=1u    ng=8  m=1
* half of 8 steered tail fingers
XSPI RP_I    STR     VDD  VDD sg13_lv_pmos w=16u   l=1u    ng=8  m=1
XSNI RN_I    STR     VDD  VDD sg13_lv_pmos w=16u   l=1u    ng=8  m=1
XSPQ RP_Q    STR     VDD  VDD sg13_lv_pmos w=16u   l=1u    ng=8  m=1
XSNQ RN_Q    STR     VDD  VDD sg13_lv_pmos w=16u   l=1u    ng=8  m=1

* ---------------------------------------------------------------------------
* Kick
* ---------------------------------------------------------------------------
* A transient run has no noise to start the oscillator, so KICK pulls about
* 0.3 It from RN_I for its 4 reference cycles, a step of about 15 mV.
* switch
XK1  RN_I    KICK    KS   VSS sg13_lv_nmos w=1u    l=0.13u ng=1  m=1
* about 0.3 It
XK2  KS      VBNR    VSS  VSS sg13_lv_nmos w=3u    l=1u    ng=1  m=1

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------
* With VBNR at VSS every replica node is set by leakage alone; at -20 C the
* powered-down replica alone had no operating point that converged. The
* clamps hold its outputs at VSS while OSC_EN is low, so the off state is
* defined and the replica starts from rest.
* 0.5 um long for little leakage while the replica runs; about 1 fF a node
* by estimate, against 5.8 pF
XCL1 RP_I    OSC_ENB VSS  VSS sg13_lv_nmos w=0.5u  l=0.5u  ng=1  m=1
XCL2 RN_I    OSC_ENB VSS  VSS sg13_lv_nmos w=0.5u  l=0.5u  ng=1  m=1
XCL3 RP_Q    OSC_ENB VSS  VSS sg13_lv_nmos w=0.5u  l=0.5u  ng=1  m=1
XCL4 RN_Q    OSC_ENB VSS  VSS sg13_lv_nmos w=0.5u  l=0.5u  ng=1  m=1

* wire loads
Cw_vbnr  VBNR    VSS 20f
Cw_oscb  OSC_ENB VSS 2f
Cw_sfi1  SFI1    VSS 2f
Cw_sfi2  SFI2    VSS 2f
Cw_tfi   TFI     VSS 3f
Cw_sfq1  SFQ1    VSS 2f
Cw_sfq2  SFQ2    VSS 2f
Cw_tfq   TFQ     VSS 3f
Cw_ssi1  SSI1    VSS 2f
Cw_ssi2  SSI2    VSS 2f
Cw_tsi   TSI     VSS 3f
Cw_ssq1  SSQ1    VSS 2f
Cw_ssq2  SSQ2    VSS 2f
Cw_tsq   TSQ     VSS 3f
Cw_stail STAIL   VSS 2f
Cw_str   STR     VSS 5f
Cw_vbs   VBS     VSS 5f
Cw_fix   FIX     VSS 5f
Cw_ks    KS      VSS 2f

.ends mt_replica
