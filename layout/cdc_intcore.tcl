# integrator core from the kit's device generators, placed in rows and wired through channels between them
# (make layout, from the project root, into build/layout)

# device sizes: w and l in um per finger or unit, nf fingers (units in the matched groups)
array set size {
    ota.XMB   {nfet  10   8    4}
    ota.XMT   {nfet  10   8    24}
    ota.XM7   {nfet  10   8    44}
    ota.XM8   {nfet  10   8    2}
    ota.XM1   {nlvt  15   3    4}
    ota.XM2   {nlvt  15   3    4}
    ota.XMC1  {nlvt  10   1    4}
    ota.XMC2  {nlvt  10   1    4}
    ota.XM9   {plvt  4    4    1}
    ota.XM10  {plvt  4    4    1}
    ota.XM11  {nlvt  1    6    1}
    ota.XM3   {plvt  18   12   4}
    ota.XM4   {plvt  18   12   4}
    ota.XM6   {plvt  12   2    4}
    ota.XRF   {res   1    75   1}
    ota.XRZ   {res   1    30   1}
    ota.XCC   {mim   30   30   2}
    r.XR      {res   0.35 125  20}
    s1.XMD1N  {nfet  0.42 0.15 1}
    s1.XMD1P  {pfet  0.84 0.15 1}
    s1.XMD2N  {nfet  0.84 0.5  1}
    s1.XMD2P  {pfet  1.68 0.5  1}
    s1.XMD3N  {nfet  0.42 0.15 1}
    s1.XMD3P  {pfet  0.84 0.15 1}
    s1.XMD4N  {nfet  0.84 0.5  1}
    s1.XMD4P  {pfet  1.68 0.5  1}
    s1.XMP1N  {nfet  1.68 0.15 1}
    s1.XMP2N  {nfet  1.68 0.15 1}
    s1.XMP1P  {pfet  1.68 0.15 1}
    s1.XMP2P  {pfet  1.68 0.15 1}
    s1.XMP3N  {nfet  0.84 0.15 1}
    s1.XMP3P  {pfet  1.68 0.15 1}
    s1.XMN1N  {nfet  1.68 0.15 1}
    s1.XMN2N  {nfet  1.68 0.15 1}
    s1.XMN1P  {pfet  1.68 0.15 1}
    s1.XMN2P  {pfet  1.68 0.15 1}
    s1.XMN3N  {nfet  0.84 0.15 1}
    s1.XMN3P  {pfet  1.68 0.15 1}
    s1.XMC1P  {pfet  1.68 0.15 1}
    s1.XMC2P  {pfet  1.68 0.15 1}
    s1.XMC1N  {nfet  0.84 0.15 1}
    s1.XMC2N  {nfet  0.84 0.15 1}
    s1.XMC3P  {pfet  1.68 0.15 1}
    s1.XMC4P  {pfet  1.68 0.15 1}
    s1.XMC3N  {nfet  0.84 0.15 1}
    s1.XMC4N  {nfet  0.84 0.15 1}
    s1.XMC5N  {nfet  1.68 0.15 1}
    s1.XMC6N  {nfet  1.68 0.15 1}
    s1.XMC5P  {pfet  1.68 0.15 1}
    s1.XMC6P  {pfet  1.68 0.15 1}
    s1.XMC7N  {nfet  0.84 0.15 1}
    s1.XMC7P  {pfet  1.68 0.15 1}
    s1.XSP1N  {nlvt  1    0.15 1}
    s1.XSP1P  {plvt  12   0.35 1}
    s1.XSN1N  {nlvt  4    0.15 1}
    s1.XSN1P  {plvt  6    0.35 1}
    s1.XSC1N  {nlvt  1    0.15 1}
    s1.XSC1P  {plvt  2    0.35 1}
    s2.XMIN   {nfet  0.42 0.15 1}
    s2.XMIP   {pfet  0.84 0.15 1}
    s2.XS1N   {nlvt  1.5  0.15 1}
    s2.XS1P   {plvt  3    0.35 1}
    s2.XS2N   {nlvt  1.5  0.15 1}
    s2.XS2P   {plvt  3    0.35 1}
    s2.XH1N   {nlvt  0.42 0.15 1}
    s2.XH1P   {plvt  0.84 0.35 1}
    s3.XMIN   {nfet  0.42 0.15 1}
    s3.XMIP   {pfet  0.84 0.15 1}
    s3.XSN    {nlvt  2    0.15 1}
    s3.XSP    {plvt  4    0.35 1}
    s4.XMIN   {nfet  0.42 0.15 1}
    s4.XMIP   {pfet  0.84 0.15 1}
    s4.XSCN   {nlvt  1    0.15 1}
    s4.XSCP   {plvt  2    0.35 1}
    s4.XSVN   {nlvt  1    0.15 1}
    s4.XDUM   {nlvt  2    0.42 1}
    s4.XSVP   {plvt  2    0.35 1}
}

