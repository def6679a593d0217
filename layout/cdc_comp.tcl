# comparator: input filters, preamp, latch and clock doubler from the kit's generators
# (make layout, from the project root, into build/layout)

source layout/devices.tcl
workspace cdc_comp

set gap 0.8
set margin 0.6

# devices {name type w l gate near far ?options?}: near is the net on the bar beside the gate pads, far the
# net on the bar at the cell's other side (a dummy has gate -). Options: gL gR gate pad used toward the near
# channel; fL fR gate pad taken across the cell to the far channel; d+ near bar reached at its right end;
# j far bar joined to the next device's; dL dR far bar dropped through the gap at that side to the near
# channel; f far bar taken out to the far channel. A far net equal to the row's tap net is strapped to it.

# clock doubler and the latch's clock inverter, n under p by column; each slow inverter sits beside the
# gates that it drives, with its resistor starting under the gap on its right
set doubler {
    {{XMCKN  nfet 0.42 0.15 PULSE   CLKB    VSSA}        {XMCKP  pfet 0.84 0.15 PULSE   CLKB    VDDA}}
    {{XMB2N  nfet 0.84 0.15 PULSEB  PULSE   VSSA}        {XMB2P  pfet 1.68 0.15 PULSEB  PULSE   VDDA}}
    {{XMB1N  nfet 0.42 0.15 PULSEB0 PULSEB  VSSA}        {XMB1P  pfet 0.84 0.15 PULSEB0 PULSEB  VDDA}}
    {{XMNRN1 nfet 0.42 0.15 SAME    PULSEB0 VSSA}        {XMNRP2 pfet 0.84 0.15 SAME    PULSEB0 NRP1 dR}}
    {{XMNRN2 nfet 0.42 0.15 ENB     PULSEB0 VSSA gR}     {XMNRP1 pfet 0.84 0.15 ENB     NRP1    VDDA gR}}
    {{XMENN  nfet 0.42 0.15 EN      ENB     VSSA}        {XMENP  pfet 0.84 0.15 EN      ENB     VDDA}}
    {{XMGN1  nfet 0.42 0.15 CLK     GATED   GN1 dR}      {XMGP1  pfet 0.42 0.15 CLK     GATED   VDDA}}
    {{XMGN2  nfet 0.42 0.15 EN      GN1     VSSA}        {XMGP2  pfet 0.42 0.15 EN      GATED   VDDA}}
    {{XMD1N  nfet 0.42 0.15 GATED   DRV1    VSSA}        {XMD1P  pfet 0.42 0.15 GATED   DRV1    VDDA}}
    {{XMD2N  nfet 0.42 0.15 EARLY   DRV2    VSSA}        {XMD2P  pfet 0.42 0.15 EARLY   DRV2    VDDA}}
    {{XMF1N  nfet 0.42 0.15 EARLY   EARLYN  VSSA}        {XMF1P  pfet 0.42 0.15 EARLY   EARLYN  VDDA}}
    {{XME1N  nfet 0.42 0.15 EARLYB  EARLY   VSSA}        {XME1P  pfet 0.42 0.15 EARLYB  EARLY   VDDA}}
    {{XMS1N  nlvt 0.42 0.5  SLOW1   EARLYB  VSSA}        {XMS1P  plvt 0.84 0.5  SLOW1   EARLYB  VDDA}}
    {{XMXN1  nfet 0.42 0.15 EARLY   SAME    XN1 dR}      {XMXP3  pfet 0.84 0.15 EARLYN  SAME    XP1 {dR gR}}}
    {{XMXN2  nfet 0.42 0.15 LATEN   XN1     VSSA}        {XMXP1  pfet 0.84 0.15 EARLY   XP1     VDDA gR}}
    {{XMXN4  nfet 0.42 0.15 LATE    XN2     VSSA}        {XMXP2  pfet 0.84 0.15 LATEN   XP1     VDDA gR}}
    {{XMXN3  nfet 0.42 0.15 EARLYN  SAME    XN2 dL}      {XMXP4  pfet 0.84 0.15 LATE    SAME    XP1 {dL gR}}}
    {{XME2N  nfet 0.42 0.15 LATE    LATEN   VSSA}        {XME2P  pfet 0.42 0.15 LATE    LATEN   VDDA}}
    {{XMS2N  nlvt 0.42 1    SLOW2   LATE    VSSA}        {XMS2P  plvt 0.84 1    SLOW2   LATE    VDDA}}
}

