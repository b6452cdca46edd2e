* murtrack with section 2 ahead of the amplitude loop
.subckt murtrack VDD VSS IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ OSC_EN KICK OSC_CLK INP_I INN_I INP_Q INN_Q OUTP_I OUTN_I OUTP_Q OUTN_Q VCM
XDAC VDD VSS EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VBN VCM VAMP mt_dac
XS2 VDD VSS VBN VBN VCM M_PI M_NI M_PQ M_NQ OUTP_I OUTN_I OUTP_Q OUTN_Q
+   mt_section cside=57.0u
XCMP VDD VSS OSC_EN RP_I RN_I VBNR OSC_CLK mt_comp
.ends murtrack
