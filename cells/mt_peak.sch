v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/code.sym} -700 -900 0 0 {name=WIRE_LOADS only_toplevel=false
value="* ---------------------------------------------------------------------------
* mt_peak.sch  mean-square amplitude detector for the replica
* ---------------------------------------------------------------------------

* estimated wire loads, one a net
Cw_bias_p       bias_p       VSS 2f
Cw_bias_n       bias_n       VSS 2f
Cw_tail_i       tail_i       VSS 2f
Cw_out_in       out_in       VSS 2f
Cw_out_ip       out_ip       VSS 2f
Cw_tail_q       tail_q       VSS 2f
Cw_out_qn       out_qn       VSS 2f
Cw_out_qp       out_qp       VSS 2f
Cw_tail_r       tail_r       VSS 2f
Cw_out_rn       out_rn       VSS 2f
Cw_in_ramp_s1   in_ramp_s1   VSS 2f
Cw_in_ramp_s2   in_ramp_s2   VSS 2f
Cw_in_ramp_s3   in_ramp_s3   VSS 2f
Cw_out_rp       out_rp       VSS 2f
Cw_in_rcm_s1    in_rcm_s1    VSS 2f
Cw_in_rcm_s2    in_rcm_s2    VSS 2f
Cw_in_rcm_s3    in_rcm_s3    VSS 2f
Cw_load_rn_s1   load_rn_s1   VSS 2f
Cw_load_rp_s1   load_rp_s1   VSS 2f
Cw_tail_z       tail_z       VSS 2f
Cw_out_z        out_z        VSS 2f
Cw_in_z_s1      in_z_s1      VSS 2f
Cw_in_z_s2      in_z_s2      VSS 2f
Cw_in_z_s3      in_z_s3      VSS 2f
Cw_load_z_s1    load_z_s1    VSS 2f"}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -420 0 0 {name=p3 lab=IP}
C {devices/ipin.sym} -600 -380 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} -600 -340 0 0 {name=p5 lab=QP}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=QN}
C {devices/ipin.sym} -600 -260 0 0 {name=p7 lab=VAMP}
C {devices/ipin.sym} -600 -220 0 0 {name=p8 lab=VBNR}
C {devices/opin.sym} -600 -180 0 0 {name=p9 lab=VPK}
C {devices/opin.sym} -600 -140 0 0 {name=p10 lab=VPKREF}
C {devices/ipin.sym} -600 -100 0 0 {name=p11 lab=VCM}
T {bias} -60 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M_bias_n
l=1u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=p_M_bias_n_t sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} -20 -500 0 0 {name=p_M_bias_n_g sig_type=std_logic lab=VBNR}
C {devices/lab_pin.sym} 20 -470 0 1 {name=p_M_bias_n_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -500 0 1 {name=p_M_bias_n_k sig_type=std_logic lab=VSS}
T {L of the VBN diode, 0.8 It} -60 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M_bias_p
l=16u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=p_M_bias_p_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=p_M_bias_p_g sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 20 -270 0 1 {name=p_M_bias_p_b sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 20 -300 0 1 {name=p_M_bias_p_k sig_type=std_logic lab=VDD}
T {4 sources, settles bias_p in 0.3 us} -60 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M_bias_src
l=16u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=p_M_bias_src_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=p_M_bias_src_g sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p_M_bias_src_b sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p_M_bias_src_k sig_type=std_logic lab=VDD}
T {4 sources, 4.4 uA} -60 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M_bias_si
l=32u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=p_M_bias_si_t sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=p_M_bias_si_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 20 130 0 1 {name=p_M_bias_si_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=p_M_bias_si_k sig_type=std_logic lab=VSS}
T {4 tails, settles bias_n with 4.4 uA} -60 145 0 0 0.22 0.22 {}
T {stage I} 360 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -500 0 0 {name=M_tail_i
l=32u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -530 0 1 {name=p_M_tail_i_t sig_type=std_logic lab=tail_i}
C {devices/lab_pin.sym} 400 -500 0 0 {name=p_M_tail_i_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 440 -470 0 1 {name=p_M_tail_i_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -500 0 1 {name=p_M_tail_i_k sig_type=std_logic lab=VSS}
T {256 um2, 1.1 uA} 360 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 0 {name=M_in_ip
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -330 0 1 {name=p_M_in_ip_t sig_type=std_logic lab=out_in}
C {devices/lab_pin.sym} 400 -300 0 0 {name=p_M_in_ip_g sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 440 -270 0 1 {name=p_M_in_ip_b sig_type=std_logic lab=tail_i}
C {devices/lab_pin.sym} 440 -300 0 1 {name=p_M_in_ip_k sig_type=std_logic lab=VSS}
T {weak inversion, 26 fF a replica node} 360 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=M_in_in
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -130 0 1 {name=p_M_in_in_t sig_type=std_logic lab=out_ip}
C {devices/lab_pin.sym} 400 -100 0 0 {name=p_M_in_in_g sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 440 -70 0 1 {name=p_M_in_in_b sig_type=std_logic lab=tail_i}
C {devices/lab_pin.sym} 440 -100 0 1 {name=p_M_in_in_k sig_type=std_logic lab=VSS}
T {weak inversion, 26 fF a replica node} 360 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 100 0 0 {name=M_src_in
l=16u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 70 0 1 {name=p_M_src_in_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 100 0 0 {name=p_M_src_in_g sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 440 130 0 1 {name=p_M_src_in_b sig_type=std_logic lab=out_in}
C {devices/lab_pin.sym} 440 100 0 1 {name=p_M_src_in_k sig_type=std_logic lab=VDD}
T {128 um2, 0.2 mV sigma} 360 145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=M_src_ip
l=16u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 270 0 1 {name=p_M_src_ip_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 300 0 0 {name=p_M_src_ip_g sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 440 330 0 1 {name=p_M_src_ip_b sig_type=std_logic lab=out_ip}
C {devices/lab_pin.sym} 440 300 0 1 {name=p_M_src_ip_k sig_type=std_logic lab=VDD}
T {128 um2, 0.2 mV sigma} 360 345 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 500 0 0 {name=M_load_in
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 470 0 1 {name=p_M_load_in_t sig_type=std_logic lab=out_in}
C {devices/lab_pin.sym} 400 500 0 0 {name=p_M_load_in_g sig_type=std_logic lab=out_in}
C {devices/lab_pin.sym} 440 530 0 1 {name=p_M_load_in_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 500 0 1 {name=p_M_load_in_k sig_type=std_logic lab=VSS}
T {strong inversion, sets the gain} 360 545 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 700 0 0 {name=M_load_ip
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 670 0 1 {name=p_M_load_ip_t sig_type=std_logic lab=out_ip}
C {devices/lab_pin.sym} 400 700 0 0 {name=p_M_load_ip_g sig_type=std_logic lab=out_ip}
C {devices/lab_pin.sym} 440 730 0 1 {name=p_M_load_ip_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 700 0 1 {name=p_M_load_ip_k sig_type=std_logic lab=VSS}
T {strong inversion, sets the gain} 360 745 0 0 0.22 0.22 {}
T {stage Q} 780 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -500 0 0 {name=M_tail_q
l=32u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -530 0 1 {name=p_M_tail_q_t sig_type=std_logic lab=tail_q}
C {devices/lab_pin.sym} 820 -500 0 0 {name=p_M_tail_q_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 860 -470 0 1 {name=p_M_tail_q_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -500 0 1 {name=p_M_tail_q_k sig_type=std_logic lab=VSS}
T {256 um2, 1.1 uA} 780 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=M_in_qp
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -330 0 1 {name=p_M_in_qp_t sig_type=std_logic lab=out_qn}
C {devices/lab_pin.sym} 820 -300 0 0 {name=p_M_in_qp_g sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 860 -270 0 1 {name=p_M_in_qp_b sig_type=std_logic lab=tail_q}
C {devices/lab_pin.sym} 860 -300 0 1 {name=p_M_in_qp_k sig_type=std_logic lab=VSS}
T {weak inversion, 26 fF a replica node} 780 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -100 0 0 {name=M_in_qn
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -130 0 1 {name=p_M_in_qn_t sig_type=std_logic lab=out_qp}
C {devices/lab_pin.sym} 820 -100 0 0 {name=p_M_in_qn_g sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 860 -70 0 1 {name=p_M_in_qn_b sig_type=std_logic lab=tail_q}
C {devices/lab_pin.sym} 860 -100 0 1 {name=p_M_in_qn_k sig_type=std_logic lab=VSS}
T {weak inversion, 26 fF a replica node} 780 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=M_src_qn
l=16u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 70 0 1 {name=p_M_src_qn_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 100 0 0 {name=p_M_src_qn_g sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 860 130 0 1 {name=p_M_src_qn_b sig_type=std_logic lab=out_qn}
C {devices/lab_pin.sym} 860 100 0 1 {name=p_M_src_qn_k sig_type=std_logic lab=VDD}
T {128 um2, 0.2 mV sigma} 780 145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=M_src_qp
l=16u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 270 0 1 {name=p_M_src_qp_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=p_M_src_qp_g sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 860 330 0 1 {name=p_M_src_qp_b sig_type=std_logic lab=out_qp}
C {devices/lab_pin.sym} 860 300 0 1 {name=p_M_src_qp_k sig_type=std_logic lab=VDD}
T {128 um2, 0.2 mV sigma} 780 345 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 500 0 0 {name=M_load_qn
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 470 0 1 {name=p_M_load_qn_t sig_type=std_logic lab=out_qn}
C {devices/lab_pin.sym} 820 500 0 0 {name=p_M_load_qn_g sig_type=std_logic lab=out_qn}
C {devices/lab_pin.sym} 860 530 0 1 {name=p_M_load_qn_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 500 0 1 {name=p_M_load_qn_k sig_type=std_logic lab=VSS}
T {strong inversion, sets the gain} 780 545 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 700 0 0 {name=M_load_qp
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 670 0 1 {name=p_M_load_qp_t sig_type=std_logic lab=out_qp}
C {devices/lab_pin.sym} 820 700 0 0 {name=p_M_load_qp_g sig_type=std_logic lab=out_qp}
C {devices/lab_pin.sym} 860 730 0 1 {name=p_M_load_qp_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 700 0 1 {name=p_M_load_qp_k sig_type=std_logic lab=VSS}
T {strong inversion, sets the gain} 780 745 0 0 0.22 0.22 {}
T {reference stage} 1200 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -500 0 0 {name=M_tail_r
l=32u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -530 0 1 {name=p_M_tail_r_t sig_type=std_logic lab=tail_r}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=p_M_tail_r_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1280 -470 0 1 {name=p_M_tail_r_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=p_M_tail_r_k sig_type=std_logic lab=VSS}
T {same as the signal tails} 1200 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -300 0 0 {name=M_in_ramp_1
l=1u
w=15.52u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=p_M_in_ramp_1_t sig_type=std_logic lab=out_rn}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=p_M_in_ramp_1_g sig_type=std_logic lab=VAMP}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=p_M_in_ramp_1_b sig_type=std_logic lab=in_ramp_s1}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=p_M_in_ramp_1_k sig_type=std_logic lab=VSS}
T {4 in series, 4 fingers, trimmed} 1200 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -100 0 0 {name=M_in_ramp_2
l=1u
w=15.52u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=p_M_in_ramp_2_t sig_type=std_logic lab=in_ramp_s1}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=p_M_in_ramp_2_g sig_type=std_logic lab=VAMP}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=p_M_in_ramp_2_b sig_type=std_logic lab=in_ramp_s2}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=p_M_in_ramp_2_k sig_type=std_logic lab=VSS}
T {4 in series, 4 fingers, trimmed} 1200 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=M_in_ramp_3
l=1u
w=15.52u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 70 0 1 {name=p_M_in_ramp_3_t sig_type=std_logic lab=in_ramp_s2}
C {devices/lab_pin.sym} 1240 100 0 0 {name=p_M_in_ramp_3_g sig_type=std_logic lab=VAMP}
C {devices/lab_pin.sym} 1280 130 0 1 {name=p_M_in_ramp_3_b sig_type=std_logic lab=in_ramp_s3}
C {devices/lab_pin.sym} 1280 100 0 1 {name=p_M_in_ramp_3_k sig_type=std_logic lab=VSS}
T {4 in series, 4 fingers, trimmed} 1200 145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=M_in_ramp_4
l=1u
w=15.52u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 270 0 1 {name=p_M_in_ramp_4_t sig_type=std_logic lab=in_ramp_s3}
C {devices/lab_pin.sym} 1240 300 0 0 {name=p_M_in_ramp_4_g sig_type=std_logic lab=VAMP}
C {devices/lab_pin.sym} 1280 330 0 1 {name=p_M_in_ramp_4_b sig_type=std_logic lab=tail_r}
C {devices/lab_pin.sym} 1280 300 0 1 {name=p_M_in_ramp_4_k sig_type=std_logic lab=VSS}
T {4 in series, 4 fingers, trimmed} 1200 345 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 500 0 0 {name=M_in_rcm_1
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 470 0 1 {name=p_M_in_rcm_1_t sig_type=std_logic lab=out_rp}
C {devices/lab_pin.sym} 1240 500 0 0 {name=p_M_in_rcm_1_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1280 530 0 1 {name=p_M_in_rcm_1_b sig_type=std_logic lab=in_rcm_s1}
C {devices/lab_pin.sym} 1280 500 0 1 {name=p_M_in_rcm_1_k sig_type=std_logic lab=VSS}
T {4 in series, W/L of the signal pair} 1200 545 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 700 0 0 {name=M_in_rcm_2
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 670 0 1 {name=p_M_in_rcm_2_t sig_type=std_logic lab=in_rcm_s1}
C {devices/lab_pin.sym} 1240 700 0 0 {name=p_M_in_rcm_2_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1280 730 0 1 {name=p_M_in_rcm_2_b sig_type=std_logic lab=in_rcm_s2}
C {devices/lab_pin.sym} 1280 700 0 1 {name=p_M_in_rcm_2_k sig_type=std_logic lab=VSS}
T {4 in series, W/L of the signal pair} 1200 745 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=M_in_rcm_3
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 870 0 1 {name=p_M_in_rcm_3_t sig_type=std_logic lab=in_rcm_s2}
C {devices/lab_pin.sym} 1240 900 0 0 {name=p_M_in_rcm_3_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1280 930 0 1 {name=p_M_in_rcm_3_b sig_type=std_logic lab=in_rcm_s3}
C {devices/lab_pin.sym} 1280 900 0 1 {name=p_M_in_rcm_3_k sig_type=std_logic lab=VSS}
T {4 in series, W/L of the signal pair} 1200 945 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=M_in_rcm_4
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=p_M_in_rcm_4_t sig_type=std_logic lab=in_rcm_s3}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=p_M_in_rcm_4_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=p_M_in_rcm_4_b sig_type=std_logic lab=tail_r}
C {devices/lab_pin.sym} 1280 1100 0 1 {name=p_M_in_rcm_4_k sig_type=std_logic lab=VSS}
T {4 in series, W/L of the signal pair} 1200 1145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=M_src_rn
l=16u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=p_M_src_rn_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=p_M_src_rn_g sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=p_M_src_rn_b sig_type=std_logic lab=out_rn}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=p_M_src_rn_k sig_type=std_logic lab=VDD}
T {same as the signal sources} 1200 1345 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1500 0 0 {name=M_src_rp
l=16u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=p_M_src_rp_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=p_M_src_rp_g sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=p_M_src_rp_b sig_type=std_logic lab=out_rp}
C {devices/lab_pin.sym} 1280 1500 0 1 {name=p_M_src_rp_k sig_type=std_logic lab=VDD}
T {same as the signal sources} 1200 1545 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1700 0 0 {name=M_load_rn_1
l=10u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1670 0 1 {name=p_M_load_rn_1_t sig_type=std_logic lab=out_rn}
C {devices/lab_pin.sym} 1240 1700 0 0 {name=p_M_load_rn_1_g sig_type=std_logic lab=out_rn}
C {devices/lab_pin.sym} 1280 1730 0 1 {name=p_M_load_rn_1_b sig_type=std_logic lab=load_rn_s1}
C {devices/lab_pin.sym} 1280 1700 0 1 {name=p_M_load_rn_1_k sig_type=std_logic lab=VSS}
T {2 in series, W/L of a signal load} 1200 1745 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1900 0 0 {name=M_load_rn_2
l=10u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1870 0 1 {name=p_M_load_rn_2_t sig_type=std_logic lab=load_rn_s1}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=p_M_load_rn_2_g sig_type=std_logic lab=out_rn}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=p_M_load_rn_2_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1900 0 1 {name=p_M_load_rn_2_k sig_type=std_logic lab=VSS}
T {2 in series, W/L of a signal load} 1200 1945 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2100 0 0 {name=M_load_rp_1
l=10u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 2070 0 1 {name=p_M_load_rp_1_t sig_type=std_logic lab=out_rp}
C {devices/lab_pin.sym} 1240 2100 0 0 {name=p_M_load_rp_1_g sig_type=std_logic lab=out_rp}
C {devices/lab_pin.sym} 1280 2130 0 1 {name=p_M_load_rp_1_b sig_type=std_logic lab=load_rp_s1}
C {devices/lab_pin.sym} 1280 2100 0 1 {name=p_M_load_rp_1_k sig_type=std_logic lab=VSS}
T {2 in series, W/L of a signal load} 1200 2145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2300 0 0 {name=M_load_rp_2
l=10u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=p_M_load_rp_2_t sig_type=std_logic lab=load_rp_s1}
C {devices/lab_pin.sym} 1240 2300 0 0 {name=p_M_load_rp_2_g sig_type=std_logic lab=out_rp}
C {devices/lab_pin.sym} 1280 2330 0 1 {name=p_M_load_rp_2_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 2300 0 1 {name=p_M_load_rp_2_k sig_type=std_logic lab=VSS}
T {2 in series, W/L of a signal load} 1200 2345 0 0 0.22 0.22 {}
T {dummy half stage} 1620 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -500 0 0 {name=M_tail_z
l=32u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=p_M_tail_z_t sig_type=std_logic lab=tail_z}
C {devices/lab_pin.sym} 1660 -500 0 0 {name=p_M_tail_z_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=p_M_tail_z_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -500 0 1 {name=p_M_tail_z_k sig_type=std_logic lab=VSS}
T {half a signal tail} 1620 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -300 0 0 {name=M_in_z_1
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=p_M_in_z_1_t sig_type=std_logic lab=out_z}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=p_M_in_z_1_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=p_M_in_z_1_b sig_type=std_logic lab=in_z_s1}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=p_M_in_z_1_k sig_type=std_logic lab=VSS}
T {4 in series, W/L of the signal pair} 1620 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -100 0 0 {name=M_in_z_2
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=p_M_in_z_2_t sig_type=std_logic lab=in_z_s1}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=p_M_in_z_2_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=p_M_in_z_2_b sig_type=std_logic lab=in_z_s2}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=p_M_in_z_2_k sig_type=std_logic lab=VSS}
T {4 in series, W/L of the signal pair} 1620 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 100 0 0 {name=M_in_z_3
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 70 0 1 {name=p_M_in_z_3_t sig_type=std_logic lab=in_z_s2}
C {devices/lab_pin.sym} 1660 100 0 0 {name=p_M_in_z_3_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1700 130 0 1 {name=p_M_in_z_3_b sig_type=std_logic lab=in_z_s3}
C {devices/lab_pin.sym} 1700 100 0 1 {name=p_M_in_z_3_k sig_type=std_logic lab=VSS}
T {4 in series, W/L of the signal pair} 1620 145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=M_in_z_4
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 270 0 1 {name=p_M_in_z_4_t sig_type=std_logic lab=in_z_s3}
C {devices/lab_pin.sym} 1660 300 0 0 {name=p_M_in_z_4_g sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1700 330 0 1 {name=p_M_in_z_4_b sig_type=std_logic lab=tail_z}
C {devices/lab_pin.sym} 1700 300 0 1 {name=p_M_in_z_4_k sig_type=std_logic lab=VSS}
T {4 in series, W/L of the signal pair} 1620 345 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 500 0 0 {name=M_src_z
l=16u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 470 0 1 {name=p_M_src_z_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 500 0 0 {name=p_M_src_z_g sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1700 530 0 1 {name=p_M_src_z_b sig_type=std_logic lab=out_z}
C {devices/lab_pin.sym} 1700 500 0 1 {name=p_M_src_z_k sig_type=std_logic lab=VDD}
T {same as the signal sources} 1620 545 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 700 0 0 {name=M_load_z_1
l=10u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 670 0 1 {name=p_M_load_z_1_t sig_type=std_logic lab=out_z}
C {devices/lab_pin.sym} 1660 700 0 0 {name=p_M_load_z_1_g sig_type=std_logic lab=out_z}
C {devices/lab_pin.sym} 1700 730 0 1 {name=p_M_load_z_1_b sig_type=std_logic lab=load_z_s1}
C {devices/lab_pin.sym} 1700 700 0 1 {name=p_M_load_z_1_k sig_type=std_logic lab=VSS}
T {2 in series, W/L of a signal load} 1620 745 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=M_load_z_2
l=10u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 870 0 1 {name=p_M_load_z_2_t sig_type=std_logic lab=load_z_s1}
C {devices/lab_pin.sym} 1660 900 0 0 {name=p_M_load_z_2_g sig_type=std_logic lab=out_z}
C {devices/lab_pin.sym} 1700 930 0 1 {name=p_M_load_z_2_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 900 0 1 {name=p_M_load_z_2_k sig_type=std_logic lab=VSS}
T {2 in series, W/L of a signal load} 1620 945 0 0 0.22 0.22 {}
T {followers} 2040 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=M_fol_ip
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=p_M_fol_ip_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=p_M_fol_ip_g sig_type=std_logic lab=out_ip}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=p_M_fol_ip_b sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=p_M_fol_ip_k sig_type=std_logic lab=VSS}
T {one follower finger, weak inversion} 2040 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=M_fol_in
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=p_M_fol_in_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=p_M_fol_in_g sig_type=std_logic lab=out_in}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=p_M_fol_in_b sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=p_M_fol_in_k sig_type=std_logic lab=VSS}
T {one follower finger, weak inversion} 2040 -255 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=M_fol_qp
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=p_M_fol_qp_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=p_M_fol_qp_g sig_type=std_logic lab=out_qp}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=p_M_fol_qp_b sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=p_M_fol_qp_k sig_type=std_logic lab=VSS}
T {one follower finger, weak inversion} 2040 -55 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M_fol_qn
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 70 0 1 {name=p_M_fol_qn_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 100 0 0 {name=p_M_fol_qn_g sig_type=std_logic lab=out_qn}
C {devices/lab_pin.sym} 2120 130 0 1 {name=p_M_fol_qn_b sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 2120 100 0 1 {name=p_M_fol_qn_k sig_type=std_logic lab=VSS}
T {one follower finger, weak inversion} 2040 145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M_fol_z
l=2u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 270 0 1 {name=p_M_fol_z_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 300 0 0 {name=p_M_fol_z_g sig_type=std_logic lab=out_z}
C {devices/lab_pin.sym} 2120 330 0 1 {name=p_M_fol_z_b sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 2120 300 0 1 {name=p_M_fol_z_k sig_type=std_logic lab=VSS}
T {4 fingers, halves the square term} 2040 345 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=M_fol_rp
l=2u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 470 0 1 {name=p_M_fol_rp_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 500 0 0 {name=p_M_fol_rp_g sig_type=std_logic lab=out_rp}
C {devices/lab_pin.sym} 2120 530 0 1 {name=p_M_fol_rp_b sig_type=std_logic lab=VPKREF}
C {devices/lab_pin.sym} 2120 500 0 1 {name=p_M_fol_rp_k sig_type=std_logic lab=VSS}
T {4 fingers on each side} 2040 545 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=M_fol_rn
l=2u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 670 0 1 {name=p_M_fol_rn_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 700 0 0 {name=p_M_fol_rn_g sig_type=std_logic lab=out_rn}
C {devices/lab_pin.sym} 2120 730 0 1 {name=p_M_fol_rn_b sig_type=std_logic lab=VPKREF}
C {devices/lab_pin.sym} 2120 700 0 1 {name=p_M_fol_rn_k sig_type=std_logic lab=VSS}
T {4 fingers on each side} 2040 745 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M_sink_pk
l=32u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 870 0 1 {name=p_M_sink_pk_t sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 2080 900 0 0 {name=p_M_sink_pk_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 2120 930 0 1 {name=p_M_sink_pk_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 900 0 1 {name=p_M_sink_pk_k sig_type=std_logic lab=VSS}
T {half a signal tail, 0.55 uA} 2040 945 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=M_sink_ref
l=32u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=p_M_sink_ref_t sig_type=std_logic lab=VPKREF}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=p_M_sink_ref_g sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=p_M_sink_ref_b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=p_M_sink_ref_k sig_type=std_logic lab=VSS}
T {equal to the detector sink} 2040 1145 0 0 0.22 0.22 {}
T {capacitors} 2460 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2520 -500 0 0 {name=C_pk
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -530 0 1 {name=p_C_pk_t sig_type=std_logic lab=VPK}
C {devices/lab_pin.sym} 2520 -470 0 1 {name=p_C_pk_b sig_type=std_logic lab=VSS}
T {54 fF, ripple filter} 2460 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 2520 -300 0 0 {name=C_ref
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=p_C_ref_t sig_type=std_logic lab=VPKREF}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=p_C_ref_b sig_type=std_logic lab=VSS}
T {matches the detector node} 2460 -255 0 0 0.22 0.22 {}
T {Each signal stage drives one follower a side and the dummy half stage drives four times that,
so VPK carries the mean square of I and Q at half weight. The reference stage sees VAMP - VCM
on the same W/L a side. Both nodes hold the same square term when the peak equals VAMP - VCM.
Reference, dummy, source and tail offsets reach VPKREF - VPK at full weight and set the
amplitude error, so those devices are large; devices on signal nodes keep their size, which
holds the response time. Mirror families share one L (PMOS 16 um, NMOS 32 um) so that their
ratios hold over corners, and their diodes carry four units of current so that the larger gates
settle after OSC_EN and code steps about as fast as before. Longer load stacks were slower
after code steps. The ramp stack is 3 % narrower to set the peak at 2 (VAMP - VCM).} -700 -20 0 0 0.25 0.25 {}