# StrongARM latch and its set-reset latch, mirrored about the tail
set latch {
    {{XMBN2 nfet 0.84 0.15 Q    QBN1 VSSA gR}      {XMBP2 pfet 0.84 0.15 Q    QB   VDDA}}
    {{XMBN1 nfet 0.84 0.15 RSTB QB   QBN1 {dL gR}} {XMBP1 pfet 0.84 0.15 RSTB QB   VDDA gR}}
    {{XMRSN nfet 0.42 0.15 LATP RSTB VSSA}         {XMRSP pfet 0.84 0.15 LATP RSTB VDDA}}
    {{XMZ3  nfet 0.42 0.15 CLKB LATP VSSA}         {}}
    {{XMXP  nfet 0.84 0.15 LATN LATP VSSA}         {XMRP  plvt 1    0.35 LATN LATP DRP dR}}
    {{XMZ1  nfet 0.42 0.15 CLKB DRP  VSSA gR}      {XMIP  plvt 4    0.5  PREP DRP  LTAIL {dR fR}}}
    {{}                                            {XMT   plvt 2    0.35 CLKB LTAIL VDDA}}
    {{XMZ2  nfet 0.42 0.15 CLKB DRN  VSSA}         {XMIN  plvt 4    0.5  PREN DRN  LTAIL {dL fL}}}
    {{XMXN  nfet 0.84 0.15 LATP LATN VSSA gR}      {XMRN  plvt 1    0.35 LATP LATN DRN {dL gR}}}
    {{XMZ4  nfet 0.42 0.15 CLKB LATN VSSA gR}      {}}
    {{XMSN  nfet 0.42 0.15 LATN SETB VSSA gR}      {XMSP  pfet 0.84 0.15 LATN SETB VDDA gR}}
    {{XMQN1 nfet 0.84 0.15 SETB Q    QN1 dR}       {XMQP1 pfet 0.84 0.15 SETB Q    VDDA}}
    {{XMQN2 nfet 0.84 0.15 QB   QN1  VSSA gR}      {XMQP2 pfet 0.84 0.15 QB   Q    VDDA gR}}
}

# preamp: sinks on a common gate, mirrored about the middle reference unit, the bleeds inside
set half {SP SN R SP SN B SN SP B LN LP LN LP LN LP}
array set sink {B IBIAS SP SHP SN SHN R PBIAS LP PREP LN PREN}
set sinks [list {DSL nlvt 1 4 - - VSSA}]
set count 0
foreach unit [concat $half B [lreverse $half]] {lappend sinks [list S[incr count]$unit nlvt 1 4 IBIAS $sink($unit) VSSA d+]}
lappend sinks {DSR nlvt 1 4 - - VSSA}

set followers {
    {DFL nlvt 20 1 - - VSSA}
    {XMFP1 nlvt 20 1 INPF VDDA SHP f} {XMFN1 nlvt 20 1 INNF VDDA SHN {f gR}}
    {XMFN2 nlvt 20 1 INNF VDDA SHN f} {XMFP2 nlvt 20 1 INPF VDDA SHP {f gR}}
    {DFR nlvt 20 1 - - VSSA}
}
set pair {
    {DPL plvt 30 1 - - TAIL}
    {XMPP1 plvt 30 1 SHP PREN TAIL} {XMPN1 plvt 30 1 SHN PREP TAIL gR}
    {XMPN2 plvt 30 1 SHN PREP TAIL} {XMPP2 plvt 30 1 SHP PREN TAIL gR}
    {DPR plvt 30 1 - - TAIL}
}

