* flat mt_core, nets named as an extraction names them
.subckt mt_core VDD VSS VBN VCM OSC_EN KICK VBB
+ INP_I INN_I INP_Q INN_Q OUTP_I OUTN_I OUTP_Q OUTN_Q
+ RP_I RN_I RP_Q RN_Q VBNR
X0 xf_xi_TD VBN VSS VSS sg13_lv_nmos w=36u l=1u ng=18
X1 xf_xi_TT VBN VSS VSS sg13_lv_nmos w=54u l=1u ng=27
X2 xf_xi_TR VBN VSS VSS sg13_lv_nmos w=22u l=1u ng=11
X3 xf_xi_TB VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
X4 xf_xq_TD VBN VSS VSS sg13_lv_nmos w=36u l=1u ng=18
X5 xf_xq_TT VBN VSS VSS sg13_lv_nmos w=54u l=1u ng=27
X6 xf_xq_TR VBN VSS VSS sg13_lv_nmos w=22u l=1u ng=11
X7 xf_xq_TB VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
X8 xr_xr_xi_TD VBNR VSS VSS sg13_lv_nmos w=36u l=1u ng=18
.ends
