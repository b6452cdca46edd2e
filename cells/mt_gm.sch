v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------
mt_gm.sch  unit transconductor of one section node
-----------------------------------------------------------------} 40 -1300 0 0 0.4 0.4 {}
T {tails in 2u fingers of L 1u like the VBN diode, It/11 per um; gm Rs/2 about 0.25} 40 -1180 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -1100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -1070 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -1040 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} 60 -1010 0 0 {name=p4 lab=VBNB}
C {devices/ipin.sym} 60 -980 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} 60 -950 0 0 {name=p6 lab=DP}
C {devices/ipin.sym} 60 -920 0 0 {name=p7 lab=DN}
C {devices/ipin.sym} 60 -890 0 0 {name=p8 lab=TP}
C {devices/ipin.sym} 60 -860 0 0 {name=p9 lab=TN}
C {devices/iopin.sym} 60 -830 0 0 {name=p10 lab=OUTP}
C {devices/iopin.sym} 60 -800 0 0 {name=p11 lab=OUTN}
C {devices/opin.sym} 60 -770 0 0 {name=p12 lab=CMO}
C {devices/ipin.sym} 60 -740 0 0 {name=p13 lab=CMI}
T {CM loop, joined by the section and broken by the stability bench} 90 -760 0 0 0.2 0.2 {}

