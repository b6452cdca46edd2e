* murtrack common-mode loop of one section, broken by Tian's method
* ---------------------------------------------------------------------------
* cmfb.sp  common-mode loop gain of one complex section
* ---------------------------------------------------------------------------
* One section is built from its transconductors as mt_section builds it,
* with the I node's loop broken between the CM amplifier output (CMO) and
* the load gates (CMI); the Q node's loop stays closed, so the coupling of
* the two loops through the g_t pairs is in the loop gain. Codes 4, 20 and
* 60 span the calibrated codes over the corners. Each code runs with the
* lightest node load (a section-1 or replica node) and the heaviest
* (section 2 with its 0.5 pF output pins). benches/cmfb_post.py reads the
* loop gains and prints the margins.
.option method=gear reltol=1e-4

.subckt cmloop VDD VSS IREF code=20 cload=20f
VEN  EN VSS {vdd}
VC0  CODE0 VSS {vdd*(floor(code/1)  - 2*floor(code/2))}
VC1  CODE1 VSS {vdd*(floor(code/2)  - 2*floor(code/4))}
VC2  CODE2 VSS {vdd*(floor(code/4)  - 2*floor(code/8))}
VC3  CODE3 VSS {vdd*(floor(code/8)  - 2*floor(code/16))}
VC4  CODE4 VSS {vdd*(floor(code/16) - 2*floor(code/32))}
VC5  CODE5 VSS {vdd*(floor(code/32) - 2*floor(code/64))}
XDAC VDD VSS EN IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VBN VCM VAMP mt_dac

* section, I node broken
XI  VDD VSS VBN VBN VCM INP_I INN_I OUTN_Q OUTP_Q OUTP_I OUTN_I CMO CMI mt_gm
XQ  VDD VSS VBN VBN VCM INP_Q INN_Q OUTP_I OUTN_I OUTP_Q OUTN_Q CMQ CMQ mt_gm
XCI1 OUTP_I OUTN_I cap_cmim w=57.7u l=57.7u m=1
XCI2 OUTN_I OUTP_I cap_cmim w=57.7u l=57.7u m=1
XCQ1 OUTP_Q OUTN_Q cap_cmim w=57.7u l=57.7u m=1
XCQ2 OUTN_Q OUTP_Q cap_cmim w=57.7u l=57.7u m=1
XGPI OUTP_I CMI cap_cmim w=18.2u l=18.2u m=1
XGNI OUTN_I CMI cap_cmim w=18.2u l=18.2u m=1
XGPQ OUTP_Q CMQ cap_cmim w=18.2u l=18.2u m=1
XGNQ OUTN_Q CMQ cap_cmim w=18.2u l=18.2u m=1

* probe: series voltage and shunt current
VPROBE CMI CMO dc 0 ac 1
IPROBE VSS CMI dc 0 ac 0

* quiet inputs, node loads
RIPI INP_I VCM 1k
RINI INN_I VCM 1k
RIPQ INP_Q VCM 1k
RINQ INN_Q VCM 1k
CLPI OUTP_I VSS {cload}
CLNI OUTN_I VSS {cload}
CLPQ OUTP_Q VSS {cload}
CLNQ OUTN_Q VSS {cload}
.ends cmloop

VDDS VDD 0 {vdd}
IREF4L  VDD IREF4L  {iref}
IREF4H  VDD IREF4H  {iref}
IREF20L VDD IREF20L {iref}
IREF20H VDD IREF20H {iref}
IREF60L VDD IREF60L {iref}
IREF60H VDD IREF60H {iref}
XL4L  VDD 0 IREF4L  cmloop code=4  cload=20f
XL4H  VDD 0 IREF4H  cmloop code=4  cload=0.5p
XL20L VDD 0 IREF20L cmloop code=20 cload=20f
XL20H VDD 0 IREF20H cmloop code=20 cload=0.5p
XL60L VDD 0 IREF60L cmloop code=60 cload=20f
XL60H VDD 0 IREF60H cmloop code=60 cload=0.5p

.control
set num_threads=1
ac dec 100 1 1g
let tv4l  = -v(xl4l.cmo)/v(xl4l.cmi)
let tv4h  = -v(xl4h.cmo)/v(xl4h.cmi)
let tv20l = -v(xl20l.cmo)/v(xl20l.cmi)
let tv20h = -v(xl20h.cmo)/v(xl20h.cmi)
let tv60l = -v(xl60l.cmo)/v(xl60l.cmi)
let tv60h = -v(xl60h.cmo)/v(xl60h.cmi)
alter @v.xl4l.vprobe[acmag]=0
alter @v.xl4h.vprobe[acmag]=0
alter @v.xl20l.vprobe[acmag]=0
alter @v.xl20h.vprobe[acmag]=0
alter @v.xl60l.vprobe[acmag]=0
alter @v.xl60h.vprobe[acmag]=0
alter @i.xl4l.iprobe[acmag]=1
alter @i.xl4h.iprobe[acmag]=1
alter @i.xl20l.iprobe[acmag]=1
alter @i.xl20h.iprobe[acmag]=1
alter @i.xl60l.iprobe[acmag]=1
alter @i.xl60h.iprobe[acmag]=1
ac dec 100 1 1g
* The probe's branch current flows from CMI into the CMO side, so the
* current ratio is (CMO side)/(CMI side) with no sign: with a minus it reads
* -1 for a passive network whose two sides are equal (design note 28).
let ti4l  = v.xl4l.vprobe#branch/(1 - v.xl4l.vprobe#branch)
let ti4h  = v.xl4h.vprobe#branch/(1 - v.xl4h.vprobe#branch)
let ti20l = v.xl20l.vprobe#branch/(1 - v.xl20l.vprobe#branch)
let ti20h = v.xl20h.vprobe#branch/(1 - v.xl20h.vprobe#branch)
let ti60l = v.xl60l.vprobe#branch/(1 - v.xl60l.vprobe#branch)
let ti60h = v.xl60h.vprobe#branch/(1 - v.xl60h.vprobe#branch)
let t4l  = (ac1.tv4l*ti4l - 1)/(ac1.tv4l + ti4l + 2)
let t4h  = (ac1.tv4h*ti4h - 1)/(ac1.tv4h + ti4h + 2)
let t20l = (ac1.tv20l*ti20l - 1)/(ac1.tv20l + ti20l + 2)
let t20h = (ac1.tv20h*ti20h - 1)/(ac1.tv20h + ti20h + 2)
let t60l = (ac1.tv60l*ti60l - 1)/(ac1.tv60l + ti60l + 2)
let t60h = (ac1.tv60h*ti60h - 1)/(ac1.tv60h + ti60h + 2)
wrdata loops.dat t4l t4h t20l t20h t60l t60h
.endc
.end