# connections: gate, drain and source, or a resistor's two ends
# the switches' plate-side terminals are sources, which face the channel below their row
array set nets {
    ota.XMB   {IBIAS IBIAS VSSA}
    ota.XMT   {ota_bg ota_tail VSSA}
    ota.XM7   {ota_bg SOUT VSSA}
    ota.XM8   {ota_bg ota_pc VSSA}
    ota.XM1   {SVG ota_s1 ota_tail}
    ota.XM2   {VCM ota_s2 ota_tail}
    ota.XMC1  {ota_vc ota_d1 ota_s1}
    ota.XMC2  {ota_vc ota_d2 ota_s2}
    ota.XM9   {ota_pc ota_pc VDDA}
    ota.XM10  {ota_pc ota_vc VDDA}
    ota.XM11  {ota_vc ota_vc ota_tail}
    ota.XM3   {ota_d1 ota_d1 VDDA}
    ota.XM4   {ota_d1 ota_d2 VDDA}
    ota.XM6   {ota_d2 SOUT VDDA}
    ota.XRF   {IBIAS ota_bg}
    ota.XRZ   {ota_cz ota_d2}
    ota.XCC   {ota_cz SOUT}
    r.XR      {rfar rsum}
    s1.XMD1N  {SELP s1_selpb VSSA}
    s1.XMD1P  {SELP s1_selpb VDDA}
    s1.XMD2N  {s1_selpb s1_selpd VSSA}
    s1.XMD2P  {s1_selpb s1_selpd VDDA}
    s1.XMD3N  {SELN s1_selnb VSSA}
    s1.XMD3P  {SELN s1_selnb VDDA}
    s1.XMD4N  {s1_selnb s1_selnd VSSA}
    s1.XMD4P  {s1_selnb s1_selnd VDDA}
    s1.XMP1N  {SELP s1_enpb s1_pa}
    s1.XMP2N  {s1_selpd s1_pa VSSA}
    s1.XMP1P  {SELP s1_enpb VDDA}
    s1.XMP2P  {s1_selpd s1_enpb VDDA}
    s1.XMP3N  {s1_enpb s1_enp VSSA}
    s1.XMP3P  {s1_enpb s1_enp VDDA}
    s1.XMN1N  {SELN s1_ennb s1_na}
    s1.XMN2N  {s1_selnd s1_na VSSA}
    s1.XMN1P  {SELN s1_ennb VDDA}
    s1.XMN2P  {s1_selnd s1_ennb VDDA}
    s1.XMN3N  {s1_ennb s1_enn VSSA}
    s1.XMN3P  {s1_ennb s1_enn VDDA}
    s1.XMC1P  {SELP s1_ca VDDA}
    s1.XMC2P  {SELN s1_nowb s1_ca}
    s1.XMC1N  {SELP s1_nowb VSSA}
    s1.XMC2N  {SELN s1_nowb VSSA}
    s1.XMC3P  {s1_selpd s1_cb VDDA}
    s1.XMC4P  {s1_selnd s1_late s1_cb}
    s1.XMC3N  {s1_selpd s1_late VSSA}
    s1.XMC4N  {s1_selnd s1_late VSSA}
    s1.XMC5N  {s1_nowb s1_encb s1_cc}
    s1.XMC6N  {s1_late s1_cc VSSA}
    s1.XMC5P  {s1_nowb s1_encb VDDA}
    s1.XMC6P  {s1_late s1_encb VDDA}
    s1.XMC7N  {s1_encb s1_enc VSSA}
    s1.XMC7P  {s1_encb s1_enc VDDA}
    s1.XSP1N  {s1_enp VREFP rfar}
    s1.XSP1P  {s1_enpb rfar VREFP}
    s1.XSN1N  {s1_enn VREFN rfar}
    s1.XSN1P  {s1_ennb rfar VREFN}
    s1.XSC1N  {s1_enc VCM rfar}
    s1.XSC1P  {s1_encb rfar VCM}
    s2.XMIN   {S2ON s2_enb VSSA}
    s2.XMIP   {S2ON s2_enb VDDA}
    s2.XS1N   {S2ON s2_mid SVG}
    s2.XS1P   {s2_enb s2_mid SVG}
    s2.XS2N   {S2ON s2_mid SCP}
    s2.XS2P   {s2_enb s2_mid SCP}
    s2.XH1N   {s2_enb s2_mid VCM}
    s2.XH1P   {S2ON s2_mid VCM}
    s3.XMIN   {S3ON s3_enb VSSA}
    s3.XMIP   {S3ON s3_enb VDDA}
    s3.XSN    {S3ON SOUT SCP}
    s3.XSP    {s3_enb SOUT SCP}
    s4.XMIN   {S4SVG s4_tscp VSSA}
    s4.XMIP   {S4SVG s4_tscp VDDA}
    s4.XSCN   {s4_tscp rsum SCP}
    s4.XSCP   {S4SVG rsum SCP}
    s4.XSVN   {S4SVG rsum SVG}
    s4.XSVP   {s4_tscp rsum SVG}
    s4.XDUM   {S4SVG SVG SVG}
}

