* ---------------------------------------------------------------------------
* murtrack.spice  self-tuning complex gm-C channel filter, analog top
* ---------------------------------------------------------------------------
* The calibration logic mt_cal sits beside this level and drives CODE0 to
* CODE5, OSC_EN and KICK, and reads OSC_CLK.

* mt_core, drawn and extracted, comes from the cell netlists of the run;
* section 2 is a schematic level.
.include mt_section.spice

.subckt murtrack VDD VSS IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ OSC_EN KICK OSC_CLK INP_I INN_I INP_Q INN_Q OUTP_I OUTN_I OUTP_Q OUTN_Q VCM

* bias and current DAC
XDAC VDD VSS EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VBN VCM VAMP mt_dac

* section 1 and replica
XCORE VDD VSS VBN VCM OSC_EN KICK VBB INP_I INN_I INP_Q INN_Q
+     M_PI M_NI M_PQ M_NQ RP_I RN_I RP_Q RN_Q VBNR mt_core

* amplitude loop
XPK  VDD VSS RP_I RN_I RP_Q RN_Q VAMP VBNR VPK VPKREF VCM mt_peak
XEA  VDD VSS OSC_EN VBNR VPK VPKREF VCM VBB mt_erramp

* squarer
XCMP VDD VSS OSC_EN RP_I RN_I VBNR OSC_CLK mt_comp

* section 2, floating capacitors 0.25 pF smaller for the pin loads
* It stays the last instance: the calibration deck of a mismatch sample
* leaves it out, and the kit draws mismatch in netlist order, so every other
* device takes the same draw in both decks.
XS2 VDD VSS VBN VBN VCM M_PI M_NI M_PQ M_NQ OUTP_I OUTN_I OUTP_Q OUTN_Q
+   mt_section cside=57.0u

* wire loads
Cw_vbn  VBN  VSS 50f
Cw_vcm  VCM  VSS 30f
Cw_vamp VAMP VSS 5f
Cw_vbb  VBB  VSS 5f
Cw_vpk  VPK  VSS 3f
Cw_vpr  VPKREF VSS 3f
Cw_m1   M_PI VSS 10f
Cw_m2   M_NI VSS 10f
Cw_m3   M_PQ VSS 10f
Cw_m4   M_NQ VSS 10f
Cw_rpi  RP_I VSS 10f
Cw_rni  RN_I VSS 10f
Cw_rpq  RP_Q VSS 10f
Cw_rnq  RN_Q VSS 10f

.ends murtrack