# tail mirror, the reference unit fourth of eight
set tail {}
foreach unit {T1 T2 T3 R T4 T5 T6 T7} {lappend tail [list XM$unit plvt 4 4 PBIAS [expr {$unit eq "R" ? "PBIAS" : "TAIL"}] VDDA]}

# track levels in each channel, bottom up; nets that never share a column share a level
# the drivers of the delay resistors take the top two, which run on to the resistors' far ends
array set channels {
    doubler {10.59 0.72 {{PULSE PULSEB0 GN1 EARLYB XN1 XN2 SLOW2} {CLKB PULSEB NRP1 GATED SLOW1 XP1} {SAME}
                   {ENB CLK EARLY} {EN EARLYN} {LATE} {LATEN} {DRV1} {DRV2}}}
    latch   {25.95 0.72 {{CLKB} {QBN1 RSTB DRP LTAIL DRN SETB QN1} {LATP} {LATN} {QB} {Q}}}
    upper   {37.1 0.8 {PREP PREN}}
    shield  {38.9 0.8 {VSSA}}
    sinks   {49.6 0.8 {IBIAS PBIAS PREP PREN SHP SHN VSSA}}
    inputs  {79.5 0.8 {INPF INNF VDDA}}
    tail    {89.5 0.8 {TAIL PBIAS}}
}
foreach {name spec} [array get channels] {
    lassign $spec y0 step levels
    set i 0
    foreach level $levels {
        foreach net $level {set tracky($name,$net) [expr {$y0 + $i * $step}]}
        incr i
    }
}

proc cell_for {spec flip} {
    lassign $spec name type w l gate
    set c [mos_cell $type $w $l 1 [expr {$gate eq "-"}]]
    return [expr {$flip ? [flipped $c] : $c}]
}

# device record: spec, cell, origin, flip, near and far channels and the row's tap net
proc put {spec cell x y flip nearch farch tap} {
    global dev
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
    set dev([lindex $spec 0]) [list $spec $cell $x $y $flip $nearch $farch $tap]
}

proc pin {name term} {
    global dev cell_pins
    lassign $dev($name) spec cell x y
    foreach p $cell_pins($cell) {
        lassign $p t a b py side layer alt
        if {$t eq $term} {return [list [expr {$x + $a}] [expr {$x + $b}] [expr {$y + $py}] [expr {$alt eq "" ? "" : $x + $alt}]]}
    }
}

proc edge {name which} {
    global dev cell_bbox
    lassign $dev($name) spec cell x y
    lassign $cell_bbox($cell) x1 y1 x2 y2
    return [dict get [dict create x1 [expr {$x + $x1}] x2 [expr {$x + $x2}] y1 [expr {$y + $y1}] y2 [expr {$y + $y2}]] $which]
}

proc centre {name} {return [expr {([edge $name x1] + [edge $name x2]) / 2}]}

# a stub from a pin in m1 to its track in m3, and the track's use at x
proc stub {x y chan net} {
    global tracky used
    set x [ongrid $x]
    set yt $tracky($chan,$net)
    via1 $x $y
    # a short stub as wide as its vias, so that it leaves no notch
    set half [expr {abs($y - $yt) < 0.6 ? 0.19 : 0.14}]
    paint_rect m2 [expr {$x - $half}] [expr {min($y, $yt)}] [expr {$x + $half}] [expr {max($y, $yt)}]
    via2 $x $yt
    lappend used($chan,$net) $x
}

