v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------------
mt_comp.sch  comparator with hysteresis, squares the replica
-----------------------------------------------------------------} 40 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -780 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -750 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -720 0 0 {name=p3 lab=OSC_EN}
C {devices/ipin.sym} 60 -690 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 60 -660 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} 60 -630 0 0 {name=p6 lab=VBNR}
C {devices/opin.sym} 60 -600 0 0 {name=p7 lab=OUT}

T {preamplifier} 240 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -540 0 0 {name=M1 l=1.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -570 0 1 {name=l1 lab=A1}
C {devices/lab_pin.sym} 240 -540 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 280 -510 0 1 {name=l3 lab=CT}
C {devices/lab_pin.sym} 280 -540 0 1 {name=l4 lab=VSS}
T {7.5 um2: 2 mV pair sigma, 36 fF a node} 250 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -540 0 0 {name=M2 l=1.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -570 0 1 {name=l5 lab=A2}
C {devices/lab_pin.sym} 440 -540 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 480 -510 0 1 {name=l7 lab=CT}
C {devices/lab_pin.sym} 480 -540 0 1 {name=l8 lab=VSS}
T {7.5 um2: 2 mV pair sigma, 36 fF a node} 450 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -280 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -310 0 1 {name=l9 lab=CT}
C {devices/lab_pin.sym} 240 -280 0 0 {name=l10 lab=VBNR}
C {devices/lab_pin.sym} 280 -250 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 280 -280 0 1 {name=l12 lab=VSS}
T {0.2 It, off with the replica} 250 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -280 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -310 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 480 -250 0 1 {name=l15 lab=A1}
C {devices/lab_pin.sym} 480 -280 0 1 {name=l16 lab=VDD}
T {low VSG keeps M1 saturated at VCM 0.8 V} 450 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -20 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l18 lab=A2}
C {devices/lab_pin.sym} 280 10 0 1 {name=l19 lab=A2}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l20 lab=VDD}
T {low VSG keeps M2 saturated at VCM 0.8 V} 250 25 0 0 0.2 0.2 {}

T {latch bias} 760 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -540 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l21 lab=PB}
C {devices/lab_pin.sym} 760 -540 0 0 {name=l22 lab=VBNR}
C {devices/lab_pin.sym} 800 -510 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 800 -540 0 1 {name=l24 lab=VSS}
T {0.2 It into the PMOS diode} 770 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -540 0 0 {name=MPD l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 960 -540 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 1000 -510 0 1 {name=l27 lab=PB}
C {devices/lab_pin.sym} 1000 -540 0 1 {name=l28 lab=VDD}
T {diode of the latch tail} 970 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -280 0 0 {name=MPT l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -310 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 760 -280 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 800 -250 0 1 {name=l31 lab=CS}
C {devices/lab_pin.sym} 800 -280 0 1 {name=l32 lab=VDD}
T {0.4 It latch tail, 4 MHz at code 0} 770 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -280 0 0 {name=MPO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -310 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 960 -280 0 0 {name=l34 lab=OSC_EN}
C {devices/lab_pin.sym} 1000 -250 0 1 {name=l35 lab=PB}
C {devices/lab_pin.sym} 1000 -280 0 1 {name=l36 lab=VDD}
T {tail off while OSC_EN is low} 970 -235 0 0 0.2 0.2 {}

T {hysteretic latch} 1160 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -540 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -570 0 1 {name=l37 lab=CS}
C {devices/lab_pin.sym} 1160 -540 0 0 {name=l38 lab=A1}
C {devices/lab_pin.sym} 1200 -510 0 1 {name=l39 lab=X1}
C {devices/lab_pin.sym} 1200 -540 0 1 {name=l40 lab=VDD}
T {small gate on the preamp output} 1170 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -540 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -570 0 1 {name=l41 lab=CS}
C {devices/lab_pin.sym} 1360 -540 0 0 {name=l42 lab=A2}
C {devices/lab_pin.sym} 1400 -510 0 1 {name=l43 lab=X2}
C {devices/lab_pin.sym} 1400 -540 0 1 {name=l44 lab=VDD}
T {small gate on the preamp output} 1370 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -280 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -310 0 1 {name=l45 lab=X1}
C {devices/lab_pin.sym} 1160 -280 0 0 {name=l46 lab=X1}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1200 -280 0 1 {name=l48 lab=VSS}
T {diode load, fast latch node} 1170 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -280 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -310 0 1 {name=l49 lab=X2}
C {devices/lab_pin.sym} 1360 -280 0 0 {name=l50 lab=X2}
C {devices/lab_pin.sym} 1400 -250 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l52 lab=VSS}
T {diode load, fast latch node} 1370 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -20 0 0 {name=M9 l=1u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l53 lab=X1}
C {devices/lab_pin.sym} 1160 -20 0 0 {name=l54 lab=X2}
C {devices/lab_pin.sym} 1200 10 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=l56 lab=VSS}
T {1.15 of the diode: 4.9 mV hysteresis} 1170 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -20 0 0 {name=M10 l=1u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l57 lab=X2}
C {devices/lab_pin.sym} 1360 -20 0 0 {name=l58 lab=X1}
C {devices/lab_pin.sym} 1400 10 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=l60 lab=VSS}
T {1.15 of the diode: 4.9 mV hysteresis} 1370 25 0 0 0.2 0.2 {}

