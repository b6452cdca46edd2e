* murtrack replica start-up and amplitude loop, sequenced as mt_cal
* ---------------------------------------------------------------------------
* startup.sp  replica start-up and amplitude steps over code changes
* ---------------------------------------------------------------------------
.include ../spice/mt_section.spice
.include ../spice/mt_replica.spice
.option method=gear reltol=1e-4

* supply, bias and enable
VDDS VDD 0 {vdd}
IREF VDD IREF {iref}
VEN  ENS 0 pwl(0 0 1u 0 1.001u {vdd})
REN  ENS EN 1k

* OSC_EN on the first reference edge, KICK 32 to 36 cycles later
VOE  OES 0 pwl(0 0 1.031u 0 1.032u {vdd})
ROE  OES OSC_EN 1k
VKK  KKS 0 pwl(0 0 2.031u 0 2.032u {vdd} 2.156u {vdd} 2.157u 0)
RKK  KKS KICK 1k

* code 20, then 52 at 14 us, 60 at 24 us, 63 at 34 us, 48 at 44 us, 20 at
* 54 us and 4 at 64 us: the steps of the search, and 60 to 63 to 48 across
* the top of the range, which the search passes through at ss_hot
VC0 CS0 0 pwl(0 0 34u 0 34.001u {vdd} 44u {vdd} 44.001u 0)
VC1 CS1 0 pwl(0 0 34u 0 34.001u {vdd} 44u {vdd} 44.001u 0)
VC2 CS2 0 pwl(0 {vdd} 44u {vdd} 44.001u 0 54u 0 54.001u {vdd})
VC3 CS3 0 pwl(0 0 24u 0 24.001u {vdd} 44u {vdd} 44.001u 0)
VC4 CS4 0 pwl(0 {vdd} 64u {vdd} 64.001u 0)
VC5 CS5 0 pwl(0 0 14u 0 14.001u {vdd} 54u {vdd} 54.001u 0)
RC0 CS0 CODE0 1k
RC1 CS1 CODE1 1k
RC2 CS2 CODE2 1k
RC3 CS3 CODE3 1k
RC4 CS4 CODE4 1k
RC5 CS5 CODE5 1k

* replica side of murtrack, wired as in murtrack.spice
XDAC VDD 0 EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VBN VCM VAMP mt_dac
XREP VDD 0 VBN VCM OSC_EN KICK VBB RP_I RN_I RP_Q RN_Q VBNR mt_replica
XPK  VDD 0 RP_I RN_I RP_Q RN_Q VAMP VBNR VPK VPKREF VCM mt_peak
XEA  VDD 0 OSC_EN VBNR VPK VPKREF VCM VBB mt_erramp
XCMP VDD 0 OSC_EN RP_I RN_I VBNR OSC_CLK mt_comp

* loads: the filter tails on VBN (520 um of L 1 um gate), the logic input
CVBN VBN 0 3.1p
CLCK OSC_CLK 0 10f
CWRPI RP_I 0 10f
CWRNI RN_I 0 10f
CWRPQ RP_Q 0 10f
CWRNQ RN_Q 0 10f

.control
set num_threads=1
* 1e-12 S from every node to ground in every solve: with EN low the DAC,
* replica, detector, error amplifier and comparator hold nodes that only
* leakage defines, and without it the initial operating point at ss_cold
* fell back to a transient one (design note 27)
option rshunt=1e12
save v(RP_I) v(RN_I) v(RP_Q) v(RN_Q) v(OSC_EN) v(OSC_CLK) v(VBB)
tran 5n 74u
let vi = v(RP_I) - v(RN_I)
let vq = v(RP_Q) - v(RN_Q)
wrdata startup.dat vi vq v(OSC_EN) v(OSC_CLK) v(VBB)
.endc
.end