proc wire {name next taps} {
    global dev gap
    lassign $dev($name) spec cell x y flip nearch farch tap
    lassign $spec name type w l gate near far opts
    if {$gate eq "-"} {strap $name $taps; return}
    lassign [pin $name G] gl - gy gr
    set gx [expr {"gR" in $opts || "fR" in $opts ? $gr : $gl}]
    stub $gx $gy [expr {"fL" in $opts || "fR" in $opts ? $farch : $nearch}] $gate
    lassign [pin $name D] a b dy
    stub [expr {"d+" in $opts ? $b - 0.2 : ($a + $b) / 2}] $dy $nearch $near
    lassign [pin $name S] a b sy
    if {$far eq $tap} {strap $name $taps; return}
    if {"f" in $opts} {stub [expr {($a + $b) / 2}] $sy $farch $far}
    if {"j" in $opts} {
        lassign [pin $next S] c d ny
        set xm [expr {([edge $name x2] + [edge $next x1]) / 2}]
        paint_rect m1 [expr {$b + 0.1}] [expr {$sy - 0.18}] [expr {$xm + 0.15}] [expr {$sy + 0.18}]
        paint_rect m1 [expr {$xm - 0.15}] [expr {min($sy, $ny) - 0.18}] [expr {$xm + 0.15}] [expr {max($sy, $ny) + 0.18}]
        paint_rect m1 [expr {$xm - 0.15}] [expr {$ny - 0.18}] [expr {$c - 0.1}] [expr {$ny + 0.18}]
    }
    foreach {side pick} {dL x1 dR x2} {
        if {$side ni $opts} continue
        set xg [expr {[edge $name $pick] + ($side eq "dL" ? -$gap / 2 : $gap / 2)}]
        paint_rect m1 [expr {min($xg, $a)}] [expr {$sy - 0.18}] [expr {max($xg, $b)}] [expr {$sy + 0.18}]
        stub $xg $sy $nearch $far
    }
}

# far bars on the tap's net go straight to the ring or strip in m1
proc strap {name taps} {
    global dev
    lassign $dev($name) spec cell x y flip
    lassign [pin $name S] a b sy
    lassign [dict get $taps $name] r1 r2
    set xc [expr {($a + $b) / 2}]
    set ry [expr {$flip ? $r2 - 0.235 : $r1 + 0.235}]
    paint_rect m1 [expr {$xc - 0.15}] [expr {min($sy, $ry)}] [expr {$xc + 0.15}] [expr {max($sy, $ry)}]
}

# a row from its left edge at x; unflipped cells stand on y, flipped ones hang from it
proc row {specs x y flip nearch farch tap space} {
    global cell_bbox
    set names {}
    foreach spec $specs {
        set cell [cell_for $spec $flip]
        lassign $cell_bbox($cell) x1 y1 x2 y2
        put $spec $cell [expr {$x - $x1}] [expr {$flip ? $y - $y2 : $y - $y1}] $flip $nearch $farch $tap
        lappend names [lindex $spec 0]
        set x [expr {$x + $x2 - $x1 + $space}]
    }
    return $names
}

# n and p devices by column from the left edge at x; n cells stand on yn, p cells hang from yp
proc columns {list x yn yp nearch farn farp} {
    global gap cell_bbox
    set nn {}; set pp {}
    foreach col $list {
        set width 0
        foreach spec $col flip {0 1} {
            if {$spec ne ""} {lassign $cell_bbox([cell_for $spec $flip]) x1 - x2; set width [expr {max($width, $x2 - $x1)}]}
        }
        lassign $col n p
        set xc [expr {$x + $width / 2}]
        if {$n ne ""} {
            set cell [cell_for $n 0]
            put $n $cell $xc [expr {$yn - [lindex $cell_bbox($cell) 1]}] 0 $nearch $farn VSSA
            lappend nn [lindex $n 0]
        }
        if {$p ne ""} {
            set cell [cell_for $p 1]
            put $p $cell $xc [expr {$yp - [lindex $cell_bbox($cell) 3]}] 1 $nearch $farp VDDA
            lappend pp [lindex $p 0]
        }
        set x [expr {$x + $width + $gap}]
    }
    return [list $nn $pp]
}

