# integrator core, hand-placed (make layout, from the project root, into build/layout)

source layout/devices.tcl
workspace cdc_intcore

set pitch 0.8
set margin 0.8
array set pin {}
array set track {}
array set reach {}

# placement: the cell's box from (x, y) at its lower left, or centred on x with "c"
proc put {inst cell x y {anchor l}} {
    global cell_bbox cell_pins pin
    lassign $cell_bbox($cell) x1 y1 x2 y2
    if {$anchor eq "c"} {set x [expr {$x - ($x2 - $x1) / 2}]}
    set ox [ongrid [expr {$x - $x1}]]
    set oy [ongrid [expr {$y - $y1}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    set pin($inst.box) [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
    foreach p $cell_pins($cell) {
        lassign $p term a b yp side layer
        lappend pin($inst.$term) [list [expr {$ox + $a}] [expr {$ox + $b}] [expr {$oy + $yp}] $layer]
    }
}

# a pin's x at the left end, right end or centre of its bar, and its y
proc px {inst term {where c} {index 0}} {
    global pin
    lassign [lindex $pin($inst.$term) $index] a b
    return [dict get [list l $a r $b c [expr {($a + $b) / 2}]] $where]
}

proc py {inst term {index 0}} {
    global pin
    return [lindex $pin($inst.$term) $index 2]
}

proc top {inst} {global pin; return [lindex $pin($inst.box) 3]}
proc width {cell} {global cell_bbox; lassign $cell_bbox($cell) x1 y1 x2 y2; return [expr {$x2 - $x1}]}
proc height {cell} {global cell_bbox; lassign $cell_bbox($cell) x1 y1 x2 y2; return [expr {$y2 - $y1}]}

# a channel's m3 tracks, bottom up, one row of nets to a pitch
proc tracks {chan y nets} {
    global track pitch
    foreach row $nets {
        foreach net $row {set track($chan,$net) [ongrid $y]}
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

# from a pin to its net's track, in m2 from m1 or in m4 from m4
# Centres go on the grid first, so that no cut is rounded below its size.
proc link {chan net x y {layer m1}} {
    global track reach
    set x [ongrid $x]
    set y [ongrid $y]
    set yt $track($chan,$net)
    if {$layer eq "m1"} {
        via1 $x $y
        paint_rect m2 [expr {$x - 0.19}] [expr {min($y, $yt)}] [expr {$x + 0.19}] [expr {max($y, $yt)}]
        via2 $x $yt
    } else {
        paint_rect m4 [expr {$x - 0.21}] [expr {min($y, $yt)}] [expr {$x + 0.21}] [expr {max($y, $yt)}]
        via3 $x $yt
    }
    lappend reach($chan,$net) $x
}

proc hook {chan net inst term {where c} {index 0}} {
    global pin
    link $chan $net [px $inst $term $where $index] [py $inst $term $index] [lindex $pin($inst.$term) $index 3]
}

# groups of pins, {net instances terminal} each
proc hooks {chan list} {
    foreach {net insts term} $list {foreach i $insts {hook $chan $net $i $term}}
}

# source carried across its own device to the gate side, from a via beside its bar
proc lift {chan net inst {x ""}} {
    set xs [px $inst S r]
    if {$x eq ""} {set x [expr {$xs + 0.445}]}
    set y [py $inst S]
    paint_rect m1 $xs [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    link $chan $net $x $y
}

# m4 between one net's tracks in two channels
proc riser {net x chan1 chan2} {
    global track reach
    set x [ongrid $x]
    foreach chan [list $chan1 $chan2] {
        via3 $x $track($chan,$net)
        lappend reach($chan,$net) $x
    }
    paint_rect m4 [expr {$x - 0.21}] [expr {min($track($chan1,$net), $track($chan2,$net))}] \
        [expr {$x + 0.21}] [expr {max($track($chan1,$net), $track($chan2,$net))}]
}

# tap ring around placed instances
proc ring {kind insts} {
    global pin margin
    set boxes [lmap i $insts {set pin($i.box)}]
    set x1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    return [tap_ring $kind [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# m1 from a supply source bar to the ring, at most 2 um wide to stay narrow metal (m1.3)
proc strap {inst ringbox {way down}} {
    lassign $ringbox ox1 oy1 ox2 oy2
    set y [py $inst S]
    set a [expr {max([px $inst S l] - 0.18, [px $inst S] - 1.0)}]
    set b [expr {min([px $inst S r] + 0.18, [px $inst S] + 1.0)}]
    paint_rect m1 $a $y $b [expr {$way eq "up" ? $oy2 - 0.3 : $oy1 + 0.3}]
}

# m2 between two ring edges
proc tie {x y1 y2} {
    lassign [lmap v [list $x $y1 $y2] {ongrid $v}] x y1 y2
    via1 $x $y1
    via1 $x $y2
    paint_rect m2 [expr {$x - 0.18}] [expr {min($y1, $y2)}] [expr {$x + 0.18}] [expr {max($y1, $y2)}]
}

proc ring_link {chan net ringbox x side} {
    lassign $ringbox ox1 oy1 ox2 oy2
    link $chan $net $x [expr {$side eq "top" ? $oy2 - 0.235 : $oy1 + 0.235}]
}

# a row from (x, y) with 0.6 um between cells; "|" leaves room for a tap strip and returns its centre
proc lay {x y items} {
    global pin
    set strips {}
    foreach {inst cell} $items {
        if {$inst eq "|"} {
            lappend strips [expr {$x + 0.5}]
            set x [expr {$x + 1.6}]
        } else {
            put $inst $cell $x $y
            set x [expr {[lindex $pin($inst.box) 2] + 0.6}]
        }
    }
    return $strips
}

# Tap strips across a ring between tall units: a 36 or 40 um unit has diffusion more than 15 um from
# the ring above and below it (LU.2, LU.3).
proc strips {kind ringbox xs} {
    lassign $ringbox ox1 oy1 ox2 oy2
    if {$kind eq "p"} {set tap psd; set cont psc} else {set tap nsd; set cont nsc}
    foreach x $xs {
        foreach {layer half} [list $tap 0.235 li 0.17 $cont 0.085 m1 0.175 mcon 0.085] {
            set inset [expr {0.235 - $half}]
            paint_rect $layer [expr {$x - $half}] [expr {$oy1 + $inset}] [expr {$x + $half}] [expr {$oy2 - $inset}]
        }
    }
}

# cells
set sink [mos_cell nfet 40 8 1 0]
set sink2 [mos_cell nfet 40 8 2 0]
set sink3 [mos_cell nfet 40 8 3 0]
set sink_half [mos_cell nfet 20 8 1 0]
set pair [mos_cell nlvt 30 3 1 0]
set pair_dummy [mos_cell nlvt 30 3 1 1]
set bias_diode [mos_cell nlvt 1 6 1 0]
set cascode [flipped [mos_cell nlvt 20 1 2 0]]
set mirror [flipped [mos_cell plvt 36 12 1 0]]
set mirror_dummy [flipped [mos_cell plvt 36 12 1 1]]
set stage [flipped [mos_cell plvt 24 2 2 0]]
set bias_pmos [flipped [mos_cell plvt 4 4 1 0]]
set miller [flipped [mim_cell 30 30 2]]
set rz [res_cell 1 30 1]
set rf [res_cell 1 75 1]
set rint [res_cell 0.35 125 20]

# S1 by column, n below and p above, {G D S} each; a source off the supply is lifted into the channel
set s1_columns {
    {{nfet 0.42 0.15} {pfet 0.84 0.15} {SELP selpb VSSA} {SELP selpb VDDA}}
    {{nfet 0.84 0.5} {pfet 1.68 0.5} {selpb selpd VSSA} {selpb selpd VDDA}}
    {{nfet 1.68 0.15} {pfet 1.68 0.15} {SELP enpb pa} {SELP enpb VDDA}}
    {{nfet 1.68 0.15} {pfet 1.68 0.15} {selpd pa VSSA} {selpd enpb VDDA}}
    {{nfet 0.84 0.15} {pfet 1.68 0.15} {enpb enp VSSA} {enpb enp VDDA}}
    {{nfet 0.42 0.15} {pfet 0.84 0.15} {SELN selnb VSSA} {SELN selnb VDDA}}
    {{nfet 0.84 0.5} {pfet 1.68 0.5} {selnb selnd VSSA} {selnb selnd VDDA}}
    {{nfet 1.68 0.15} {pfet 1.68 0.15} {SELN ennb na} {SELN ennb VDDA}}
    {{nfet 1.68 0.15} {pfet 1.68 0.15} {selnd na VSSA} {selnd ennb VDDA}}
    {{nfet 0.84 0.15} {pfet 1.68 0.15} {ennb enn VSSA} {ennb enn VDDA}}
    {{nfet 0.84 0.15} {pfet 1.68 0.15} {SELP nowb VSSA} {SELP ca VDDA}}
    {{nfet 0.84 0.15} {pfet 1.68 0.15} {SELN nowb VSSA} {SELN nowb ca}}
    {{nfet 0.84 0.15} {pfet 1.68 0.15} {selpd late VSSA} {selpd cb VDDA}}
    {{nfet 0.84 0.15} {pfet 1.68 0.15} {selnd late VSSA} {selnd late cb}}
    {{nfet 1.68 0.15} {pfet 1.68 0.15} {nowb encb cc} {nowb encb VDDA}}
    {{nfet 1.68 0.15} {pfet 1.68 0.15} {late cc VSSA} {late encb VDDA}}
    {{nfet 0.84 0.15} {pfet 1.68 0.15} {encb enc VSSA} {encb enc VDDA}}
    {{nlvt 1 0.15} {plvt 12 0.35} {enp rfar VREFP} {enpb rfar VREFP}}
    {{nlvt 4 0.15} {plvt 6 0.35} {enn rfar VREFN} {ennb rfar VREFN}}
    {{nlvt 1 0.15} {plvt 2 0.35} {enc rfar VCM} {encb rfar VCM}}
}

# S1's tracks, bottom up; where a column's n and p pins share an x, the n net lies lower
set s1_rows {
    {pa na nowb cc enc} {selpb enp VREFN} {selnb enn VCM} {selpd encb} {selnd rfar}
    {late VREFP} enpb ennb {ca cb} SELP SELN
}

# S2 to S4 in one row, n then p, {G D S}: gates down to the controls, both switched ends up to the
# plate nets, the drain across its device. Each source on a plate net faces the spare gate pad of
# its left neighbour, so that neighbour is chosen for its control.
set sw_n {
    {{nlvt 2 0.15} {S3ON SOUT SCP}}
    {{nfet 0.42 0.15} {S3ON s3_enb VSSA}}
    {{nlvt 1 0.15} {S4SVG rsum SVG}}
    {{nlvt 1 0.42} {S4SVG SVG SVG}}
    {{nlvt 1 0.15} {s4_tscp rsum SCP}}
    {{nfet 0.42 0.15} {S4SVG s4_tscp VSSA}}
    {{nlvt 1.5 0.15} {S2ON s2_mid SCP}}
    {{nfet 0.42 0.15} {S2ON s2_enb VSSA}}
    {{nlvt 1.5 0.15} {S2ON s2_mid SVG}}
    {{nlvt 0.42 0.15} {s2_enb s2_mid VCM}}
}
set sw_p {
    {{plvt 4 0.35} {s3_enb SOUT SCP}}
    {{pfet 0.84 0.15} {S3ON s3_enb VDDA}}
    {{plvt 2 0.35} {s4_tscp rsum SVG}}
    {{plvt 2 0.35} {S4SVG rsum SCP}}
    {{pfet 0.84 0.15} {S4SVG s4_tscp VDDA}}
    {{plvt 1.5 0.35} {s2_enb s2_mid SCP}}
    {{pfet 0.84 0.15} {S2ON s2_enb VDDA}}
    {{plvt 1.5 0.35} {s2_enb s2_mid SVG}}
    {{plvt 0.84 0.35} {S2ON s2_mid VCM}}
}
foreach group {sw_n sw_p} {
    set $group [lmap d [set $group] {list [flipped [mos_cell {*}[lindex $d 0] 1 0]] [lindex $d 1]}]
}
set s1_columns [lmap c $s1_columns {
    lassign $c n p gn gp
    list [mos_cell {*}$n 1 0] [flipped [mos_cell {*}$p 1 0]] $gn $gp
}]

load cdc_intcore -silent

# row A: the sinks in cells of at most three units between taps, XM7 under the Miller capacitor
set sinks {xm7a xm7b xm7c xm7d xmta xmtb xmb xm8}
set taps_a [lay 1.27 [expr {0.47 + $margin}] [list xm7a $sink2 | - xm7b $sink3 | - xm7c $sink3 | - xm7d $sink3 | - \
    xmta $sink3 | - xmtb $sink3 | - xmb $sink xm8 $sink_half]]
set ring_a [ring p $sinks]
strips p $ring_a $taps_a
foreach i $sinks {strap $i $ring_a}

# channel AB: RF over the ring, then the tracks
put xrf $rf [expr {[px xmb G l] - 40.0}] [expr {[lindex $ring_a 3] + 0.6}] c
set top_ab [tracks ab [expr {[top xrf] + 0.7}] {bg IBIAS pc SOUT tail VSSA}]

# row B: the Miller capacitor with RZ over it, the input pair ABBA between dummies, XM11
set y_b [expr {$top_ab + 0.21 + 0.6}]
put xcc $miller 0 $y_b
put xrz $rz 34.0 [expr {[top xcc] + 0.3}] c
set taps [lay [expr {71.4 + 0.47 + $margin}] [expr {$y_b + 0.47 + $margin}] [list pd1 $pair_dummy | - pa1 $pair | - \
    pb1 $pair | - pb2 $pair | - pa2 $pair | - pd2 $pair_dummy xm11 $bias_diode]]
set ring_pair [ring p {pd1 pa1 pb1 pb2 pa2 pd2 xm11}]
strips p $ring_pair $taps
foreach i {pd1 pd2} {strap $i $ring_pair}

# S1 beside the pair: n row, its channel, p row; controls and references leave at the right edge
set s1_yn [expr {$y_b + 0.47 + $margin}]
set y [expr {$s1_yn + [tcl::mathfunc::max {*}[lmap c $s1_columns {height [lindex $c 0]}]] + $margin + 0.47 + 0.6}]
set s1_yp [expr {[tracks s1 $y $s1_rows] + 0.6 + 0.47 + $margin}]
set x [expr {[lindex $ring_pair 2] + 1.8 + 0.47 + $margin}]
set k 0
foreach c $s1_columns {
    lassign $c n p
    set w [expr {max([width $n], [width $p])}]
    put s1n$k $n [expr {$x + $w / 2}] $s1_yn c
    put s1p$k $p [expr {$x + $w / 2}] $s1_yp c
    set x [expr {$x + $w + 0.4}]
    incr k
}
set ring_s1n [ring p [lmap i [array names pin s1n*.box] {file rootname $i}]]
set ring_s1p [ring n [lmap i [array names pin s1p*.box] {file rootname $i}]]
set k 0
foreach c $s1_columns {
    lassign $c n p gn gp
    set xd [px s1n$k D]
    set xl [expr {[px s1n$k S r] + 0.445}]
    foreach side {n p} nets [list $gn $gp] body {VSSA VDDA} ringbox [list $ring_s1n $ring_s1p] way {down up} {
        lassign $nets g d s
        hook s1 $g s1$side$k G l
        link s1 $d $xd [py s1$side$k D]
        if {$s eq $body} {strap s1$side$k $ringbox $way} else {lift s1 $s s1$side$k $xl}
    }
    incr k
}

# row C, gates down: XM6 over the Miller capacitor, the mirror ABBA between dummies, XM9 and XM10;
# the cascodes in a ring of their own over the pair
set y_c [expr {max([lindex $ring_pair 3], [top xrz], [lindex $ring_s1p 3]) + 0.6 + 0.21}]
set top_bc [tracks bc $y_c {VSSA SVG VCM cz s1 s2 vc SOUT pc d2 d1 VDDA}]
set y [expr {$top_bc + 0.21 + 0.6 + 0.2 + 0.47 + $margin}]
set taps [lay 1.27 $y [list xm6 $stage md1 $mirror_dummy | - ma1 $mirror | - mb1 $mirror | - mb2 $mirror | - \
    ma2 $mirror | - md2 $mirror_dummy xm9 $bias_pmos xm10 $bias_pmos]]
set ring_mirror [ring n {xm6 md1 ma1 mb1 mb2 ma2 md2 xm9 xm10}]
strips n $ring_mirror $taps
foreach i {xm6 md1 ma1 mb1 mb2 ma2 md2 xm9 xm10} {strap $i $ring_mirror up}
lay [expr {[lindex $ring_mirror 2] + 0.2 + 1.0 + 0.47 + $margin}] $y [list xmc1 $cascode xmc2 $cascode]
set ring_cascode [ring p {xmc1 xmc2}]

# R on its own ring along the top, mirrored so that both ends lie at the right, over S2 to S4;
# its dummies are strapped to the ring
set y_r [expr {max([lindex $ring_mirror 3] + 0.2, [lindex $ring_cascode 3]) + 1.0 + 0.47 + $margin}]
lassign $cell_bbox($rint) x1 y1 x2 y2
set rx [ongrid [expr {1.27 - $x1}]]
set ry [ongrid [expr {$y_r - $y1}]]
box values 0 0 0 0
getcell $rint h child 0 0 parent ${rx}um ${ry}um
set pin(xr.box) [list [expr {$rx + $x1}] [expr {$ry + $y1}] [expr {$rx + $x2}] [expr {$ry + $y2}]]
set ring_r [ring p xr]
foreach x {-55 0 55} {
    paint_rect m1 [expr {$rx + $x}] [expr {$ry + 8.6}] [expr {$rx + $x + 2}] [expr {[lindex $ring_r 3] - 0.3}]
    paint_rect m1 [expr {$rx + $x}] [expr {[lindex $ring_r 1] + 0.3}] [expr {$rx + $x + 2}] [expr {$ry - 8.6}]
}

# S2 to S4 under R's ends: plate nets above the row, controls below it
set y_sig [expr {[lindex $ring_r 1] - 0.6 - 0.21 - 5 * $pitch}]
tracks sig $y_sig {SVG VCM SOUT SCP s2_mid rsum}
set cells_top [expr {$y_sig - 0.21 - 0.6 - 0.47 - $margin}]
set climb [expr {[lindex $ring_cascode 2] + 0.8}]
set x [expr {$climb + 2.6 + 0.47 + $margin}]
set k 0
foreach group {sw_n sw_p} kind {p n} {
    set insts {}
    foreach device [set $group] {
        lassign $device cell nets
        if {[lindex $nets 2] eq "SCP" && $insts ne {}} {set x [expr {$x + 1.2}]}
        put sw$k $cell $x [expr {$cells_top - [height $cell]}]
        lappend insts sw$k
        set x [expr {[lindex $pin(sw$k.box) 2] + 0.4}]
        incr k
    }
    set ring_$group [ring $kind $insts]
    set x [expr {[lindex [set ring_$group] 2] + 0.6 + 0.2 + 0.47 + $margin}]
}
set edge [expr {max([lindex $ring_a 2] + 0.3, [lindex $ring_sw_p 2] + 2.8)}]
tracks ctl [expr {min([lindex $ring_sw_n 1], [lindex $ring_sw_p 1] - 0.2) - 0.6 - 0.21 - 5 * $pitch}] \
    {S3ON s3_enb S2ON s2_enb S4SVG s4_tscp}
set k 0
foreach device [concat $sw_n $sw_p] {
    lassign [lindex $device 1] g d s
    hook ctl $g sw$k G l
    if {$s in {VSSA VDDA}} {
        hook ctl $d sw$k D
        strap sw$k [expr {$s eq "VSSA" ? $ring_sw_n : $ring_sw_p}] up
    } else {
        hook sig $d sw$k D r
        hook sig $s sw$k S l
    }
    incr k
}

# channel AB
hooks ab {
    bg {xm7a xm7b xm7c xm7d xmta xmtb xm8} G  bg xrf B
    SOUT {xm7a xm7b xm7c xm7d} D  tail {xmta xmtb} D  tail {pa1 pb1 pb2 pa2 xm11} S
    IBIAS xrf T  IBIAS xmb G  IBIAS xmb D  pc xm8 D
}
foreach x [lrange $taps_a 0 2] {ring_link ab VSSA $ring_a $x top}
ring_link ab VSSA $ring_pair 73.2 bottom
ring_link ab VSSA $ring_s1n [expr {[lindex $ring_s1n 0] + 0.5}] bottom
riser pc [expr {[lindex $ring_pair 2] + 0.9}] ab bc
riser SOUT 70.4 ab bc

# channel BC
hooks bc {
    SVG {pa1 pa2} G  s1 {pa1 pa2} D  VCM {pb1 pb2} G  s2 {pb1 pb2} D  vc xm11 G  vc xm11 D
    cz xcc T  cz xrz T  d2 xrz B  d2 xm6 G  SOUT xm6 D  d1 {ma1 mb1 mb2 ma2} G  d1 {ma1 ma2} D
    d2 {mb1 mb2} D  pc xm9 G  pc xm9 D  pc xm10 G  vc xm10 D  vc {xmc1 xmc2} G  s1 xmc1 D  s2 xmc2 D
}
hook bc SOUT xcc B c 1
hook bc SOUT xcc B c 0
lift bc d1 xmc1
lift bc d2 xmc2
ring_link bc VSSA $ring_pair 73.2 top
ring_link bc VSSA $ring_cascode [expr {[lindex $ring_cascode 2] - 0.5}] bottom
ring_link bc VDDA $ring_mirror 10.0 bottom
ring_link bc VDDA $ring_s1p [expr {[lindex $ring_s1p 2] - 0.5}] top
ring_link bc VDDA $ring_sw_p [expr {[lindex $ring_sw_p 2] - 0.5}] bottom

# up to S2 to S4 beside the cascodes, SOUT outermost so that no riser crosses another net
riser SOUT $climb bc sig
riser VCM [expr {$climb + 0.8}] bc sig
riser SVG [expr {$climb + 1.6}] bc sig

# R's ends, the far one along the right edge to S1, and the supplies across channel CD
set rend [expr {$rx + 63.5}]
set track(rr,rfar) [ongrid [expr {$ry + 7.885}]]
link rr rfar $rend $track(rr,rfar)
link sig rsum $rend [expr {$ry - 7.885}]
riser rfar [expr {$edge - 1.6}] rr s1
riser VCM [expr {$edge - 0.8}] s1 sig
tie [expr {[lindex $ring_cascode 0] + 1.0}] [expr {[lindex $ring_cascode 3] - 0.235}] [expr {[lindex $ring_r 1] + 0.235}]
tie [expr {[lindex $ring_sw_n 0] + 0.235}] [expr {[lindex $ring_sw_n 3] - 0.235}] [expr {[lindex $ring_r 1] + 0.235}]

# ports at the right edge, all in m3, in the subcircuit's order
set index 1
foreach {net chan} {VDDA bc VSSA ab VCM s1 VREFP s1 VREFN s1 SVG sig SCP sig SOUT sig IBIAS ab
        SELP s1 SELN s1 S2ON ctl S3ON ctl S4SVG ctl} {
    lappend reach($chan,$net) $edge
    set y $track($chan,$net)
    box values [ongrid [expr {$edge - 0.42}]]um [ongrid [expr {$y - 0.21}]]um [ongrid $edge]um [ongrid [expr {$y + 0.21}]]um
    label $net e m3
    port make $index
    incr index
}

# tracks over the extent of their links, none shorter than the least area of m3
foreach key [array names reach] {
    set xs [lsort -real $reach($key)]
    set lo [lindex $xs 0]
    set hi [expr {max([lindex $xs end], $lo + 0.2)}]
    set y $track($key)
    paint_rect m3 [expr {$lo - 0.21}] [expr {$y - 0.21}] [expr {min($hi + 0.21, $edge)}] [expr {$y + 0.21}]
}

select top cell
puts "cdc_intcore bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
save cdc_intcore
gds write ../cdc_intcore.gds
quit -noprompt