T {output stage} 1560 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -540 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l61 lab=Y1}
C {devices/lab_pin.sym} 1560 -540 0 0 {name=l62 lab=X1}
C {devices/lab_pin.sym} 1600 -510 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1600 -540 0 1 {name=l64 lab=VSS}
T {copy of the diode load} 1570 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -540 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 -570 0 1 {name=l65 lab=Y2}
C {devices/lab_pin.sym} 1760 -540 0 0 {name=l66 lab=X2}
C {devices/lab_pin.sym} 1800 -510 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1800 -540 0 1 {name=l68 lab=VSS}
T {copy of the diode load} 1770 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -280 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 -310 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1560 -280 0 0 {name=l70 lab=Y1}
C {devices/lab_pin.sym} 1600 -250 0 1 {name=l71 lab=Y1}
C {devices/lab_pin.sym} 1600 -280 0 1 {name=l72 lab=VDD}
T {mirror to one output} 1570 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -280 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 -310 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1760 -280 0 0 {name=l74 lab=Y1}
C {devices/lab_pin.sym} 1800 -250 0 1 {name=l75 lab=Y2}
C {devices/lab_pin.sym} 1800 -280 0 1 {name=l76 lab=VDD}
T {mirror to one output} 1770 -235 0 0 0.2 0.2 {}

T {disable and buffers} 1960 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -540 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 -570 0 1 {name=l77 lab=Y2}
C {devices/lab_pin.sym} 1960 -540 0 0 {name=l78 lab=ENB}
C {devices/lab_pin.sym} 2000 -510 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2000 -540 0 1 {name=l80 lab=VSS}
T {holds OUT low while the replica is off} 1970 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -540 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 -570 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2160 -540 0 0 {name=l82 lab=OSC_EN}
C {devices/lab_pin.sym} 2200 -510 0 1 {name=l83 lab=ENB}
C {devices/lab_pin.sym} 2200 -540 0 1 {name=l84 lab=VDD}
T {minimum inverter} 2170 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -280 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 -310 0 1 {name=l85 lab=ENB}
C {devices/lab_pin.sym} 1960 -280 0 0 {name=l86 lab=OSC_EN}
C {devices/lab_pin.sym} 2000 -250 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2000 -280 0 1 {name=l88 lab=VSS}
T {minimum inverter} 1970 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -280 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 -310 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2160 -280 0 0 {name=l90 lab=Y2}
C {devices/lab_pin.sym} 2200 -250 0 1 {name=l91 lab=Z}
C {devices/lab_pin.sym} 2200 -280 0 1 {name=l92 lab=VDD}
T {squares the slow Y2 edge} 2170 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -20 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 -50 0 1 {name=l93 lab=Z}
C {devices/lab_pin.sym} 1960 -20 0 0 {name=l94 lab=Y2}
C {devices/lab_pin.sym} 2000 10 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2000 -20 0 1 {name=l96 lab=VSS}
T {squares the slow Y2 edge} 1970 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -20 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 -50 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2160 -20 0 0 {name=l98 lab=Z}
C {devices/lab_pin.sym} 2200 10 0 1 {name=l99 lab=OUT}
C {devices/lab_pin.sym} 2200 -20 0 1 {name=l100 lab=VDD}
T {drives the logic input and wire} 2170 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 240 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 210 0 1 {name=l101 lab=OUT}
C {devices/lab_pin.sym} 1960 240 0 0 {name=l102 lab=Z}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2000 240 0 1 {name=l104 lab=VSS}
T {drives the logic input and wire} 1970 285 0 0 0.2 0.2 {}

T {A2 falls when INP rises, so X2 and Y2 rise: OUT is high when INP is above INN.
The preamplifier divides the latch's offset and hysteresis by its gain of about 2.} 240 560 0 0 0.25 0.25 {}

C {devices/code.sym} 40 -200 0 0 {name=WIRES only_toplevel=false value="* estimated wire loads
Cw_ct  CT  VSS 2f
Cw_a1  A1  VSS 2f
Cw_a2  A2  VSS 2f
Cw_pb  PB  VSS 2f
Cw_cs  CS  VSS 2f
Cw_x1  X1  VSS 3f
Cw_x2  X2  VSS 3f
Cw_y1  Y1  VSS 2f
Cw_y2  Y2  VSS 2f
Cw_z   Z   VSS 2f
Cw_enb ENB VSS 2f
Cw_out OUT VSS 10f"}
