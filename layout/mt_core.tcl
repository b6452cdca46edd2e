# ---------------------------------------------------------------------------
# mt_core.tcl  drawn core: filter section 1 beside its replica
# ---------------------------------------------------------------------------
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mt_core.tcl
# Writes build/layout/mt_core.gds.
#
# Devices come from the kit's generators. Each device row has a channel below
# (sources, drains, resistor ends, substrate taps) and one above (gates,
# n-well taps). Every pin drops on a vertical stub (Metal2 from devices,
# Metal4 from capacitors) onto the one Metal3 track of its net in that
# channel, and a vertical Metal4 spine at the block's side joins the tracks
# of a net across channels. One cell mt_section holds both transconductors
# and capacitors of a section; mt_core places it twice, the replica mirrored.

set out build/layout
file mkdir $out
# fixed seed: repeatable generated cell names
random seed 12345
set spot 0

# track pitch and device spacing, um
set TRACK   0.6
set GAP     1.0

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# square contact of side s centred on (x, y)
proc cut {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# kit device, drawn apart and moved later; returns its width and height
proc gen {device inst params} {
    global spot
    incr spot
    box values [expr {-2000 - 60 * $spot}] -2000 [expr {-2000 - 60 * $spot}] -2000
    magic::gencell sg13g2::$device $inst {*}$params
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# move an instance so that its bounding box is centred on (cx, cy)
proc centre {inst cx cy} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$cx - ($x2 - $x1) / 2.0}]] [snap [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
}

# channel state of the cell being drawn
proc reset_channels {} {
    global chan
    array unset chan
    set chan(list) {}
}

# open a channel at y0 for the nets given; returns its top
# The I node's tracks run at the bottom and the Q node's at the top of a
# channel, so that the two nodes of a section never lie side by side; P and N
# swap places from one channel to the next to load both sides alike.
proc channel {name y0 nets {pitch 0}} {
    global chan TRACK
    if {$pitch == 0} { set pitch $TRACK }
    set first {}
    set middle {}
    set last {}
    foreach n [lsort -unique $nets] {
        if {[regexp {^(OUT|R)[PN]_I$} $n]} {
            lappend first $n
        } elseif {[regexp {^(OUT|R)[PN]_Q$} $n]} {
            lappend last $n
        } else {
            lappend middle $n
        }
    }
    if {[llength $chan(list)] % 2} {
        set first [lreverse $first]
        set last  [lreverse $last]
    }
    set nets [concat $first $middle $last]
    lappend chan(list) $name
    if {![info exists chan($name,pins)]} { set chan($name,pins) {} }
    set k 0
    foreach n $nets {
        incr k
        set chan($name,y,$n) [expr {$y0 + $k * $pitch}]
    }
    set chan($name,nets) $nets
    return [expr {$y0 + ($k + 1) * $pitch}]
}

# pin at (x, y) on a channel: stub layer metal2 (via2) or metal4 (via3)
proc pin {name x y net {layer metal2}} {
    global chan
    lappend chan($name,pins) [list $x $y $net $layer]
}

# nets that leave a channel, and ports: they get a spine
proc spine_nets {ports} {
    global chan
    foreach c $chan(list) {
        foreach n $chan($c,nets) { lappend seen($n) $c }
    }
    set out {}
    foreach n [lsort [array names seen]] {
        if {[llength $seen($n)] > 1 || $n in $ports} { lappend out $n }
    }
    return $out
}

# draw stubs, vias and tracks of every channel, then the spines
# spine x positions start at sx and step by dx; ports keep a spine down to ybot
proc wire_channels {sx dx ports ybot} {
    global chan TRACK
    set spine [dict create]
    set k 0
    foreach n [spine_nets $ports] {
        dict set spine $n [snap [expr {$sx + $k * $dx}]]
        incr k
    }
    foreach c $chan(list) {
        foreach p $chan($c,pins) {
            lassign $p x y n layer
            set yt $chan($c,y,$n)
            set lo [expr {min($y, $yt - 0.15)}]
            set hi [expr {max($y, $yt + 0.15)}]
            if {$layer eq "metal2"} {
                rect metal2 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
                cut via2 $x $yt 0.2
            } else {
                rect metal4 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
                cut via3 $x $yt 0.2
            }
            lappend xs($c,$n) $x
        }
        foreach n $chan($c,nets) {
            set yt $chan($c,y,$n)
            set list $xs($c,$n)
            if {[dict exists $spine $n]} {
                set s [dict get $spine $n]
                lappend list $s
                cut via3 $s $yt 0.2
                lappend ys($n) $yt
            }
            set chan($c,x0,$n) [expr {[tcl::mathfunc::min {*}$list] - 0.3}]
            rect metal3 $chan($c,x0,$n) [expr {$yt - 0.15}] \
                        [expr {[tcl::mathfunc::max {*}$list] + 0.3}] [expr {$yt + 0.15}]
        }
    }
    dict for {n s} $spine {
        set lo [tcl::mathfunc::min {*}$ys($n)]
        set hi [tcl::mathfunc::max {*}$ys($n)]
        if {[lsearch $ports $n] >= 0} { set lo $ybot }
        rect metal4 [expr {$s - 0.15}] [expr {$lo - 0.15}] [expr {$s + 0.15}] [expr {$hi + 0.15}]
    }
    return $spine
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# A MOS item is {name L wf nf D G S B} (wf: finger width); its source and
# drain columns alternate D, S, D ... from the left, gates sit on top.
# A resistor item is {name nseg seglen A B}: nseg straight rsil segments in
# series, A at the bottom, B at the bottom (even nseg) or at the top (odd).

proc mos_nets {items side} {
    set nets {}
    foreach it $items {
        lassign $it name L wf nf D G S B
        if {$side eq "bottom"} { lappend nets $D $S } else { lappend nets $G }
    }
    return $nets
}

# one row of MOS devices of one kind, x from x0, channels below and above
# Kit geometry: contact columns at a pitch of L + 0.38 with centres 0.095 below
# the device centre, gate contacts 0.125 above the finger's top.
proc mos_row {tag kind items x0 y0} {
    global GAP
    set cb $tag.bottom
    set ct $tag.top
    # bulk groups in order
    set groups {}
    set bulk ""
    foreach it $items {
        set b [lindex $it 7]
        if {$b ne $bulk} { lappend groups $b; set bulk $b }
    }
    set bnets [mos_nets $items bottom]
    set tnets [mos_nets $items top]
    lappend bnets {*}$groups
    if {$kind eq "pmos"} { lappend tnets {*}$groups }
    set y [expr {[channel $cb $y0 $bnets] + 1.6}]
    # devices drawn apart, then moved into place
    set k 0
    set hmax 0
    set dims {}
    foreach it $items {
        lassign $it name L wf nf D G S B
        set inst ${tag}_[incr k]
        # the kit's gate via on a 0.13 um gate sits too near the drain's
        # Metal2, so short gates get their own via further up
        set viagate [expr {$L < 0.2 ? 0 : 100}]
        set wh [gen sg13_lv_$kind $inst [list w $wf l $L nf $nf \
                    guard 0 topc 1 botc 0 viagate $viagate]]
        lappend dims [list $inst {*}$wh]
        set hmax [expr {max($hmax, [lindex $wh 1])}]
    }
    set cy [expr {$y + $hmax / 2.0}]
    set x $x0
    set bulk ""
    set gx {}
    foreach it $items d $dims {
        lassign $it name L wf nf D G S B
        lassign $d inst dw dh
        if {$B ne $bulk && $bulk ne ""} { set x [expr {$x + 2.5}] }
        if {$B ne $bulk} { lappend gx [list $B $x $x]; set bulk $B }
        set cx [snap [expr {$x + $dw / 2.0}]]
        centre $inst $cx $cy
        set p [expr {$L + 0.38}]
        for {set c 0} {$c <= $nf} {incr c} {
            set net [expr {$c % 2 == 0 ? $D : $S}]
            pin $cb [expr {$cx + ($c - $nf / 2.0) * $p}] [expr {$cy - 0.095}] $net
        }
        for {set g 0} {$g < $nf} {incr g} {
            set xg [expr {$cx + ($g + 0.5 - $nf / 2.0) * $p}]
            set gy [expr {$cy + $wf / 2.0 + 0.125}]
            if {$L < 0.2} {
                set gy [expr {$gy + 0.35}]
                rect metal1 [expr {$xg - 0.13}] [expr {$gy - 0.35}] [expr {$xg + 0.13}] [expr {$gy + 0.15}]
                cut via1 $xg $gy 0.26
                rect metal2 [expr {$xg - 0.13}] [expr {$gy - 0.18}] [expr {$xg + 0.13}] [expr {$gy + 0.18}]
            }
            pin $ct $xg $gy $G
        }
        set x [expr {$x + $dw}]
        lset gx end 2 $x
        set x [expr {$x + $GAP}]
    }
    set ybot [expr {$cy - $hmax / 2.0}]
    set ytop [expr {$cy + $hmax / 2.0}]
    # substrate tap below an NMOS row; n-well with taps below and above each
    # PMOS group, none of its diffusion 20 um from a tap (LU.a)
    foreach g $gx {
        lassign $g B xa xb
        set xa [expr {$xa - 1.0}]
        set xb [expr {$xb + 1.0}]
        set ty [expr {$ybot - 0.9}]
        if {$kind eq "nmos"} {
            tapstrip psd psc $xa $xb $ty
            pin $cb [expr {$xa + 0.3}] $ty $B
        } else {
            tapstrip nsd nsc $xa $xb $ty
            pin $cb [expr {$xa + 0.3}] $ty $B
            set tt [expr {$ytop + 0.9}]
            tapstrip nsd nsc $xa $xb $tt
            pin $ct [expr {$xa + 0.3}] $tt $B
            rect nwell [expr {$xa - 0.4}] [expr {$ty - 0.65}] [expr {$xb + 0.4}] [expr {$tt + 0.65}]
        }
    }
    set y [expr {$ytop + ($kind eq "nmos" ? 0.8 : 2.0)}]
    return [list [channel $ct $y $tnets] $x]
}

# tap strip: diffusion, contacts and Metal1 with a via1 landing at its left end
proc tapstrip {diff contact xa xb y} {
    rect $diff $xa [expr {$y - 0.25}] $xb [expr {$y + 0.25}]
    rect $contact [expr {$xa + 0.1}] [expr {$y - 0.13}] [expr {$xb - 0.1}] [expr {$y + 0.13}]
    rect metal1 [expr {$xa + 0.07}] [expr {$y - 0.18}] [expr {$xb - 0.07}] [expr {$y + 0.18}]
    cut via1 [expr {$xa + 0.3}] $y 0.26
    rect metal2 [expr {$xa + 0.17}] [expr {$y - 0.18}] [expr {$xa + 0.43}] [expr {$y + 0.18}]
}

# one row of rsil segments at a 1.2 um pitch
proc res_row {tag items x0 y0} {
    set cb $tag.bottom
    set ct $tag.top
    set bnets {}
    set tnets {}
    foreach it $items {
        lassign $it name nseg len A B
        lappend bnets $A
        if {$nseg % 2} { lappend tnets $B } else { lappend bnets $B }
    }
    set y [channel $cb $y0 $bnets]
    set ybot [expr {$y + 0.6}]
    set x [expr {$x0 + 0.6}]
    set k 0
    set ytop $ybot
    foreach it $items {
        lassign $it name nseg len A B
        set cy [expr {$ybot + $len / 2.0 + 0.35}]
        set ypad [expr {$cy - $len / 2.0 - 0.2}]
        set ytpad [expr {$cy + $len / 2.0 + 0.2}]
        set ytop [expr {max($ytop, $cy + $len / 2.0 + 0.35)}]
        for {set s 1} {$s <= $nseg} {incr s} {
            set inst ${tag}_[incr k]
            gen rsil $inst [list w 0.5 l $len bar 0 guard 0]
            centre $inst $x $cy
            # series links: odd segments to the next at the top, even at the bottom
            if {$s < $nseg} {
                set yl [expr {$s % 2 ? $ytpad : $ypad}]
                rect metal2 [expr {$x - 0.18}] [expr {$yl - 0.145}] [expr {$x + 1.38}] [expr {$yl + 0.145}]
            }
            if {$s == 1} { pin $cb $x $ypad $A }
            if {$s == $nseg} {
                if {$nseg % 2} { pin $ct $x $ytpad $B } else { pin $cb $x $ypad $B }
            }
            set x [expr {$x + 1.2}]
        }
    }
    set y [expr {$ytop + 1.0}]
    if {[llength $tnets]} { set y [channel $ct $y $tnets] }
    return [list $y [expr {$x - 0.6}]]
}

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# Top plate (TopMetal1) leaves north through TopVia1 and Via4 to a Metal4
# stub; the bottom plate (Metal5) leaves south through Via4. TopVia1 keeps
# 1.975 um from the MIM contact edge (1.117 um rule plus its own size).

proc cap {inst w l cx cy} {
    gen cap_cmim $inst [list w $w l $l]
    centre $inst $cx $cy
}

# TopMetal1 tab from a MIM contact edge, north (dir 1) or south (dir -1)
proc top_tab {x edge {dir 1}} {
    set vy [expr {$edge + $dir * 1.975}]
    rect metal6 [expr {$x - 0.82}] $edge [expr {$x + 0.82}] [expr {$vy + $dir * 0.82}]
    cut via5 $x $vy 0.62
    return $vy
}

# Via4 with its Metal4 end cap
proc via4cap {x y} {
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut via4 $x $y 0.2
}

proc bottom_tab {x edge} {
    set vy [expr {$edge - 0.6}]
    rect metal5 [expr {$x - 0.45}] [expr {$vy - 0.45}] [expr {$x + 0.45}] [expr {$edge + 0.1}]
    via4cap $x $vy
    return $vy
}

# dummy: plates shorted to VSS on the gap channel north (dir 1) or south
proc dummy_cap {inst w l cx cy gap dir} {
    cap $inst $w $l $cx $cy
    set edge [expr {$cy + $dir * ($l / 2.0 - 0.2)}]
    set vy [top_tab $cx $edge $dir]
    rect metal5 [expr {$cx - 0.45}] [expr {$cy + $dir * $l / 2.0}] [expr {$cx + 0.45}] [expr {$vy + $dir * 0.45}]
    via4cap $cx $vy
    pin $gap $cx $vy VSS metal4
}

# 4 x 4 floating units, I and Q and both halves in common centroid, a column
# of common-mode capacitors, dummies around; tracks in the gaps between rows
proc cap_array {x0 y0 unit} {
    set half   [expr {$unit / 2.0 + 0.6}]
    set pitchx [expr {$unit + 2.35}]
    set gap    1.2
    set pitchy [expr {$unit + 4.15 + 5 * $gap}]
    set cm    18.2
    set cmh   [expr {$cm / 2.0 + 0.6}]
    # plate nets {top bottom}
    set kind(I1) {OUTP_I OUTN_I}
    set kind(I2) {OUTN_I OUTP_I}
    set kind(Q1) {OUTP_Q OUTN_Q}
    set kind(Q2) {OUTN_Q OUTP_Q}
    set kind(GPI) {OUTP_I CM_I}
    set kind(GNI) {OUTN_I CM_I}
    set kind(GPQ) {OUTP_Q CM_Q}
    set kind(GNQ) {OUTN_Q CM_Q}
    set plan {
        {I1 Q1 I2 Q2 GPI}
        {Q2 I2 Q1 I1 GNI}
        {I1 Q1 I2 Q2 GPQ}
        {Q2 I2 Q1 I1 GNQ}
    }
    set xd  [expr {$x0 + 2.6}]
    set xs  {}
    for {set c 0} {$c < 4} {incr c} { lappend xs [expr {$x0 + 6.35 + $half + $c * $pitchx}] }
    lappend xs [expr {[lindex $xs 3] + $half + 1.15 + $cmh}]
    set xe  [expr {[lindex $xs 4] + $cmh + 1.15 + 2.6}]
    # centre of a row below the first; bottom dummies end at its plate's edge
    set ycm1 [expr {$y0 - $half + 5.2}]
    # gap channels: nets of the tops below and the bottoms above
    for {set g 0} {$g <= 4} {incr g} { set gn($g) {VSS} }
    for {set r 0} {$r < 4} {incr r} {
        foreach u [lindex $plan $r] {
            lappend gn([expr {$r + 1}]) [lindex $kind($u) 0]
            lappend gn($r) [lindex $kind($u) 1]
        }
    }
    for {set g 0} {$g <= 4} {incr g} {
        channel cap.$g [expr {$ycm1 + $g * $pitchy + $unit / 2.0 + 2.375}] $gn($g) $gap
    }
    set k 0
    for {set r 0} {$r < 4} {incr r} {
        set yc [expr {$ycm1 + ($r + 1) * $pitchy}]
        dummy_cap capd_[incr k] 4 $unit $xd $yc cap.[expr {$r + 1}] 1
        dummy_cap capd_[incr k] 4 $unit $xe $yc cap.[expr {$r + 1}] 1
        for {set c 0} {$c <= 4} {incr c} {
            set u [lindex $plan $r $c]
            set x [lindex $xs $c]
            if {$c < 4} { set w $unit; set off 8 } else { set w $cm; set off 4 }
            cap cap_[incr k] $w $w $x $yc
            lassign $kind($u) top bottom
            set vy [top_tab [expr {$x - $off}] [expr {$yc + $w / 2.0 - 0.2}]]
            via4cap [expr {$x - $off}] $vy
            pin cap.[expr {$r + 1}] [expr {$x - $off}] $vy $top metal4
            set vy [bottom_tab [expr {$x + $off}] [expr {$yc - $w / 2.0 - 0.6}]]
            pin cap.$r [expr {$x + $off}] $vy $bottom metal4
        }
    }
    # dummy rows below and above
    foreach c {0 1 2 3 4} {
        set w [expr {$c < 4 ? $unit : $cm}]
        set x [lindex $xs $c]
        dummy_cap capd_[incr k] $w 4 $x [expr {$ycm1 + $half - 2.6}] cap.0 1
        dummy_cap capd_[incr k] $w 4 $x [expr {$ycm1 + 5 * $pitchy - $half + 2.6}] cap.4 -1
    }
    return [expr {$ycm1 + 5 * $pitchy - $half + 8.2}]
}

# ---------------------------------------------------------------------------
# Transconductor mt_gm: {name L wf nf D G S B}
# ---------------------------------------------------------------------------
# Sizes and fingers of cells/mt_gm.sch; MBS's 5.6/3 um fingers are 1.865 um
# on the grid. Each rsil is nseg segments of seglen in series; each segment
# adds two contact heads (9 ohm each), so g_t's RT has the fewest. Finger widths
# stay as drawn in the schematic: 10 um load fingers moved the output common
# mode by 22 mV and 1 um g_b tail fingers the gain by 0.14 dB (tt, code 20).
array set gm {
    MD1  {0.5 2.6 1  OUTN DP   SD1  VSS}
    MD2  {0.5 2.6 1  OUTP DN   SD2  VSS}
    MDT  {1   2   18 TD   VBN  VSS  VSS}
    MT1  {0.5 5   1  OUTN TP   ST1  VSS}
    MT2  {0.5 5   1  OUTP TN   ST2  VSS}
    MTT  {1   2   27 TT   VBN  VSS  VSS}
    MR1  {0.5 2   1  OUTP OUTP SR1  VSS}
    MR2  {0.5 2   1  OUTN OUTN SR2  VSS}
    MRT  {1   2   11 TR   VBN  VSS  VSS}
    MB1  {0.5 4   1  OUTN OUTP SB1  VSS}
    MB2  {0.5 4   1  OUTP OUTN SB2  VSS}
    MBT  {1   2   1  TB   VBNB VSS  VSS}
    MLP  {2   20  6  OUTP CMI  VDD  VDD}
    MLN  {2   20  6  OUTN CMI  VDD  VDD}
    MFP  {0.5 1   1  VDD  OUTP FP   VSS}
    MFN  {0.5 1   1  VDD  OUTN FN   VSS}
    MFR  {0.5 1   1  VDD  VCM  FR   VSS}
    MSP  {1   2   1  FP   VBN  VSS  VSS}
    MSN  {1   2   1  FN   VBN  VSS  VSS}
    MSR  {1   2   1  FR   VBN  VSS  VSS}
    MCB  {1   6   1  VBP  VBP  VDD  VDD}
    MCD  {1   4   1  VBP  VBN  VSS  VSS}
    MCT  {1   6   2  CT   VBP  VDD  VDD}
    MCA  {0.5 4   4  DA   SM   CT   CT}
    MCR  {0.5 4   4  DB   FR   CT   CT}
    MCDA {1   2   1  DA   DA   VSS  VSS}
    MCDB {1   2   1  DB   DB   VSS  VSS}
    MCM  {1   2.2 1  CMO  DA   VSS  VSS}
    MCP  {2   6   4  CMO  CMO  VDD  VDD}
    MBS  {1   1.865 3 BSC VBN  VSS  VSS}
    MBC  {0.5 4   1  CMO  VCM  BSC  VSS}
    RD1  {4 22   SD1 TD}
    RD2  {4 22   SD2 TD}
    RT1  {2 23   ST1 TT}
    RT2  {2 23   ST2 TT}
    RR1  {4 28.5 SR1 TR}
    RR2  {4 28.5 SR2 TR}
    RB1  {4 14.25 SB1 TB}
    RB2  {4 14.25 SB2 TB}
    RSP  {8 25   FP  SM}
    RSN  {8 25   FN  SM}
}

# section net of a transconductor net; the I node's g_t inputs are crossed
proc gmnet {side n} {
    switch -- $n {
        VDD - VSS - VBN - VBNB - VCM { return $n }
        DP   { return INP_$side }
        DN   { return INN_$side }
        OUTP { return OUTP_$side }
        OUTN { return OUTN_$side }
        TP   { return [expr {$side eq "I" ? "OUTN_Q" : "OUTP_I"}] }
        TN   { return [expr {$side eq "I" ? "OUTP_Q" : "OUTN_I"}] }
        CMO - CMI { return CM_$side }
        default { return ${side}_$n }
    }
}

# row items from SIDE.NAME, SIDE.NAME:FINGERS or SIDE.NAME:h1 and :h2, the
# halves of a device (MOS: half the finger width; rsil: half the segments,
# joined in series through the channel); D* are dummies
proc items {list} {
    global gm
    set out {}
    foreach e $list {
        switch -- $e {
            DN  { lappend out {dummy 0.5 2 1 VSS VSS VSS VSS}; continue }
            DT  { lappend out {dummy 1 2 1 VSS VSS VSS VSS}; continue }
            DP  { lappend out {dummy 2 20 1 VDD VDD VDD VDD}; continue }
            DR  { lappend out {dummy 2 25 VSS VSS}; continue }
        }
        lassign [split $e .:] side name nf
        set d $gm($name)
        if {[llength $d] == 4} {
            lassign $d nseg len A B
            set A [gmnet $side $A]
            set B [gmnet $side $B]
            set mid ${side}_${name}_mid
            switch -- $nf {
                h1 { lappend out [list $side$name [expr {$nseg / 2}] $len $A $mid] }
                h2 { lappend out [list $side$name [expr {$nseg / 2}] $len $mid $B] }
                default { lappend out [list $side$name $nseg $len $A $B] }
            }
        } else {
            lassign $d L wf n D G S B
            if {$nf in {h1 h2}} {
                set wf [expr {$wf / 2.0}]
                set nf $n
            } elseif {$nf eq ""} {
                set nf $n
            }
            lappend out [list $side$name $L $wf $nf [gmnet $side $D] [gmnet $side $G] \
                             [gmnet $side $S] [gmnet $side $B]]
        }
    }
    return $out
}

# ---------------------------------------------------------------------------
# Section mt_section: I and Q transconductors interleaved, then capacitors
# ---------------------------------------------------------------------------
proc section {unit} {
    global free_below
    reset_channels
    set y 0.0
    # tails of g_d and g_r, I/Q in ABBA
    lassign [mos_row tail1 nmos [items {DT
        I.MDT:9  Q.MDT:9  Q.MDT:9  I.MDT:9
        I.MRT:6  Q.MRT:6  Q.MRT:5  I.MRT:5 DT}] 0 $y] y
    # tails of g_t in ABBA, the single-finger g_b tails at their centre
    lassign [mos_row tail2 nmos [items {DT
        I.MTT:14 Q.MTT:14 I.MBT Q.MBT Q.MTT:13 I.MTT:13 DT}] 0 $y] y
    # input, g_t, loss and g_b pairs in halves, each of the four devices of a
    # kind centred on one point; followers, CMFB and bias
    lassign [mos_row pair nmos [items {DN
        I.MD1:h1 Q.MD1:h1 Q.MD2:h1 I.MD2:h1 I.MD2:h2 Q.MD2:h2 Q.MD1:h2 I.MD1:h2
        I.MT1:h1 Q.MT1:h1 Q.MT2:h1 I.MT2:h1 I.MT2:h2 Q.MT2:h2 Q.MT1:h2 I.MT1:h2
        I.MR1:h1 Q.MR1:h1 Q.MR2:h1 I.MR2:h1 I.MR2:h2 Q.MR2:h2 Q.MR1:h2 I.MR1:h2
        I.MB1:h1 Q.MB1:h1 Q.MB2:h1 I.MB2:h1 I.MB2:h2 Q.MB2:h2 Q.MB1:h2 I.MB1:h2
        I.MFP Q.MFP Q.MFN I.MFN I.MFR Q.MFR I.MBC Q.MBC
        I.MSP Q.MSP Q.MSN I.MSN I.MSR Q.MSR I.MBS Q.MBS I.MCD Q.MCD
        I.MCDA Q.MCDA Q.MCDB I.MCDB I.MCM Q.MCM DT}] 0 $y] y
    # degeneration resistors in halves like their pairs; sense resistors
    lassign [res_row res [items {DR
        I.RD1:h1 Q.RD1:h1 Q.RD2:h1 I.RD2:h1 I.RD2:h2 Q.RD2:h2 Q.RD1:h2 I.RD1:h2
        I.RT1:h1 Q.RT1:h1 Q.RT2:h1 I.RT2:h1 I.RT2:h2 Q.RT2:h2 Q.RT1:h2 I.RT1:h2
        I.RR1:h1 Q.RR1:h1 Q.RR2:h1 I.RR2:h1 I.RR2:h2 Q.RR2:h2 Q.RR1:h2 I.RR1:h2
        I.RB1:h1 Q.RB1:h1 Q.RB2:h1 I.RB2:h1 I.RB2:h2 Q.RB2:h2 Q.RB1:h2 I.RB1:h2
        I.RSP Q.RSP Q.RSN I.RSN DR}] 0 $y] y
    # PMOS loads by finger, I and Q on one centroid; CMFB pairs in own wells
    set free_below $y
    lassign [mos_row load pmos [items {DP
        I.MLP:1 Q.MLP:1 Q.MLN:1 I.MLN:1 I.MLN:1 Q.MLN:1
        Q.MLP:1 I.MLP:1 I.MLP:1 Q.MLP:1 Q.MLN:1 I.MLN:1
        I.MLN:1 Q.MLN:1 Q.MLP:1 I.MLP:1 I.MLP:1 Q.MLP:1
        Q.MLN:1 I.MLN:1 I.MLN:1 Q.MLN:1 Q.MLP:1 I.MLP:1
        I.MCB Q.MCB I.MCT Q.MCT I.MCP Q.MCP DP
        I.MCA I.MCR Q.MCR Q.MCA}] 0 $y] y
    set y [cap_array 0 [expr {$y + 1.0}] $unit]
    return [wire_channels -1.0 -0.6 \
        {VDD VSS VBN VBNB VCM INP_I INN_I INP_Q INN_Q OUTP_I OUTN_I OUTP_Q OUTN_Q} 0.0]
}

# ---------------------------------------------------------------------------
# Replica extras: bias gate, negative conductance, supplies, kick, clamps
# ---------------------------------------------------------------------------
# Everything of spice/mt_replica.spice outside its section XR, redrawn here
# when the replica's netlist changes: the nets of XR's section ports, then
# rows of {name L wf nf D G S B} (MOS) or {name nseg seglen A B} (rsil). The
# added pairs, their rsil, tails and PMOS supplies put I and Q on one centroid.
proc replica_extras {} {
    set map {VBN VBNR VBNB VBNR INP_I VCM INN_I VCM INP_Q VCM INN_Q VCM
             OUTP_I RP_I OUTN_I RN_I OUTP_Q RP_Q OUTN_Q RN_Q}
    set rows {
        nmos xt {
            {dummy 1    2    1 VSS     VSS     VSS   VSS}
            {XTFI  1    2    4 TFI     VBNR    VSS   VSS}
            {XTFQ  1    2    4 TFQ     VBNR    VSS   VSS}
            {XTFQ  1    2    4 TFQ     VBNR    VSS   VSS}
            {XTFI  1    2    4 TFI     VBNR    VSS   VSS}
            {XTSI  1    2    4 TSI     VBS     VSS   VSS}
            {XTSQ  1    2    4 TSQ     VBS     VSS   VSS}
            {XTSQ  1    2    4 TSQ     VBS     VSS   VSS}
            {XTSI  1    2    4 TSI     VBS     VSS   VSS}
            {XST   1    2    2 STAIL   VBNR    VSS   VSS}
            {XFS   1    2    2 FIX     VBNR    VSS   VSS}
            {XBD   1    2    2 VBS     VBS     VSS   VSS}
            {XK2   1    3    1 KS      VBNR    VSS   VSS}
            {dummy 1    2    1 VSS     VSS     VSS   VSS}
        }
        nmos xn {
            {dummy 0.5  1.45 1 VSS     VSS     VSS   VSS}
            {XFI1  0.5  1.45 1 RN_I    RP_I    SFI1  VSS}
            {XFQ1  0.5  1.45 1 RN_Q    RP_Q    SFQ1  VSS}
            {XFQ2  0.5  1.45 1 RP_Q    RN_Q    SFQ2  VSS}
            {XFI2  0.5  1.45 1 RP_I    RN_I    SFI2  VSS}
            {XSI1  0.5  1.45 1 RN_I    RP_I    SSI1  VSS}
            {XSQ1  0.5  1.45 1 RN_Q    RP_Q    SSQ1  VSS}
            {XSQ2  0.5  1.45 1 RP_Q    RN_Q    SSQ2  VSS}
            {XSI2  0.5  1.45 1 RP_I    RN_I    SSI2  VSS}
            {XS1   0.5  2    1 STR     VBB     STAIL VSS}
            {XS2   0.5  2    1 VDD     VCM     STAIL VSS}
            {XEN1  0.13 0.5  1 OSC_ENB OSC_EN  VSS   VSS}
            {XGN   0.13 4    1 VBN     OSC_EN  VBNR  VSS}
            {XOFF  0.13 1    1 VBNR    OSC_ENB VSS   VSS}
            {XK1   0.13 1    1 RN_I    KICK    KS    VSS}
            {XCL1  0.5  0.5  1 RP_I    OSC_ENB VSS   VSS}
            {XCL3  0.5  0.5  1 RP_Q    OSC_ENB VSS   VSS}
            {XCL4  0.5  0.5  1 RN_Q    OSC_ENB VSS   VSS}
            {XCL2  0.5  0.5  1 RN_I    OSC_ENB VSS   VSS}
            {dummy 0.5  2    1 VSS     VSS     VSS   VSS}
        }
        res xr {
            {dummy 2 19.625 VSS  VSS}
            {XRF1  8 19.625 SFI1 TFI}
            {XRF3  8 19.625 SFQ1 TFQ}
            {XRF4  8 19.625 SFQ2 TFQ}
            {XRF2  8 19.625 SFI2 TFI}
            {XRS1  8 19.625 SSI1 TSI}
            {XRS3  8 19.625 SSQ1 TSQ}
            {XRS4  8 19.625 SSQ2 TSQ}
            {XRS2  8 19.625 SSI2 TSI}
            {dummy 2 19.625 VSS  VSS}
        }
        pmos xp {
            {dummy 1    2    1 VDD     VDD     VDD   VDD}
            {XFPI  1    2    4 RP_I    FIX     VDD   VDD}
            {XFPQ  1    2    4 RP_Q    FIX     VDD   VDD}
            {XFNQ  1    2    4 RN_Q    FIX     VDD   VDD}
            {XFNI  1    2    4 RN_I    FIX     VDD   VDD}
            {XFNI  1    2    4 RN_I    FIX     VDD   VDD}
            {XFNQ  1    2    4 RN_Q    FIX     VDD   VDD}
            {XFPQ  1    2    4 RP_Q    FIX     VDD   VDD}
            {XFPI  1    2    4 RP_I    FIX     VDD   VDD}
            {XFD   1    2    4 FIX     FIX     VDD   VDD}
            {dummy 1    2    1 VDD     VDD     VDD   VDD}
        }
        pmos xq {
            {dummy 1    2    1 VDD     VDD     VDD   VDD}
            {XSPI  1    2    4 RP_I    STR     VDD   VDD}
            {XSPQ  1    2    4 RP_Q    STR     VDD   VDD}
            {XSNQ  1    2    4 RN_Q    STR     VDD   VDD}
            {XSNI  1    2    4 RN_I    STR     VDD   VDD}
            {XSNI  1    2    4 RN_I    STR     VDD   VDD}
            {XSNQ  1    2    4 RN_Q    STR     VDD   VDD}
            {XSPQ  1    2    4 RP_Q    STR     VDD   VDD}
            {XSPI  1    2    4 RP_I    STR     VDD   VDD}
            {XSD   1    2    4 STR     STR     VDD   VDD}
            {XSM   1    2    4 VBS     STR     VDD   VDD}
            {XEN2  0.13 1    1 OSC_ENB OSC_EN  VDD   VDD}
            {XGP   0.13 4    1 VBN     OSC_ENB VBNR  VDD}
            {dummy 1    2    1 VDD     VDD     VDD   VDD}
        }
    }
    return [list $map $rows]
}

# ---------------------------------------------------------------------------
# Top cell mt_core
# ---------------------------------------------------------------------------
set ports {VDD VSS VBN VCM OSC_EN KICK VBB INP_I INN_I INP_Q INN_Q
           OUTP_I OUTN_I OUTP_Q OUTN_Q RP_I RN_I RP_Q RN_Q VBNR}

# section cell, floating units of cside/2 = 28.85 um
cellname create mt_section
load mt_section
set spine [section 28.85]
select top cell
lassign [box values] sx1 sy1 sx2 sy2
set sw [expr {$sx2 - $sx1}]
# the corner beside the rows below the loads is empty
box values $sx1 $sy1 $sx2 $free_below
select area
set keep [lindex [select bbox] 2]
select clear

cellname create mt_core
load mt_core
reset_channels

# filter section 1 (XF) at the left, the replica (XR) mirrored at the right,
# the replica extras and the top cell's spines in the empty corners between
set fmap {VBNB VBN}
lassign [replica_extras] rmap rows
set secnets {}
dict for {n s} $spine {
    lappend secnets [expr {[dict exists $fmap $n] ? [dict get $fmap $n] : $n}]
    lappend secnets [expr {[dict exists $rmap $n] ? [dict get $rmap $n] : $n}]
}
set xf 0.0
set xk [expr {$xf + $keep - $sx1 + 1.0}]

# port channel under both sections
set ys [expr {[channel ports 0.0 $secnets] + 1.0}]

# replica extras in the corner, rows from the sections' foot, then spines
set y [expr {$ys + 1.0}]
set xe $xk
foreach {kind tag items} $rows {
    if {$kind eq "res"} {
        lassign [res_row $tag $items [expr {$xk + 1.0}] $y] y x
    } else {
        lassign [mos_row $tag $kind $items [expr {$xk + 1.0}] $y] y x
    }
    set xe [expr {max($xe, $x)}]
}
if {$y > $ys + $free_below - $sy1} { error "replica extras overflow the corner" }
set xs [expr {$xe + 1.5}]
set xr [expr {max($xf + $sw + 4.0,
                  $xs + 0.6 * [llength [spine_nets {}]] + 1.5 - ($sx2 - $keep))}]

# sections, the replica mirrored
box values $xf $ys $xf $ys
getcell mt_section
identify XF
move to $xf $ys
box values $xr $ys $xr $ys
getcell mt_section
identify XR
sideways
move to $xr $ys
select clear
dict for {n s} $spine {
    set n1 [expr {[dict exists $fmap $n] ? [dict get $fmap $n] : $n}]
    set n2 [expr {[dict exists $rmap $n] ? [dict get $rmap $n] : $n}]
    pin ports [expr {$xf + $s - $sx1}] [expr {$ys + 0.3}] $n1 metal4
    pin ports [expr {$xr + $sx2 - $s}] [expr {$ys + 0.3}] $n2 metal4
}
wire_channels $xs 0.6 {} 0.0

# port labels at the left end of a Metal3 track
set k 0
foreach p $ports {
    foreach c $chan(list) {
        if {[info exists chan($c,y,$p)]} {
            set x [snap [expr {$chan($c,x0,$p) + 0.1}]]
            box values $x [snap $chan($c,y,$p)] $x [snap $chan($c,y,$p)]
            label $p c metal3
            port make [incr k]
            break
        }
    }
}

gds write $out/mt_core.gds
quit -noprompt
