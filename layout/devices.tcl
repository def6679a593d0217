# shared by the block scripts: grid, paint, vias, the kit's device generators with straps and pins,
# and tap rings. Sourced after the script has set its work folder.

set gridstep 0.005

array set cell_bbox {}
array set cell_pins {}

array set device_of {
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
}

# the block's own folder under build/layout, emptied, so that no cell of an earlier run is read back
proc workspace {cell} {
    file delete -force build/layout/$cell
    file mkdir build/layout/$cell
    cd build/layout/$cell
}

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

# tap ring around a box (x1 y1 x2 y2 inside), 0.47 um wide: p for a substrate tap, n for a well tap
# with its n-well; returns the ring's outer box
proc tap_ring {kind x1 y1 x2 y2} {
    set ox1 [expr {$x1 - 0.47}]; set oy1 [expr {$y1 - 0.47}]
    set ox2 [expr {$x2 + 0.47}]; set oy2 [expr {$y2 + 0.47}]
    if {$kind eq "p"} {set tap psd; set cont psc} else {set tap nsd; set cont nsc}
    foreach {layer half} [list $tap 0.235 li 0.17 $cont 0.085 m1 0.175 mcon 0.085] {
        set a [expr {0.235 - $half}]
        set b [expr {0.235 + $half}]
        paint_rect $layer [expr {$ox1 + $a}] [expr {$oy1 + $a}] [expr {$ox2 - $a}] [expr {$oy1 + $b}]
        paint_rect $layer [expr {$ox1 + $a}] [expr {$oy2 - $b}] [expr {$ox2 - $a}] [expr {$oy2 - $a}]
        paint_rect $layer [expr {$ox1 + $a}] [expr {$oy1 + $a}] [expr {$ox1 + $b}] [expr {$oy2 - $a}]
        paint_rect $layer [expr {$ox2 - $b}] [expr {$oy1 + $a}] [expr {$ox2 - $a}] [expr {$oy2 - $a}]
    }
    if {$kind eq "n"} {
        paint_rect nwell [expr {$ox1 - 0.2}] [expr {$oy1 - 0.2}] [expr {$ox2 + 0.2}] [expr {$oy2 + 0.2}]
    }
    return [list $ox1 $oy1 $ox2 $oy2]
}