proc extent {names} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach n $names {
        set x1 [expr {min($x1, [edge $n x1])}]; set x2 [expr {max($x2, [edge $n x2])}]
        set y1 [expr {min($y1, [edge $n y1])}]; set y2 [expr {max($y2, [edge $n y2])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# tap ring around a row's cells; every device of the row learns the ring's bottom and top
proc ring {kind names taps} {
    global margin
    lassign [extent $names] x1 y1 x2 y2
    set box [tap_ring $kind [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    foreach n $names {dict set taps $n [list [lindex $box 1] [lindex $box 3]]}
    return [list $taps $box]
}

# tap strip centred on y along a row's far side, from x1 to x2; an n strip shares the row's well
proc strip {kind names y x1 x2 taps} {
    if {$kind eq "p"} {set tap psd; set cont psc} else {set tap nsd; set cont nsc}
    foreach {layer half} [list $tap 0.235 li 0.17 $cont 0.085 m1 0.175 mcon 0.085] {
        set inset [expr {0.235 - $half}]
        paint_rect $layer [expr {$x1 + $inset}] [expr {$y - $half}] [expr {$x2 - $inset}] [expr {$y + $half}]
    }
    if {$kind eq "n"} {
        lassign [extent $names] a b c d
        paint_rect nwell [expr {min($a, $x1) - 0.4}] [expr {min($b, $y) - 0.435}] [expr {max($c, $x2) + 0.4}] [expr {max($d, $y) + 0.435}]
    }
    foreach n $names {dict set taps $n [list [expr {$y - 0.235}] [expr {$y + 0.235}]]}
    return [list $taps [list $x1 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]]]
}

proc wire_row {names taps} {
    foreach name $names next [lrange $names 1 end] {wire $name $next $taps}
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

proc line4 {x1 y1 x2 y2} {
    paint_rect m4 [expr {min($x1, $x2) - 0.21}] [expr {min($y1, $y2) - 0.21}] [expr {max($x1, $x2) + 0.21}] [expr {max($y1, $y2) + 0.21}]
}

# m4 from a point onto a track
proc drop4 {x y chan net} {
    global tracky used
    line4 $x $y $x $tracky($chan,$net)
    via3 $x $tracky($chan,$net)
    lappend used($chan,$net) $x
}

# m1 to m4, with an m3 pad large enough for the least area of metal 3
proc stack {x y} {via1 $x $y; via2 $x $y; via3 $x $y; paint_square m3 $x $y 0.25}

# every cell is generated before the top cell is opened
foreach col [concat $doubler $latch] {
    lassign $col n p
    if {$n ne ""} {cell_for $n 0}
    if {$p ne ""} {cell_for $p 1}
}
foreach spec [concat $sinks $followers $tail] {cell_for $spec 0}
foreach spec $pair {cell_for $spec 1}
set rd1 [res_cell 0.35 80 1]
set rd2 [res_cell 0.35 155 1]
set rin [res_cell 0.35 20 1]
foreach s {2.2 10 16} {generate mim[string map {. p} $s] sky130_fd_pr__cap_mim_m3_1 [list w $s l $s]}

# the loads with a dummy at each side, laid on their side: the inner two, PREP above PREN, left ends out
generate loads_base sky130_fd_pr__res_high_po_0p35 {w 0.35 l 270 nx 4 guard 0}
load loads -silent
box values 0 0 0 0
getcell loads_base 90 child 0 0 parent 0 0
save loads

load cdc_comp -silent

# delay resistors along the bottom edge, clock doubler over them, latch above
lassign [columns $doubler 6.0 8.2 19.58 doubler - -] dn dp
lassign [strip p $dn 7.45 4.0 [edge XMS2N x2] {}] taps box(dn)
lassign [strip n $dp 20.32 4.0 [edge XMS2P x2] $taps] taps box(dp)
lassign [columns $latch 6.0 23.56 35.1 latch - upper] ln lp
lassign [strip p $ln 22.8 4.0 [edge XMQN2 x2] $taps] taps box(ln)
lassign [strip n $lp 35.84 4.0 [edge XMQP2 x2] $taps] taps box(lp)

# preamp: sinks, then the pair, the tail mirror and the followers side by side
set sn [row $sinks 6.07 45.7 0 sinks - VSSA 0.6]
lassign [ring p $sn $taps] taps box(sn)
set pn [row $pair 23.78 87.37 1 sinks tail TAIL 0.7]
lassign [ring n $pn $taps] taps box(pn)
set tn [row $tail 47.0 82.37 0 tail - VDDA 0.7]
lassign [ring n $tn $taps] taps box(tn)
set fn [row $followers 149.07 56.37 0 inputs sinks VSSA 0.7]
lassign [ring p $fn $taps] taps box(fn)

foreach list [list $dn $dp $ln $lp $sn $pn $tn $fn] {wire_row $list $taps}

# delay resistors from the gaps right of the slow inverters, each slow end taken up through its gap; the
# capacitors sit left of those ends, mirrored so that their top plates face them, with every m3 1.5 um
# clear of their bottom plates
foreach {net slow cell half y} [list SLOW1 XMS1N $rd1 42.08 5.3 SLOW2 XMS2N $rd2 79.58 2.3] {
    set x [expr {[edge $slow x2] + $gap / 2}]
    place $cell [expr {$x - 1.08 + $half}] $y
    stub $x $y doubler $net
    stack $x $y
    set c [expr {$x - 3.78}]
    box values 0 0 0 0
    getcell mim2p2 h child 0 0 parent [ongrid $c]um [ongrid $y]um
    line4 $x $y [expr {$c + 0.73}] $y
    # bottom plate to the strip through the nearest gap of the n row that keeps the m3 pad clear
    set xv 0
    foreach n $dn {
        set g [expr {[edge $n x2] + $gap / 2}]
        if {$g <= $c - 3.5} {set xv $g}
    }
    line4 [expr {$c - 1.77}] $y $xv $y
    line4 $xv $y $xv 7.45
    stack $xv 7.45
    set far($net) [expr {$x - 1.08 + 2 * $half - 1.08}]
}
stub $far(SLOW1) 5.3 doubler DRV1
stub $far(SLOW2) 2.3 doubler DRV2

# input filters, alike about the followers: resistor over its capacitor
foreach {rx cx inner outer net} {112.5 135.0 123.5 101.5 INPF 204.86 182.36 193.9 216.0 INNF} {
    place $rin $rx 75.3
    place mim16 $cx 65.3
    stub $inner 75.3 inputs $net
    drop4 [expr {$cx - 1.0}] 71.3 inputs $net
    drop4 [expr {$cx + 8.67}] 57.3 sinks VSSA
    stack $outer 75.3
}

# bandwidth capacitor, PREP on the top plate
place mim10 12.5 65.3
drop4 11.5 61.3 sinks PREP
drop4 18.17 61.3 sinks PREN

# loads: PREP and PREN to their trunks at the left, dummies to VSSA at both ends
place loads 142.5 41.3
foreach {y x net} {41.715 3.2 PREP 40.885 4.0 PREN} {
    via1 6.5 $y
    paint_rect m2 $x [expr {$y - 0.14}] 6.5 [expr {$y + 0.14}]
    via2 $x $y
    via3 $x $y
    paint_square m3 $x $y 0.25
}
foreach y {42.545 40.055} {
    paint_rect m1 0.5 [expr {$y - 0.15}] 6.5 [expr {$y + 0.15}]
    stack 0.5 $y
}
paint_rect m1 277.6 39.88 279.4 42.72
stub 278.5 40.055 shield VSSA

# rings and strips tied to the supply trunks at the left edge
foreach {name x} {dn 0.5 dp 1.9 ln 0.5 lp 1.9 sn 0.5} {
    lassign $box($name) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    paint_rect m1 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x1 + 0.4}] [expr {$y + 0.15}]
    stack $x $y
}

# ring sides onto tracks: the pair's well on TAIL, the mirror's well and the followers' ring on the supplies
foreach {name side xs chan net} {pn 3 {26.0 40.0} tail TAIL tn 1 {60.0 90.0} inputs VDDA fn 1 {151.0 167.0} sinks VSSA} {
    set y [expr {$side == 1 ? [lindex $box($name) 1] + 0.235 : [lindex $box($name) 3] - 0.235}]
    foreach x $xs {stub $x $y $chan $net}
}

# trunks between channels, and the supplies at the left edge
set top 90.8
foreach {x from to net} {45.0 sinks tail PBIAS 3.2 sinks upper PREP 4.0 sinks upper PREN} {
    drop4 $x $tracky($from,$net) $to $net
    via3 $x $tracky($from,$net)
    lappend used($from,$net) $x
}
set xk [centre XMCKN]
drop4 $xk $tracky(doubler,CLKB) latch CLKB
via3 $xk $tracky(doubler,CLKB)
lappend used(doubler,CLKB) $xk
foreach {chan net x} {shield VSSA 0.5 sinks VSSA 0.5 inputs VDDA 1.9} {
    via3 $x $tracky($chan,$net)
    lappend used($chan,$net) $x
}
paint_rect m4 0 0 1.0 $top
paint_rect m4 1.4 0 2.4 $top

# ports at the edges, reached on m4 and labelled on m3 as in every block: supplies at the left,
# clock side at the bottom, inputs at the top
set ports {VDDA VSSA INP INN IBIAS CLK EN CMP PULSE}
array set pins [list VDDA {1.9 0} VSSA {0.5 0} INP {101.5 top} INN {216.0 top} IBIAS {99.0 top sinks} \
    PULSE [list [centre XMB2N] 0 doubler] EN [list [centre XMENN] 0 doubler] \
    CLK [list [lindex [pin XMGN1 G] 0] 0 doubler] CMP {41.0 0 latch Q}]
foreach net $ports {
    lassign $pins($net) x edge chan name
    if {$net eq "INP" || $net eq "INN"} {line4 $x 75.3 $x [expr {$top - 0.21}]}
    if {$chan ne ""} {
        if {$name eq ""} {set name $net}
        drop4 $x [expr {$edge eq "top" ? $top - 0.21 : 0.21}] $chan $name
    }
    set y1 [expr {$edge eq "top" ? $top - 0.42 : 0}]
    paint_rect m4 [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] [expr {$y1 + 0.42}]
    via3 $x [expr {$y1 + 0.21}]
    # 0.6 um deep, for m3's least area
    set y3 [expr {$edge eq "top" ? $top - 0.6 : 0}]
    paint_rect m3 [expr {$x - 0.21}] $y3 [expr {$x + 0.21}] [expr {$y3 + 0.6}]
    label $net c m3
    port make [expr {[lsearch $ports $net] + 1}]
}

# tracks, from their first to their last use
foreach key [array names used] {
    set xs [lsort -real $used($key)]
    set lo [lindex $xs 0]; set hi [lindex $xs end]
    if {$hi - $lo < 0.2} {set lo [expr {$lo - 0.1}]; set hi [expr {$hi + 0.1}]}
    paint_rect m3 [expr {$lo - 0.21}] [expr {$tracky($key) - 0.21}] [expr {$hi + 0.21}] [expr {$tracky($key) + 0.21}]
}

select top cell
puts "cdc_comp bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
save cdc_comp
gds write ../cdc_comp.gds
quit -noprompt
