v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/code.sym} -700 -900 0 0 {name=WIRE_LOADS only_toplevel=false
value="* ---------------------------------------------------------------------------
* mt_erramp.sch  PI error amplifier driving the replica trim VBB
* ---------------------------------------------------------------------------

* estimated wire loads, one a net
Cw_en_b          en_b          VSS 2f
Cw_bias_n        bias_n        VSS 2f
Cw_bias_pe       bias_pe       VSS 2f
Cw_err_src       err_src       VSS 2f
Cw_diode_a       diode_a       VSS 2f
Cw_diode_b       diode_b       VSS 2f
Cw_track_src     track_src     VSS 2f
Cw_bleed_ref     bleed_ref     VSS 2f
Cw_int_a         int_a         VSS 2f
Cw_int_up        int_up        VSS 2f
Cw_VINT          VINT          VSS 2f
Cw_int_b         int_b         VSS 2f
Cw_sum_tail      sum_tail      VSS 2f
Cw_sum_mirror    sum_mirror    VSS 2f
Cw_copy_a        copy_a        VSS 2f
Cw_copy_b        copy_b        VSS 2f
Cw_clamp_gate_p  clamp_gate_p  VSS 2f
Cw_clamp_gate_n  clamp_gate_n  VSS 2f"}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -420 0 0 {name=p3 lab=OSC_EN}
C {devices/ipin.sym} -600 -380 0 0 {name=p4 lab=VBNR}
C {devices/ipin.sym} -600 -340 0 0 {name=p5 lab=VPK}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=VPKREF}
C {devices/ipin.sym} -600 -260 0 0 {name=p7 lab=VCM}
C {devices/opin.sym} -600 -220 0 0 {name=p8 lab=VBB}
T {enable} -60 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M_inv_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=p_M_inv_n_t sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -20 -500 0 0 {name=p_M_inv_n_g sig_type=std_logic lab=OSC_EN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=p_M_inv_n_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -500 0 1 {name=p_M_inv_n_k sig_type=std_logic lab=VSS}
T {minimum inverter} -60 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M_inv_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=p_M_inv_p_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=p_M_inv_p_g sig_type=std_logic lab=OSC_EN}
C {devices/lab_pin.sym} 20 -270 0 1 {name=p_M_inv_p_b sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -300 0 1 {name=p_M_inv_p_k sig_type=std_logic lab=VDD}
T {minimum inverter} -60 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M_enable
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=p_M_enable_t sig_type=std_logic lab=VBNR}
C {devices/lab_pin.sym} -20 -100 0 0 {name=p_M_enable_g sig_type=std_logic lab=OSC_EN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p_M_enable_b sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p_M_enable_k sig_type=std_logic lab=VSS}
T {passes VBNR while enabled} -60 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M_disable
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=p_M_disable_t sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=p_M_disable_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 130 0 1 {name=p_M_disable_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=p_M_disable_k sig_type=std_logic lab=VSS}
T {no current when disabled} -60 145 0 0 0.22 0.22 {}
T {bias} 360 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -500 0 0 {name=M_bias_n
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -530 0 1 {name=p_M_bias_n_t sig_type=std_logic lab=bias_pe}
C {devices/lab_pin.sym} 400 -500 0 0 {name=p_M_bias_n_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 440 -470 0 1 {name=p_M_bias_n_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -500 0 1 {name=p_M_bias_n_k sig_type=std_logic lab=VSS}
T {one unit, 0.56 uA} 360 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 0 {name=M_bias_p
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -330 0 1 {name=p_M_bias_p_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -300 0 0 {name=p_M_bias_p_g sig_type=std_logic lab=bias_pe}
C {devices/lab_pin.sym} 440 -270 0 1 {name=p_M_bias_p_b sig_type=std_logic lab=bias_pe}
C {devices/lab_pin.sym} 440 -300 0 1 {name=p_M_bias_p_k sig_type=std_logic lab=VDD}
T {two fingers} 360 -255 0 0 0.22 0.22 {}
T {error pair} 780 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -500 0 0 {name=M_err_tail
l=2u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -530 0 1 {name=p_M_err_tail_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -500 0 0 {name=p_M_err_tail_g sig_type=std_logic lab=bias_pe}
C {devices/lab_pin.sym} 860 -470 0 1 {name=p_M_err_tail_b sig_type=std_logic lab=err_src}
C {devices/lab_pin.sym} 860 -500 0 1 {name=p_M_err_tail_k sig_type=std_logic lab=VDD}
T {eight fingers, 2.8 uA} 780 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -300 0 0 {name=M_err_a
l=4u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -330 0 1 {name=p_M_err_a_t sig_type=std_logic lab=err_src}
C {devices/lab_pin.sym} 820 -300 0 0 {name=p_M_err_a_g sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 860 -270 0 1 {name=p_M_err_a_b sig_type=std_logic lab=diode_a}
C {devices/lab_pin.sym} 860 -300 0 1 {name=p_M_err_a_k sig_type=std_logic lab=VDD}
T {weak inversion, low offset} 780 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -100 0 0 {name=M_err_b
l=4u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -130 0 1 {name=p_M_err_b_t sig_type=std_logic lab=err_src}
C {devices/lab_pin.sym} 820 -100 0 0 {name=p_M_err_b_g sig_type=std_logic lab=VPKREF}
C {devices/lab_pin.sym} 860 -70 0 1 {name=p_M_err_b_b sig_type=std_logic lab=diode_b}
C {devices/lab_pin.sym} 860 -100 0 1 {name=p_M_err_b_k sig_type=std_logic lab=VDD}
T {weak inversion, low offset} 780 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M_diode_a
l=1u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 70 0 1 {name=p_M_diode_a_t sig_type=std_logic lab=diode_a}
C {devices/lab_pin.sym} 820 100 0 0 {name=p_M_diode_a_g sig_type=std_logic lab=diode_a}
C {devices/lab_pin.sym} 860 130 0 1 {name=p_M_diode_a_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=p_M_diode_a_k sig_type=std_logic lab=VSS}
T {carries the signal, k = 1/8} 780 145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=M_diode_b
l=1u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 270 0 1 {name=p_M_diode_b_t sig_type=std_logic lab=diode_b}
C {devices/lab_pin.sym} 820 300 0 0 {name=p_M_diode_b_g sig_type=std_logic lab=diode_b}
C {devices/lab_pin.sym} 860 330 0 1 {name=p_M_diode_b_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 300 0 1 {name=p_M_diode_b_k sig_type=std_logic lab=VSS}
T {carries the signal, k = 1/8} 780 345 0 0 0.22 0.22 {}
T {bleed} 1200 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -500 0 0 {name=M_track_src
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -530 0 1 {name=p_M_track_src_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=p_M_track_src_g sig_type=std_logic lab=bias_pe}
C {devices/lab_pin.sym} 1280 -470 0 1 {name=p_M_track_src_b sig_type=std_logic lab=track_src}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=p_M_track_src_k sig_type=std_logic lab=VDD}
T {quarter of the pair tail} 1200 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=M_track_a
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=p_M_track_a_t sig_type=std_logic lab=track_src}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=p_M_track_a_g sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=p_M_track_a_b sig_type=std_logic lab=bleed_ref}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=p_M_track_a_k sig_type=std_logic lab=VDD}
T {pair headroom replica} 1200 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -100 0 0 {name=M_track_b
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=p_M_track_b_t sig_type=std_logic lab=track_src}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=p_M_track_b_g sig_type=std_logic lab=VPKREF}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=p_M_track_b_b sig_type=std_logic lab=bleed_ref}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=p_M_track_b_k sig_type=std_logic lab=VDD}
T {pair headroom replica} 1200 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=M_bleed_ref
l=2u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 70 0 1 {name=p_M_bleed_ref_t sig_type=std_logic lab=bleed_ref}
C {devices/lab_pin.sym} 1240 100 0 0 {name=p_M_bleed_ref_g sig_type=std_logic lab=bleed_ref}
C {devices/lab_pin.sym} 1280 130 0 1 {name=p_M_bleed_ref_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 100 0 1 {name=p_M_bleed_ref_k sig_type=std_logic lab=VSS}
T {four fingers} 1200 145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=M_bleed_a
l=2u
w=7u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 270 0 1 {name=p_M_bleed_a_t sig_type=std_logic lab=diode_a}
C {devices/lab_pin.sym} 1240 300 0 0 {name=p_M_bleed_a_g sig_type=std_logic lab=bleed_ref}
C {devices/lab_pin.sym} 1280 330 0 1 {name=p_M_bleed_a_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 300 0 1 {name=p_M_bleed_a_k sig_type=std_logic lab=VSS}
T {seven eighths of a side} 1200 345 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 500 0 0 {name=M_bleed_b
l=2u
w=7u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 470 0 1 {name=p_M_bleed_b_t sig_type=std_logic lab=diode_b}
C {devices/lab_pin.sym} 1240 500 0 0 {name=p_M_bleed_b_g sig_type=std_logic lab=bleed_ref}
C {devices/lab_pin.sym} 1280 530 0 1 {name=p_M_bleed_b_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 500 0 1 {name=p_M_bleed_b_k sig_type=std_logic lab=VSS}
T {seven eighths of a side} 1200 545 0 0 0.22 0.22 {}
T {integrator} 1620 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -500 0 0 {name=M_int_a
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=p_M_int_a_t sig_type=std_logic lab=int_a}
C {devices/lab_pin.sym} 1660 -500 0 0 {name=p_M_int_a_g sig_type=std_logic lab=diode_a}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=p_M_int_a_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -500 0 1 {name=p_M_int_a_k sig_type=std_logic lab=VSS}
T {eighth copy, sets K_i} 1620 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -300 0 0 {name=M_int_cas_a
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=p_M_int_cas_a_t sig_type=std_logic lab=int_up}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=p_M_int_cas_a_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=p_M_int_cas_a_b sig_type=std_logic lab=int_a}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=p_M_int_cas_a_k sig_type=std_logic lab=VSS}
T {equal drain voltages} 1620 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -100 0 0 {name=M_int_up
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=p_M_int_up_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=p_M_int_up_g sig_type=std_logic lab=int_up}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=p_M_int_up_b sig_type=std_logic lab=int_up}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=p_M_int_up_k sig_type=std_logic lab=VDD}
T {long, low drain sensitivity} 1620 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 100 0 0 {name=M_int_out
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 70 0 1 {name=p_M_int_out_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 100 0 0 {name=p_M_int_out_g sig_type=std_logic lab=int_up}
C {devices/lab_pin.sym} 1700 130 0 1 {name=p_M_int_out_b sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 1700 100 0 1 {name=p_M_int_out_k sig_type=std_logic lab=VDD}
T {long, low drain sensitivity} 1620 145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=M_int_b
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 270 0 1 {name=p_M_int_b_t sig_type=std_logic lab=int_b}
C {devices/lab_pin.sym} 1660 300 0 0 {name=p_M_int_b_g sig_type=std_logic lab=diode_b}
C {devices/lab_pin.sym} 1700 330 0 1 {name=p_M_int_b_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 300 0 1 {name=p_M_int_b_k sig_type=std_logic lab=VSS}
T {eighth copy, sets K_i} 1620 345 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 500 0 0 {name=M_int_cas_b
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 470 0 1 {name=p_M_int_cas_b_t sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 1660 500 0 0 {name=p_M_int_cas_b_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1700 530 0 1 {name=p_M_int_cas_b_b sig_type=std_logic lab=int_b}
C {devices/lab_pin.sym} 1700 500 0 1 {name=p_M_int_cas_b_k sig_type=std_logic lab=VSS}
T {high output resistance} 1620 545 0 0 0.22 0.22 {}
T {summer} 2040 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=M_sum_tail
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=p_M_sum_tail_t sig_type=std_logic lab=sum_tail}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=p_M_sum_tail_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=p_M_sum_tail_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=p_M_sum_tail_k sig_type=std_logic lab=VSS}
T {0.15 uA, sets the VBB pole} 2040 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=M_sum_a
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=p_M_sum_a_t sig_type=std_logic lab=sum_mirror}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=p_M_sum_a_g sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=p_M_sum_a_b sig_type=std_logic lab=sum_tail}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=p_M_sum_a_k sig_type=std_logic lab=VSS}
T {long, low drain sensitivity} 2040 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=M_sum_b
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=p_M_sum_b_t sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=p_M_sum_b_g sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=p_M_sum_b_b sig_type=std_logic lab=sum_tail}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=p_M_sum_b_k sig_type=std_logic lab=VSS}
T {long, low drain sensitivity} 2040 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M_offset
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 70 0 1 {name=p_M_offset_t sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2080 100 0 0 {name=p_M_offset_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 2120 130 0 1 {name=p_M_offset_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 100 0 1 {name=p_M_offset_k sig_type=std_logic lab=VSS}
T {sets VBB 40 to 60 mV below VINT} 2040 145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=M_mirror_in
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 270 0 1 {name=p_M_mirror_in_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 300 0 0 {name=p_M_mirror_in_g sig_type=std_logic lab=sum_mirror}
C {devices/lab_pin.sym} 2120 330 0 1 {name=p_M_mirror_in_b sig_type=std_logic lab=sum_mirror}
C {devices/lab_pin.sym} 2120 300 0 1 {name=p_M_mirror_in_k sig_type=std_logic lab=VDD}
T {weak inversion, headroom} 2040 345 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=M_mirror_out
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 470 0 1 {name=p_M_mirror_out_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 500 0 0 {name=p_M_mirror_out_g sig_type=std_logic lab=sum_mirror}
C {devices/lab_pin.sym} 2120 530 0 1 {name=p_M_mirror_out_b sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2120 500 0 1 {name=p_M_mirror_out_k sig_type=std_logic lab=VDD}
T {weak inversion, headroom} 2040 545 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=M_copy_a
l=1u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 670 0 1 {name=p_M_copy_a_t sig_type=std_logic lab=copy_a}
C {devices/lab_pin.sym} 2080 700 0 0 {name=p_M_copy_a_g sig_type=std_logic lab=diode_a}
C {devices/lab_pin.sym} 2120 730 0 1 {name=p_M_copy_a_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 700 0 1 {name=p_M_copy_a_k sig_type=std_logic lab=VSS}
T {unit copy, proportional gain about 10} 2040 745 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M_copy_cas_a
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 870 0 1 {name=p_M_copy_cas_a_t sig_type=std_logic lab=sum_mirror}
C {devices/lab_pin.sym} 2080 900 0 0 {name=p_M_copy_cas_a_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2120 930 0 1 {name=p_M_copy_cas_a_b sig_type=std_logic lab=copy_a}
C {devices/lab_pin.sym} 2120 900 0 1 {name=p_M_copy_cas_a_k sig_type=std_logic lab=VSS}
T {low capacitance cascode} 2040 945 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=M_copy_b
l=1u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=p_M_copy_b_t sig_type=std_logic lab=copy_b}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=p_M_copy_b_g sig_type=std_logic lab=diode_b}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=p_M_copy_b_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=p_M_copy_b_k sig_type=std_logic lab=VSS}
T {unit copy, proportional gain about 10} 2040 1145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M_copy_cas_b
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=p_M_copy_cas_b_t sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=p_M_copy_cas_b_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=p_M_copy_cas_b_b sig_type=std_logic lab=copy_b}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=p_M_copy_cas_b_k sig_type=std_logic lab=VSS}
T {low capacitance cascode} 2040 1345 0 0 0.22 0.22 {}
T {clamps} 2460 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -500 0 0 {name=M_shift_n
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -530 0 1 {name=p_M_shift_n_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 -500 0 0 {name=p_M_shift_n_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2540 -470 0 1 {name=p_M_shift_n_b sig_type=std_logic lab=clamp_gate_p}
C {devices/lab_pin.sym} 2540 -500 0 1 {name=p_M_shift_n_k sig_type=std_logic lab=VSS}
T {VCM minus one VGS} 2460 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -300 0 0 {name=M_shift_n_sink
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -330 0 1 {name=p_M_shift_n_sink_t sig_type=std_logic lab=clamp_gate_p}
C {devices/lab_pin.sym} 2500 -300 0 0 {name=p_M_shift_n_sink_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 2540 -270 0 1 {name=p_M_shift_n_sink_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 -300 0 1 {name=p_M_shift_n_sink_k sig_type=std_logic lab=VSS}
T {about 20 nA} 2460 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -100 0 0 {name=M_shift_p
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -130 0 1 {name=p_M_shift_p_t sig_type=std_logic lab=clamp_gate_n}
C {devices/lab_pin.sym} 2500 -100 0 0 {name=p_M_shift_p_g sig_type=std_logic lab=clamp_gate_p}
C {devices/lab_pin.sym} 2540 -70 0 1 {name=p_M_shift_p_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 -100 0 1 {name=p_M_shift_p_k sig_type=std_logic lab=VDD}
T {adds one VSG} 2460 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 100 0 0 {name=M_shift_p_src
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 70 0 1 {name=p_M_shift_p_src_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 100 0 0 {name=p_M_shift_p_src_g sig_type=std_logic lab=bias_pe}
C {devices/lab_pin.sym} 2540 130 0 1 {name=p_M_shift_p_src_b sig_type=std_logic lab=clamp_gate_n}
C {devices/lab_pin.sym} 2540 100 0 1 {name=p_M_shift_p_src_k sig_type=std_logic lab=VDD}
T {about 20 nA} 2460 145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 300 0 0 {name=M_clamp_high
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 270 0 1 {name=p_M_clamp_high_t sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2500 300 0 0 {name=p_M_clamp_high_g sig_type=std_logic lab=clamp_gate_p}
C {devices/lab_pin.sym} 2540 330 0 1 {name=p_M_clamp_high_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 300 0 1 {name=p_M_clamp_high_k sig_type=std_logic lab=VDD}
T {opens 0.2 to 0.3 V above VCM} 2460 345 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 500 0 0 {name=M_clamp_low
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 470 0 1 {name=p_M_clamp_low_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 500 0 0 {name=p_M_clamp_low_g sig_type=std_logic lab=clamp_gate_n}
C {devices/lab_pin.sym} 2540 530 0 1 {name=p_M_clamp_low_b sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2540 500 0 1 {name=p_M_clamp_low_k sig_type=std_logic lab=VSS}
T {opens 0.2 to 0.5 V below VCM} 2460 545 0 0 0.22 0.22 {}
T {reset} 2880 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -500 0 0 {name=M_reset_bb_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -530 0 1 {name=p_M_reset_bb_n_t sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2920 -500 0 0 {name=p_M_reset_bb_n_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2960 -470 0 1 {name=p_M_reset_bb_n_b sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2960 -500 0 1 {name=p_M_reset_bb_n_k sig_type=std_logic lab=VSS}
T {transmission gate} 2880 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -300 0 0 {name=M_reset_bb_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -330 0 1 {name=p_M_reset_bb_p_t sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2920 -300 0 0 {name=p_M_reset_bb_p_g sig_type=std_logic lab=OSC_EN}
C {devices/lab_pin.sym} 2960 -270 0 1 {name=p_M_reset_bb_p_b sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 2960 -300 0 1 {name=p_M_reset_bb_p_k sig_type=std_logic lab=VDD}
T {transmission gate} 2880 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -100 0 0 {name=M_reset_int_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -130 0 1 {name=p_M_reset_int_n_t sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=p_M_reset_int_n_g sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2960 -70 0 1 {name=p_M_reset_int_n_b sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2960 -100 0 1 {name=p_M_reset_int_n_k sig_type=std_logic lab=VSS}
T {transmission gate} 2880 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 100 0 0 {name=M_reset_int_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 70 0 1 {name=p_M_reset_int_p_t sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2920 100 0 0 {name=p_M_reset_int_p_g sig_type=std_logic lab=OSC_EN}
C {devices/lab_pin.sym} 2960 130 0 1 {name=p_M_reset_int_p_b sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 2960 100 0 1 {name=p_M_reset_int_p_k sig_type=std_logic lab=VDD}
T {transmission gate} 2880 145 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3360 -500 0 0 {name=C_int
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 -530 0 1 {name=p_C_int_t sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 3360 -470 0 1 {name=p_C_int_b sig_type=std_logic lab=VCM}
T {2.4 pF to VCM, follows VCM steps} 3300 -455 0 0 0.22 0.22 {}
T {capacitors} 3300 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3360 -300 0 0 {name=C_vpk
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 -330 0 1 {name=p_C_vpk_t sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 3360 -270 0 1 {name=p_C_vpk_b sig_type=std_logic lab=VSS}
T {1.35 pF, slows VPK as far as VPKREF} 3300 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3360 -100 0 0 {name=C_vpr
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 -130 0 1 {name=p_C_vpr_t sig_type=std_logic lab=VPKREF}
C {devices/lab_pin.sym} 3360 -70 0 1 {name=p_C_vpr_b sig_type=std_logic lab=VSS}
T {1 pF, slows VPKREF at code steps} 3300 -55 0 0 0.22 0.22 {}
T {VBB = VINT - 45 to 60 mV + K_p (VPKREF - VPK), K_p about 10 (DC, ss_hot). The copies carry
1/8 of the pair current as bias; the bleed takes the rest and follows the pair tail and its
headroom. The clamps keep VBB within about 0.3 V of VCM, so it returns quickly after start-up.
The detector's bias steps with the code, and VPK then falls faster than VPKREF: with K_p
near 40 the false error of 10 to 18 mV drove VBB to a clamp and the envelope 30 to 40 %
over after a down-step. C_vpk and C_vpr slow both outputs to their sink currents.} -700 -140 0 0 0.25 0.25 {}