# rows from the bottom; a group is {ring body members ?flip?}, ring p (substrate tap), n (well tap) or none,
# and flip mirrors it so that gates and drains face down into the channel below
# members: a device, or {centroid A B} and {interdigit A B} for the matched pairs, with dummies at the ends
set rows {
    {{p VSSA {{part ota.XM7 1 2}}}}
    {{p VSSA {{part ota.XM7 2 2}}}}
    {{p VSSA {ota.XMT}}}
    {{p VSSA {ota.XMB ota.XM8}}}
    {{n VDDA {{interdigit ota.XM3 ota.XM4} ota.XM6 ota.XM9 ota.XM10}}}
    {{p VSSA {{centroid ota.XM1 ota.XM2}}} {p VSSA {ota.XMC1 ota.XMC2 ota.XM11}}}
    {{p VSSA {s2.XMIN s2.XS1N s2.XS2N s2.XH1N s3.XMIN s3.XSN s4.XMIN s4.XSCN s4.XSVN s4.XDUM}}
     {n VDDA {s2.XS1P s2.XS2P s2.XMIP s2.XH1P s3.XMIP s3.XSP s4.XMIP s4.XSCP s4.XSVP}}}
    {{none - {r.XR}}}
    {{p VSSA {s1.XMD1N s1.XMD2N s1.XMD3N s1.XMD4N s1.XMP1N s1.XMP2N s1.XMP3N s1.XMN1N s1.XMN2N s1.XMN3N
              s1.XMC1N s1.XMC2N s1.XMC3N s1.XMC4N s1.XMC5N s1.XMC6N s1.XMC7N s1.XSP1N s1.XSN1N s1.XSC1N}}}
    {{n VDDA {s1.XMD1P s1.XMD2P s1.XMD3P s1.XMD4P s1.XMP1P s1.XMP2P s1.XMP3P s1.XMN1P s1.XMN2P s1.XMN3P
              s1.XMC1P s1.XMC2P s1.XMC3P s1.XMC4P s1.XMC5P s1.XMC6P s1.XMC7P s1.XSP1P s1.XSN1P s1.XSC1P} flip}}
    {{none - {ota.XRF ota.XRZ}}}
    {{none - {ota.XCC}}}
}

# track order in a channel, bottom up: the plates' nets and R's summing end on top, shielded from the
# rest by the references and supplies. The switches' inverted controls go with the controls, because
# s4_tscp beside rsum put 6.5 fF from a full-swing edge on the summing node at every steer.
array set rank {S2ON 10 S3ON 10 S4SVG 10 SELP 10 SELN 10 s2_enb 11 s3_enb 11 s4_tscp 11
                VSSA 80 VDDA 81 VCM 85 rsum 89 SVG 90 SCP 91}

set ports {VDDA VSSA VCM VREFP VREFN SVG SCP SOUT IBIAS SELP SELN S2ON S3ON S4SVG}

# spacings in um
set unit_gap 0.6
set group_gap 2.5
set ring_margin 0.8
set track_pitch 0.8
set track_width 0.42
set stub_width 0.38
set stub_pitch 0.54
set channel_margin 1.0
set trunk_pitch 0.8

file delete -force build/layout
file mkdir build/layout
cd build/layout
set gridstep 0.005

