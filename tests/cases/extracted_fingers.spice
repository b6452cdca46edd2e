* three fingers of one tail, one with source and drain swapped, and a pair device
.subckt cell VSS VBN TT OUTP INP ST
X0 VSS VBN TT VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 TT VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 VSS VBN TT VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 OUTP INP ST VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=2.5u l=0.5u pre_layout=0
X4 TT VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X5 OUTP VSS cap_cmim l=4u w=18.2u
C0 OUTP TT 1.5e-15
C1 OUTP VSS 2e-16
C2 TT INP 0.4f
.ends cell