T {g_d pair} 240 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -650 0 0 {name=MD1 l=0.5u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -680 0 1 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} 240 -650 0 0 {name=l2 lab=DP}
C {devices/lab_pin.sym} 280 -620 0 1 {name=l3 lab=SD1}
C {devices/lab_pin.sym} 280 -650 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -650 0 0 {name=MD2 l=0.5u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -680 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 360 -650 0 0 {name=l6 lab=DN}
C {devices/lab_pin.sym} 400 -620 0 1 {name=l7 lab=SD2}
C {devices/lab_pin.sym} 400 -650 0 1 {name=l8 lab=VSS}
T {sets gain g_d R_tot} 250 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 280 -530 0 0 {name=RD1 w=0.5e-6 l=88e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 -560 0 1 {name=l9 lab=SD1}
C {devices/lab_pin.sym} 280 -500 0 1 {name=l10 lab=TD}
C {sg13g2_pr/rsil.sym} 400 -530 0 0 {name=RD2 w=0.5e-6 l=88e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -560 0 1 {name=l11 lab=SD2}
C {devices/lab_pin.sym} 400 -500 0 1 {name=l12 lab=TD}
T {1.23 k, light degeneration} 300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -410 0 0 {name=MDT l=1u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -440 0 1 {name=l13 lab=TD}
C {devices/lab_pin.sym} 300 -410 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 340 -380 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 340 -410 0 1 {name=l16 lab=VSS}
T {3.2 It, 6 dB over two sections} 350 -400 0 0 0.2 0.2 {}

T {g_t pair} 540 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -650 0 0 {name=MT1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -680 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 540 -650 0 0 {name=l18 lab=TP}
C {devices/lab_pin.sym} 580 -620 0 1 {name=l19 lab=ST1}
C {devices/lab_pin.sym} 580 -650 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -650 0 0 {name=MT2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -680 0 1 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 660 -650 0 0 {name=l22 lab=TN}
C {devices/lab_pin.sym} 700 -620 0 1 {name=l23 lab=ST2}
C {devices/lab_pin.sym} 700 -650 0 1 {name=l24 lab=VSS}
T {sets centre g_t/(2 pi C)} 550 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 580 -530 0 0 {name=RT1 w=0.5e-6 l=46e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 580 -560 0 1 {name=l25 lab=ST1}
C {devices/lab_pin.sym} 580 -500 0 1 {name=l26 lab=TT}
C {sg13g2_pr/rsil.sym} 700 -530 0 0 {name=RT2 w=0.5e-6 l=46e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -560 0 1 {name=l27 lab=ST2}
C {devices/lab_pin.sym} 700 -500 0 1 {name=l28 lab=TT}
T {644 ohm} 600 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -410 0 0 {name=MTT l=1u w=54u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -440 0 1 {name=l29 lab=TT}
C {devices/lab_pin.sym} 600 -410 0 0 {name=l30 lab=VBN}
C {devices/lab_pin.sym} 640 -380 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 640 -410 0 1 {name=l32 lab=VSS}
T {5 It, 126 uS at 2 MHz} 650 -400 0 0 0.2 0.2 {}

T {g_r pair, loss} 840 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -650 0 0 {name=MR1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -680 0 1 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 840 -650 0 0 {name=l34 lab=OUTP}
C {devices/lab_pin.sym} 880 -620 0 1 {name=l35 lab=SR1}
C {devices/lab_pin.sym} 880 -650 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -650 0 0 {name=MR2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -680 0 1 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 960 -650 0 0 {name=l38 lab=OUTN}
C {devices/lab_pin.sym} 1000 -620 0 1 {name=l39 lab=SR2}
C {devices/lab_pin.sym} 1000 -650 0 1 {name=l40 lab=VSS}
T {tracks the code, unlike rsil} 850 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 880 -530 0 0 {name=RR1 w=0.5e-6 l=114e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 -560 0 1 {name=l41 lab=SR1}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l42 lab=TR}
C {sg13g2_pr/rsil.sym} 1000 -530 0 0 {name=RR2 w=0.5e-6 l=114e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l43 lab=SR2}
C {devices/lab_pin.sym} 1000 -500 0 1 {name=l44 lab=TR}
T {1.6 k} 900 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -410 0 0 {name=MRT l=1u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -440 0 1 {name=l45 lab=TR}
C {devices/lab_pin.sym} 900 -410 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 940 -380 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 940 -410 0 1 {name=l48 lab=VSS}
T {2 It} 950 -400 0 0 0.2 0.2 {}

T {g_b pair, negative} 1140 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -650 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -680 0 1 {name=l49 lab=OUTN}
C {devices/lab_pin.sym} 1140 -650 0 0 {name=l50 lab=OUTP}
C {devices/lab_pin.sym} 1180 -620 0 1 {name=l51 lab=SB1}
C {devices/lab_pin.sym} 1180 -650 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -650 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -680 0 1 {name=l53 lab=OUTP}
C {devices/lab_pin.sym} 1260 -650 0 0 {name=l54 lab=OUTN}
C {devices/lab_pin.sym} 1300 -620 0 1 {name=l55 lab=SB2}
C {devices/lab_pin.sym} 1300 -650 0 1 {name=l56 lab=VSS}
T {wide for the replica's 2.6 It} 1150 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1180 -530 0 0 {name=RB1 w=0.5e-6 l=57e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1180 -560 0 1 {name=l57 lab=SB1}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l58 lab=TB}
C {sg13g2_pr/rsil.sym} 1300 -530 0 0 {name=RB2 w=0.5e-6 l=57e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -560 0 1 {name=l59 lab=SB2}
C {devices/lab_pin.sym} 1300 -500 0 1 {name=l60 lab=TB}
T {800 ohm} 1200 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -410 0 0 {name=MBT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -440 0 1 {name=l61 lab=TB}
C {devices/lab_pin.sym} 1200 -410 0 0 {name=l62 lab=VBNB}
C {devices/lab_pin.sym} 1240 -380 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1240 -410 0 1 {name=l64 lab=VSS}
T {0.2 It from VBN in the filter} 1250 -400 0 0 0.2 0.2 {}

T {PMOS loads} 240 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -900 0 0 {name=MLP l=2u w=120u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -930 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 240 -900 0 0 {name=l66 lab=CMI}
C {devices/lab_pin.sym} 280 -870 0 1 {name=l67 lab=OUTP}
C {devices/lab_pin.sym} 280 -900 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -900 0 0 {name=MLN l=2u w=120u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -930 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 360 -900 0 0 {name=l70 lab=CMI}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l71 lab=OUTN}
C {devices/lab_pin.sym} 400 -900 0 1 {name=l72 lab=VDD}
T {L 2u for low G_out, wide for 0.2 V VSD_sat at ss_hot} 250 -970 0 0 0.2 0.2 {}

T {CM sense through followers} 540 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -900 0 0 {name=MFP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -930 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 540 -900 0 0 {name=l74 lab=OUTP}
C {devices/lab_pin.sym} 580 -870 0 1 {name=l75 lab=FP}
C {devices/lab_pin.sym} 580 -900 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -900 0 0 {name=MFN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -930 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 660 -900 0 0 {name=l78 lab=OUTN}
C {devices/lab_pin.sym} 700 -870 0 1 {name=l79 lab=FN}
C {devices/lab_pin.sym} 700 -900 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -900 0 0 {name=MFR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l82 lab=VCM}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l83 lab=FR}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l84 lab=VSS}
T {small gates on the signal nodes} 550 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -1100 0 0 {name=MSP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -1130 0 1 {name=l85 lab=FP}
C {devices/lab_pin.sym} 540 -1100 0 0 {name=l86 lab=VBN}
C {devices/lab_pin.sym} 580 -1070 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 580 -1100 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -1100 0 0 {name=MSN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -1130 0 1 {name=l89 lab=FN}
C {devices/lab_pin.sym} 660 -1100 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 700 -1070 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 700 -1100 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1100 0 0 {name=MSR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -1130 0 1 {name=l93 lab=FR}
C {devices/lab_pin.sym} 780 -1100 0 0 {name=l94 lab=VBN}
C {devices/lab_pin.sym} 820 -1070 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 820 -1100 0 1 {name=l96 lab=VSS}
T {0.2 It follower sinks} 830 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 920 -900 0 0 {name=RSP w=0.5e-6 l=200e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l97 lab=FP}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l98 lab=SM}
C {sg13g2_pr/rsil.sym} 1000 -900 0 0 {name=RSN w=0.5e-6 l=200e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -930 0 1 {name=l99 lab=FN}
C {devices/lab_pin.sym} 1000 -870 0 1 {name=l100 lab=SM}
T {2.8 k each, no signal current} 930 -970 0 0 0.2 0.2 {}

T {CM error amplifier} 1140 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -1100 0 0 {name=MCB l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -1130 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1140 -1100 0 0 {name=l102 lab=VBP}
C {devices/lab_pin.sym} 1180 -1070 0 1 {name=l103 lab=VBP}
C {devices/lab_pin.sym} 1180 -1100 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -1220 0 0 {name=MCD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -1250 0 1 {name=l105 lab=VBP}
C {devices/lab_pin.sym} 1140 -1220 0 0 {name=l106 lab=VBN}
C {devices/lab_pin.sym} 1180 -1190 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1180 -1220 0 1 {name=l108 lab=VSS}
T {0.4 It into the PMOS bias} 1190 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -1100 0 0 {name=MCT l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -1130 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1260 -1100 0 0 {name=l110 lab=VBP}
C {devices/lab_pin.sym} 1300 -1070 0 1 {name=l111 lab=CT}
C {devices/lab_pin.sym} 1300 -1100 0 1 {name=l112 lab=VDD}
T {0.9 It tail} 1310 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -900 0 0 {name=MCA l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -930 0 1 {name=l113 lab=CT}
C {devices/lab_pin.sym} 1140 -900 0 0 {name=l114 lab=SM}
C {devices/lab_pin.sym} 1180 -870 0 1 {name=l115 lab=DA}
C {devices/lab_pin.sym} 1180 -900 0 1 {name=l116 lab=CT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -900 0 0 {name=MCR l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -930 0 1 {name=l117 lab=CT}
C {devices/lab_pin.sym} 1260 -900 0 0 {name=l118 lab=FR}
C {devices/lab_pin.sym} 1300 -870 0 1 {name=l119 lab=DB}
C {devices/lab_pin.sym} 1300 -900 0 1 {name=l120 lab=CT}
T {PMOS pair, inputs near 0.25 V, wells at CT for gm} 1150 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -800 0 0 {name=MCDA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -830 0 1 {name=l121 lab=DA}
C {devices/lab_pin.sym} 1140 -800 0 0 {name=l122 lab=DA}
C {devices/lab_pin.sym} 1180 -770 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1180 -800 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -800 0 0 {name=MCDB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -830 0 1 {name=l125 lab=DB}
C {devices/lab_pin.sym} 1260 -800 0 0 {name=l126 lab=DB}
C {devices/lab_pin.sym} 1300 -770 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1300 -800 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -800 0 0 {name=MCM l=1u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l129 lab=CMO}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l130 lab=DA}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l132 lab=VSS}
T {half the load current, +-50 % authority} 1430 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=MCP l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -930 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l134 lab=CMO}
C {devices/lab_pin.sym} 1420 -870 0 1 {name=l135 lab=CMO}
C {devices/lab_pin.sym} 1420 -900 0 1 {name=l136 lab=VDD}
T {1:5 to the loads, balanced at equal inputs} 1430 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -800 0 0 {name=MBS l=1u w=5.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -830 0 1 {name=l137 lab=BSC}
C {devices/lab_pin.sym} 1500 -800 0 0 {name=l138 lab=VBN}
C {devices/lab_pin.sym} 1540 -770 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1540 -800 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -920 0 0 {name=MBC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -950 0 1 {name=l141 lab=CMO}
C {devices/lab_pin.sym} 1500 -920 0 0 {name=l142 lab=VCM}
C {devices/lab_pin.sym} 1540 -890 0 1 {name=l143 lab=BSC}
C {devices/lab_pin.sym} 1540 -920 0 1 {name=l144 lab=VSS}
T {holds MBS at the tails' V_DS, so DIBL tracks} 1550 -940 0 0 0.2 0.2 {}
T {half the load current from VBN, tracks the tails} 1550 -760 0 0 0.2 0.2 {}

C {devices/code.sym} 40 -300 0 0 {name=WIRES only_toplevel=false value="* estimated wire loads
Cw_outp OUTP VSS 20f
Cw_outn OUTN VSS 20f
Cw_sd1  SD1  VSS 3f
Cw_sd2  SD2  VSS 3f
Cw_td   TD   VSS 3f
Cw_st1  ST1  VSS 3f
Cw_st2  ST2  VSS 3f
Cw_tt   TT   VSS 3f
Cw_sr1  SR1  VSS 3f
Cw_sr2  SR2  VSS 3f
Cw_tr   TR   VSS 3f
Cw_sb1  SB1  VSS 3f
Cw_sb2  SB2  VSS 3f
Cw_tb   TB   VSS 3f
Cw_fp   FP   VSS 3f
Cw_fn   FN   VSS 3f
Cw_fr   FR   VSS 3f
Cw_sm   SM   VSS 3f
Cw_cmo  CMO  VSS 3f
Cw_cmi  CMI  VSS 3f
Cw_bsc  BSC  VSS 2f
Cw_vbp  VBP  VSS 2f
Cw_ct   CT   VSS 2f
Cw_da   DA   VSS 2f
Cw_db   DB   VSS 2f"}