proc ongrid {v} {
    global gridstep
    return [format %.3f [expr {round($v / $gridstep) * $gridstep}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc paint_square {layer x y half} {
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    paint_square via1 $x $y 0.13
    paint_square m1 $x $y 0.18
    paint_square m2 $x $y 0.18
}

proc via2 {x y} {
    paint_square via2 $x $y 0.14
    paint_square m2 $x $y 0.19
    paint_square m3 $x $y 0.19
}

proc via3 {x y} {
    paint_square via3 $x $y 0.16
    paint_square m3 $x $y 0.21
    paint_square m4 $x $y 0.21
}

# rectangles of a saved cell, in um, by layer
proc cell_rects {name} {
    set fd [open $name.mag]
    set layer ""
    set rects [dict create]
    foreach line [split [read $fd] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $fd
    return $rects
}

proc bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc generate {name device params} {
    load $name -silent
    box values 0 0 0 0
    set defaults [sky130::${device}_defaults]
    sky130::${device}_draw [dict merge $defaults $params]
    save $name
}

# cell registry: bbox, and pins {terminal x1 x2 y side layer ?x?} with side up or down, layer m1 or m4,
# and a second place for a gate pad
array set cell_bbox {}
array set cell_pins {}

array set device_of {
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
}

# one MOS with its straps: gates joined in li to a pad at each end, even strips down to the
# source bar and odd strips up to the drain bar (a tied dummy has every terminal on its source bar)
proc mos_cell {type w l nf tied} {
    global device_of cell_bbox cell_pins
    set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}[expr {$tied ? {_tied} : {}}]"]
    if {[info exists cell_bbox($name)]} {return $name}
    generate $name $device_of($type) [list w $w l $l nf $nf guard 0 viagate 0 botc 0 topc 1]
    set rects [cell_rects $name]

    set strips {}
    foreach r [dict get $rects viali] {
        lassign $r a b c d
        if {$d - $b > $c - $a || $nf == 1} {lappend strips $r}
    }
    set strips [lsort -real -index 0 $strips]
    set gates [lsort -real -index 0 [dict get $rects polycont]]
    lassign [lindex $strips 0] sx1 sy1 sx2 sy2
    set m1_top [expr {$sy2 + 0.06}]
    set m1_bottom [expr {$sy1 - 0.06}]
    set x0 [expr {($sx1 + $sx2) / 2}]

    # gate bar with a pad at each end
    set gy1 [lindex $gates 0 1]
    set gy2 [lindex $gates 0 3]
    set gy [expr {($gy1 + $gy2) / 2}]
    set gx [expr {$x0 - 0.485}]
    set xn [expr {([lindex $strips end 0] + [lindex $strips end 2]) / 2}]
    set gxr [expr {$xn + 0.485}]
    paint_rect li [expr {$gx - 0.165}] $gy1 [expr {$gxr + 0.165}] $gy2
    foreach x [list $gx $gxr] {
        paint_square li $x $gy 0.165
        paint_square mcon $x $gy 0.085
        paint_square m1 $x $gy 0.18
    }

    # source and drain bars
    set dbar1 [expr {$m1_top + 0.14}]
    set dbar2 [expr {$dbar1 + 0.36}]
    set sbar2 [expr {$m1_bottom - 0.14}]
    set sbar1 [expr {$sbar2 - 0.36}]
    set even {}
    set odd {}
    set i 0
    foreach r $strips {
        set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        if {$i % 2 == 0} {
            lappend even $xc
            paint_rect m1 [expr {$xc - 0.115}] $sbar1 [expr {$xc + 0.115}] [expr {$m1_bottom + 0.01}]
        } else {
            lappend odd $xc
            paint_rect m1 [expr {$xc - 0.115}] [expr {$m1_top - 0.01}] [expr {$xc + 0.115}] $dbar2
        }
        incr i
    }
    set last [expr {max([lindex $even end], [lindex $odd end]) + 0.115}]
    set ex1 [expr {$gx - 0.18}]
    set ex2 $last
    set ox1 [expr {$x0 - 0.15}]
    set ox2 $last
    paint_rect m1 $ex1 $sbar1 $ex2 $sbar2
    paint_rect m1 $ox1 $dbar1 $ox2 $dbar2

    if {$tied} {
        # dummy: drain bar and gate pad down to the source bar at the left
        paint_rect m1 [expr {$gx - 0.18}] $dbar1 $ox2 $dbar2
        paint_rect m1 [expr {$gx - 0.18}] $sbar1 [expr {$gx + 0.18}] $dbar2
        paint_rect m1 [expr {$gx - 0.18}] $sbar1 $ex2 $sbar2
        set pins [list [list S [expr {$gx}] [expr {$ex2 - 0.2}] [expr {($sbar1 + $sbar2) / 2}] down m1]]
    } else {
        set pins [list \
            [list G $gx $gx $gy up m1 $gxr] \
            [list D [expr {$ox1 + 0.18}] [expr {$ox2 - 0.18}] [expr {($dbar1 + $dbar2) / 2}] up m1] \
            [list S [expr {$ex1 + 0.18}] [expr {$ex2 - 0.18}] [expr {($sbar1 + $sbar2) / 2}] down m1]]
    }
    save
    set cell_bbox($name) [bbox_of [cell_rects $name]]
    set cell_pins($name) $pins
    return $name
}

# poly resistor laid on its side: one segment, or segments in series with a dummy at each end
proc res_cell {w l n} {
    global cell_bbox cell_pins
    set base [string map {. p} "res_w${w}_l${l}_n${n}"]
    set name ${base}_side
    if {[info exists cell_bbox($name)]} {return $name}
    set count [expr {$n == 1 ? 1 : $n + 2}]
    generate $base sky130_fd_pr__res_high_po_0p35 [list w $w l $l nx $count guard 0]
    set rects [cell_rects $base]
    set top {}
    set bottom {}
    foreach r [dict get $rects viali] {
        lassign $r a b c d
        set pad [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}] [expr {$a - 0.04}] $b [expr {$c + 0.04}] $d]
        if {$b > 0} {lappend top $pad} else {lappend bottom $pad}
    }
    set top [lsort -real -index 0 $top]
    set bottom [lsort -real -index 0 $bottom]
    if {$n == 1} {
        set ends [list T [lindex $top 0] B [lindex $bottom 0]]
    } else {
        # series: odd segments join the next at the top, even ones at the bottom
        for {set s 1} {$s < $n} {incr s} {
            set row [expr {$s % 2 ? $top : $bottom}]
            lassign [lindex $row $s] xa ya a1 b1 a2 b2
            lassign [lindex $row [expr {$s + 1}]] xb yb c1 d1 c2 d2
            paint_rect m1 $a1 $b1 $c2 $b2
        }
        # dummies: both ends joined over the body
        foreach i [list 0 [expr {$n + 1}]] {
            lassign [lindex $top $i] x y a1 b1 a2 b2
            lassign [lindex $bottom $i] x y c1 d1 c2 d2
            paint_rect m1 $c1 $d1 $a2 $b2
        }
        set ends [list T [lindex $bottom 1] B [lindex $bottom $n] VSSA [lindex $bottom 0] VSSA [lindex $bottom end]]
    }
    save
    lassign [bbox_of [cell_rects $base]] x1 y1 x2 y2

    # a quarter turn clockwise takes (x, y) to (y, -x)
    load $name -silent
    box values 0 0 0 0
    getcell $base 90 child 0 0 parent 0 0
    save $name
    set cell_bbox($name) [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
    set middle [expr {-($x1 + $x2) / 2}]
    set pins {}
    foreach {term pad} $ends {
        lassign $pad xc yc a1 b1 a2 b2
        set y [expr {-$xc}]
        if {$n == 1} {
            set side [expr {$term eq "T" ? "up" : "down"}]
        } else {
            set side [expr {$y > $middle ? "up" : "down"}]
        }
        lappend pins [list $term [expr {$b1 + 0.2}] [expr {$b2 - 0.2}] $y $side m1]
    }
    set cell_pins($name) $pins
    return $name
}

# two MIM capacitors side by side, the first mirrored, so that their top plates face each other and
# are joined in m4 across the gap; each bottom plate has its own pin at its outer strip
proc mim_cell {w l n} {
    global cell_bbox cell_pins
    if {$n != 2} {error "the Miller capacitor is drawn as a pair"}
    set unit [string map {. p} "mim_w${w}_l${l}"]
    generate $unit sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
    set rects [cell_rects $unit]
    lassign [bbox_of $rects] ux1 uy1 ux2 uy2
    lassign [lindex [dict get $rects mimcapcontact] 0] px1 py1 px2 py2
    lassign [lindex [dict get $rects via3] 0] sx1 sy1 sx2 sy2
    set name "${unit}_pair"
    load $name -silent
    set width [expr {$ux2 - $ux1}]
    set gap 2.0
    set right [expr {$width + $gap - $ux1}]
    box values 0 0 0 0
    getcell $unit h child 0 0 parent [ongrid $ux2]um 0um
    box values 0 0 0 0
    getcell $unit child 0 0 parent [ongrid $right]um 0um
    paint_rect m4 [expr {$ux2 - $px1 - 1.0}] -5 [expr {$right + $px1 + 1.0}] 5
    save $name
    # keep-out of 1.5 um around the plates for unrelated metal 3
    set cell_bbox($name) [list -1.5 [expr {$uy1 - 1.5}] [expr {2 * $width + $gap + 1.5}] [expr {$uy2 + 1.5}]]
    set strip [expr {($sx1 + $sx2) / 2}]
    set cell_pins($name) [list \
        [list T $right $right [expr {$py1 + 0.5}] down m4] \
        [list B [expr {$ux2 - $strip}] [expr {$ux2 - $strip}] [expr {$sy1 + 0.2}] down m4] \
        [list B [expr {$right + $strip}] [expr {$right + $strip}] [expr {$sy1 + 0.2}] down m4]]
    return $name
}

# a cell mirrored top to bottom, (x, y) to (x, -y), so that its gates and drains face down
proc flipped {cell} {
    global cell_bbox cell_pins
    set name ${cell}_flip
    if {[info exists cell_bbox($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    getcell $cell v child 0 0 parent 0 0
    save $name
    lassign $cell_bbox($cell) x1 y1 x2 y2
    set cell_bbox($name) [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
    set pins {}
    foreach pin $cell_pins($cell) {
        lassign $pin term a b y side layer alt
        lappend pins [list $term $a $b [expr {-$y}] [expr {$side eq "up" ? "down" : "up"}] $layer {*}$alt]
    }
    set cell_pins($name) $pins
    return $name
}

# a device entry becomes placed units {cell nets}
proc units_of {member} {
    global size nets
    if {[lindex $member 0] eq "part"} {
        # part k of n of a wide device, each in a row of its own
        lassign $member kind dev k n
        lassign $size($dev) type w l nf
        set share [expr {$k < $n ? $nf / $n : $nf - ($n - 1) * ($nf / $n)}]
        lassign $nets($dev) g d s
        return [list [list [mos_cell $type $w $l $share 0] [list G $g D $d S $s]]]
    }
    if {[llength $member] == 3} {
        lassign $member kind a b
        lassign $size($a) type w l nf
        set pattern {}
        if {$kind eq "centroid"} {
            for {set i 0} {$i < $nf / 2} {incr i} {lappend pattern A B B A}
        } else {
            for {set i 0} {$i < $nf} {incr i} {lappend pattern A B}
        }
        set body [expr {[string index $type 0] eq "p" ? "VDDA" : "VSSA"}]
        set dummy [mos_cell $type $w $l 1 1]
        set units [list [list $dummy [list S $body]]]
        set cell [mos_cell $type $w $l 1 0]
        foreach p $pattern {
            set dev [expr {$p eq "A" ? $a : $b}]
            lassign $nets($dev) g d s
            lappend units [list $cell [list G $g D $d S $s]]
        }
        lappend units [list $dummy [list S $body]]
        return $units
    }
    lassign $size($member) type w l nf
    switch $type {
        res {
            lassign $nets($member) t b
            return [list [list [res_cell $w $l $nf] [list T $t B $b VSSA VSSA]]]
        }
        mim {
            lassign $nets($member) t b
            return [list [list [mim_cell $w $l $nf] [list T $t B $b]]]
        }
        default {
            lassign $nets($member) g d s
            return [list [list [mos_cell $type $w $l $nf 0] [list G $g D $d S $s]]]
        }
    }
}

# build every cell, place groups along each row, and collect the pins by channel
set row_height {}
set row_groups {}
foreach row $rows {
    set x 0.0
    set height 0.0
    set groups {}
    foreach group $row {
        lassign $group ring body members flip
        set units {}
        foreach member $members {
            foreach u [units_of $member] {
                if {$flip eq "flip"} {lset u 0 [flipped [lindex $u 0]]}
                lappend units $u
            }
        }
        set ux 0.0
        set uh 0.0
        set list {}
        foreach u $units {
            lassign $u cell map
            lassign $cell_bbox($cell) x1 y1 x2 y2
            lappend list [list $cell $map [expr {$ux - $x1}] [expr {-$y1}]]
            set ux [expr {$ux + ($x2 - $x1) + $unit_gap}]
            set uh [expr {max($uh, $y2 - $y1)}]
        }
        set gw [expr {$ux - $unit_gap}]
        set border [expr {$ring eq "none" ? 0.0 : $ring_margin + 0.47}]
        set side [expr {$flip eq "flip" ? "up" : "down"}]
        lappend groups [list $ring $body [expr {$x + $border}] $border $gw $uh $list $side]
        set x [expr {$x + $gw + 2 * $border + $group_gap}]
        set height [expr {max($height, $uh + 2 * $border)}]
    }
    lappend row_height $height
    lappend row_groups $groups
}

# channel c lies above row c-1 and below row c (rows counted from 0, channel 0 at the bottom)
proc pin_channel {r side} {
    return [expr {$side eq "up" ? $r + 1 : $r}]
}

set nrows [llength $rows]
array set channel_nets {}
array set from {}
for {set c 0} {$c <= $nrows} {incr c} {set channel_nets($c) {}}
for {set r 0} {$r < $nrows} {incr r} {
    foreach g [lindex $row_groups $r] {
        lassign $g ring body gx gy gw gh list side
        if {$ring ne "none"} {
            set c [pin_channel $r $side]
            lappend channel_nets($c) $body
            lappend from($c,$body) $side
        }
        foreach u $list {
            lassign $u cell map
            foreach pin $cell_pins($cell) {
                lassign $pin term
                set net [dict get $map $term]
                set c [pin_channel $r [lindex $pin 4]]
                lappend channel_nets($c) $net
                lappend from($c,$net) [lindex $pin 4]
            }
        }
    }
}

# tracks of nets reached only from the row below come first, those reached only from above last,
# so that few stubs cross; rank orders them within
proc net_key {c net} {
    global rank from
    set sides [lsort -unique $from($c,$net)]
    set class [expr {$sides eq "up" ? 0 : ($sides eq "down" ? 2 : 1)}]
    set r [expr {[info exists rank($net)] ? $rank($net) : 50}]
    return [list $class $r $net]
}

proc by_key {a b} {
    foreach x $a y $b {
        if {$x != $y} {return [expr {[string is double $x] && [string is double $y] ? ($x < $y ? -1 : 1) : [string compare $x $y]}]}
    }
    return 0
}

proc net_rank {net} {
    global rank
    return [expr {[info exists rank($net)] ? $rank($net) : 50}]
}

proc by_rank {a b} {
    set d [expr {[net_rank $a] - [net_rank $b]}]
    if {$d != 0} {return $d}
    return [string compare $a $b]
}

# channel heights, track heights and row positions
array set track_y {}
array set net_channels {}
set y 0.0
set row_y {}
for {set c 0} {$c <= $nrows} {incr c} {
    set keys {}
    foreach net [lsort -unique $channel_nets($c)] {lappend keys [net_key $c $net]}
    set list {}
    foreach key [lsort -command by_key $keys] {lappend list [lindex $key 2]}
    set channel_nets($c) $list
    set ty [expr {$y + $channel_margin + $track_width / 2}]
    foreach net $list {
        set track_y($c,$net) $ty
        lappend net_channels($net) $c
        set ty [expr {$ty + $track_pitch}]
    }
    set y [expr {$ty - $track_pitch + $track_width / 2 + $channel_margin}]
    if {$list eq {}} {set y [expr {$y + 1.5}]}
    if {$c < $nrows} {
        lappend row_y $y
        set y [expr {$y + [lindex $row_height $c]}]
    }
}

# nets in more than one channel get a trunk in m4
set trunk_nets {}
foreach net [lsort -command by_rank [array names net_channels]] {
    if {[llength $net_channels($net)] > 1} {lappend trunk_nets $net}
}

# place the cells and draw the rings in the top cell
load cdc_intcore -silent
set pins_by_channel [dict create]
for {set r 0} {$r < $nrows} {incr r} {
    set ry [lindex $row_y $r]
    foreach g [lindex $row_groups $r] {
        lassign $g ring body gx gy gw gh list side
        foreach u $list {
            lassign $u cell map ox oy
            set px [expr {$gx + $ox}]
            set py [expr {$ry + $gy + $oy}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [ongrid $px]um [ongrid $py]um
            foreach pin $cell_pins($cell) {
                lassign $pin term x1 x2 yp side layer alt
                set net [dict get $map $term]
                set other [expr {$alt eq "" ? {} : [expr {$px + $alt}]}]
                dict lappend pins_by_channel [pin_channel $r $side] \
                    [list $net [expr {$px + $x1}] [expr {$px + $x2}] [expr {$py + $yp}] $layer {*}$other]
            }
        }
        if {$ring eq "none"} continue
        set ix1 [expr {$gx - $ring_margin}]
        set iy1 [expr {$ry + $gy - $ring_margin}]
        set ix2 [expr {$gx + $gw + $ring_margin}]
        set iy2 [expr {$ry + $gy + $gh + $ring_margin}]
        set ox1 [expr {$ix1 - 0.47}]; set oy1 [expr {$iy1 - 0.47}]
        set ox2 [expr {$ix2 + 0.47}]; set oy2 [expr {$iy2 + 0.47}]
        if {$ring eq "p"} {set tap psd; set cont psc} else {set tap nsd; set cont nsc}
        foreach {layer half} [list $tap 0.235 li 0.17 $cont 0.085 m1 0.175 mcon 0.085] {
            set a [expr {0.235 - $half}]
            set b [expr {0.235 + $half}]
            paint_rect $layer [expr {$ox1 + $a}] [expr {$oy1 + $a}] [expr {$ox2 - $a}] [expr {$oy1 + $b}]
            paint_rect $layer [expr {$ox1 + $a}] [expr {$oy2 - $b}] [expr {$ox2 - $a}] [expr {$oy2 - $a}]
            paint_rect $layer [expr {$ox1 + $a}] [expr {$oy1 + $a}] [expr {$ox1 + $b}] [expr {$oy2 - $a}]
            paint_rect $layer [expr {$ox2 - $b}] [expr {$oy1 + $a}] [expr {$ox2 - $a}] [expr {$oy2 - $a}]
        }
        if {$ring eq "n"} {
            paint_rect nwell [expr {$ox1 - 0.2}] [expr {$oy1 - 0.2}] [expr {$ox2 + 0.2}] [expr {$oy2 + 0.2}]
        }
        set edge [expr {$side eq "up" ? $oy2 - 0.235 : $oy1 + 0.235}]
        dict lappend pins_by_channel [pin_channel $r $side] [list $body [expr {$ox1 + 1.0}] [expr {$ox2 - 1.0}] $edge m1]
    }
}

# stubs from the pins to their tracks, a via at each end; a pin with room takes the first free place
set extent [dict create]
set taken_all {}
for {set c 0} {$c <= $nrows} {incr c} {
    set taken {}
    if {![dict exists $pins_by_channel $c]} continue
    # fixed pins first, so that those with a range move out of their way
    set pins [lsort -command {apply {{a b} {
        expr {(([lindex $a 2] - [lindex $a 1]) > ([lindex $b 2] - [lindex $b 1])) - (([lindex $a 2] - [lindex $a 1]) < ([lindex $b 2] - [lindex $b 1]))}
    }}} [dict get $pins_by_channel $c]]
    foreach pin $pins {
        lassign $pin net x1 x2 yp layer alt
        set yt $track_y($c,$net)
        set ya [expr {min($yp, $yt) - 0.27}]
        set yb [expr {max($yp, $yt) + 0.27}]
        set best ""
        set mid [expr {($x1 + $x2) / 2}]
        set candidates {}
        for {set step 0} {$step <= int(($x2 - $x1) / 0.05) + 1} {incr step} {
            foreach sign {1 -1} {
                set x [expr {$mid + $sign * $step * 0.025}]
                if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6} {lappend candidates $x}
            }
        }
        # a gate's second pad, at the other end of its bar
        if {$alt ne ""} {lappend candidates $alt}
        foreach x $candidates {
            set free 1
            set share ""
            foreach t $taken {
                lassign $t tx ta tb tl tn
                set dx [expr {abs($tx - $x)}]
                if {$tl ne $layer || $dx >= $stub_pitch || $ta >= $yb || $tb <= $ya} continue
                if {$tn eq $net && $dx <= $stub_width} {set share $tx; continue}
                set free 0
                break
            }
            if {$free} {set best $x; break}
        }
        if {$best eq ""} {
            set near {}
            foreach t $taken {if {abs([lindex $t 0] - $x1) < 1.0} {lappend near $t}}
            error "no room for a stub of $net in channel $c at x = $x1 .. $x2, y = $ya .. $yb, beside $near"
        }
        set x [ongrid $best]
        lappend taken [list $x $ya $yb $layer $net]
        lappend taken_all [list $x $ya $yb $layer $net]
        set h [expr {$stub_width / 2}]
        if {$layer eq "m1"} {
            # a stub that overlaps one of its own net lands on that one's via
            via1 $x $yp
            paint_rect m2 [expr {$x - $h}] [expr {min($yp, $yt)}] [expr {$x + $h}] [expr {max($yp, $yt)}]
            via2 [expr {$share eq "" ? $x : $share}] $yt
        } else {
            paint_rect m4 [expr {$x - 0.21}] [expr {min($yp, $yt)}] [expr {$x + 0.21}] [expr {max($yp, $yt)}]
            via3 $x $yt
        }
        if {[dict exists $extent $c,$net]} {
            lassign [dict get $extent $c,$net] lo hi
            dict set extent $c,$net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set extent $c,$net [list $x $x]
        }
    }
}

# each trunk goes where its stubs lie, clear of the other trunks and of the capacitors' stubs
set m4_taken {}
foreach t $taken_all {
    lassign $t tx ta tb tl tn
    if {$tl eq "m4"} {lappend m4_taken [list $tx $ta $tb $tn]}
}
array set trunk_x {}
foreach net $trunk_nets {
    set xs {}
    set ys {}
    foreach c $net_channels($net) {
        lappend ys $track_y($c,$net)
        if {[dict exists $extent $c,$net]} {lappend xs {*}[dict get $extent $c,$net]}
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    set ya [expr {[lindex $ys 0] - 0.6}]
    set yb [expr {[lindex $ys end] + 0.6}]
    set mid [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {$step < 4000} {incr step} {
        set x [ongrid [expr {$mid + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.05}]]
        set free 1
        foreach t $m4_taken {
            lassign $t tx ta tb tn
            if {$tn ne $net && abs($tx - $x) < $trunk_pitch && $ta < $yb && $tb > $ya} {set free 0; break}
        }
        if {$free} break
    }
    if {!$free} {error "no room for the trunk of $net"}
    set trunk_x($net) $x
    lappend m4_taken [list $x $ya $yb $net]
}

# tracks, trunks and port labels
set labelled {}
dict for {key span} $extent {
    lassign [split $key ,] c net
    lassign $span lo hi
    set yt $track_y($c,$net)
    if {[info exists trunk_x($net)]} {
        set lo [expr {min($lo, $trunk_x($net))}]
        set hi [expr {max($hi, $trunk_x($net))}]
        via3 $trunk_x($net) $yt
    }
    set h [expr {$track_width / 2}]
    # long enough for the least area of metal 3
    if {$hi - $lo < 0.2} {set lo [expr {$lo - 0.1}]; set hi [expr {$hi + 0.1}]}
    paint_rect m3 [expr {$lo - $h}] [expr {$yt - $h}] [expr {$hi + $h}] [expr {$yt + $h}]
    if {[lsearch $ports $net] >= 0 && [lsearch $labelled $net] < 0} {
        paint_rect m3 $lo [expr {$yt - $h}] [expr {$lo + 0.42}] [expr {$yt + $h}]
        label $net c m3
        port make [expr {[lsearch $ports $net] + 1}]
        lappend labelled $net
    }
}
foreach net $trunk_nets {
    set ys {}
    foreach c $net_channels($net) {lappend ys $track_y($c,$net)}
    set ys [lsort -real $ys]
    paint_rect m4 [expr {$trunk_x($net) - 0.21}] [expr {[lindex $ys 0] - 0.21}] \
        [expr {$trunk_x($net) + 0.21}] [expr {[lindex $ys end] + 0.21}]
}
foreach net $ports {
    if {[lsearch $labelled $net] < 0} {error "port $net has no track"}
}

for {set c 0} {$c <= $nrows} {incr c} {puts "channel $c, bottom up: $channel_nets($c)"}
foreach net $trunk_nets {puts "trunk $net at x = $trunk_x($net)"}
select top cell
puts "cdc_intcore bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
save cdc_intcore
gds write cdc_intcore.gds
quit -noprompt
