# bias from the kit's device generators: the multiplier's nmos row over XR1, the pmos mirror row above,
# and the start-up devices at the right end of both (make layout, from the project root, into build/layout)

source layout/devices.tcl
workspace cdc_bias

# XR1 between two dummies from one generator call, laid on its side. Each dummy has both ends joined
# over its body, and the far ends of all three are joined (VSSA).
proc resistor_cell {w l} {
    global cell_bbox cell_pins
    set base [string map {. p} "res_w${w}_l${l}_dummies"]
    set name ${base}_side
    generate $base sky130_fd_pr__res_high_po_0p35 [list w $w l $l nx 3 guard 0]
    set top {}
    set bottom {}
    foreach r [dict get [cell_rects $base] viali] {
        lassign $r a b c d
        set pad [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}] [expr {$a - 0.03}] [expr {$b - 0.06}] [expr {$c + 0.03}] [expr {$d + 0.06}]]
        if {$b > 0} {lappend top $pad} else {lappend bottom $pad}
    }
    set top [lsort -real -index 0 $top]
    set bottom [lsort -real -index 0 $bottom]
    paint_rect m1 [lindex $top 0 2] [lindex $top 0 3] [lindex $top 2 4] [lindex $top 0 5]
    foreach i {0 2} {
        paint_rect m1 [lindex $bottom $i 2] [lindex $bottom $i 3] [lindex $top $i 4] [lindex $top $i 5]
    }
    save $base
    lassign [bbox_of [cell_rects $base]] x1 y1 x2 y2

    # a quarter turn clockwise takes (x, y) to (y, -x)
    load $name -silent
    box values 0 0 0 0
    getcell $base 90 child 0 0 parent 0 0
    save $name
    set cell_bbox($name) [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
    set end [lindex $bottom 1]
    set far [lindex $top 0]
    set cell_pins($name) [list [list T [lindex $end 1] [lindex $end 1] [expr {-[lindex $end 0]}] up m1] \
                               [list B [lindex $far 1] [lindex $far 1] [expr {-[lindex $far 0]}] up m1]]
    return $name
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# a pin's place in its cell: x of its middle (or of the first gate pad), y, and the second gate pad
proc pin {cell term} {
    global cell_pins
    foreach p $cell_pins($cell) {
        lassign $p t a b y side layer alt
        if {$t eq $term} {return [list [expr {($a + $b) / 2}] $y $alt]}
    }
    error "$cell has no pin $term"
}

proc pin_y {cell term} {
    return [lindex [pin $cell $term] 1]
}

# m2 from a pin's via1 to a track's via2
proc stub {x y track} {
    via1 $x $y
    paint_rect m2 [expr {$x - 0.19}] [expr {min($y, $track)}] [expr {$x + 0.19}] [expr {max($y, $track)}]
    via2 $x $track
}

proc track {y x1 x2} {
    paint_rect m3 [expr {$x1 - 0.21}] [expr {$y - 0.21}] [expr {$x2 + 0.21}] [expr {$y + 0.21}]
}

# m1 across two gate pads, or a pad and a drain bar, at the pads' height
proc bridge {x1 x2 y} {
    paint_rect m1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

# m4 column from a track up to an m2 wire, whose via stack gets the least area of m3
proc column {x y1 y2} {
    via3 $x $y1
    via2 $x $y2
    via3 $x $y2
    paint_rect m3 [expr {$x - 0.21}] [expr {$y2 - 0.31}] [expr {$x + 0.21}] [expr {$y2 + 0.31}]
    paint_rect m4 [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2
}

# cells
set nunit [mos_cell nlvt 8 4 1 0]
set ndummy [mos_cell nlvt 8 4 1 1]
set punit [flipped [mos_cell plvt 8 8 1 0]]
set pdummy [flipped [mos_cell plvt 8 8 1 1]]
set pullup [mos_cell pfet 0.42 20 1 0]
set sink [mos_cell nlvt 2 1 1 0]
set shunt [mos_cell nfet 1 1 1 0]
set resistor [resistor_cell 1 44]

# placement, um from the block's lower left
# nmos row, common centroid about XM1: dummy, XM2, XM2, XM1, XM2, XM2, dummy
set n_pitch 6.22
set n_mid 31.83
set n_y 12.2
set nrow {dummy XM2 XM2 XM1 XM2 XM2 dummy}
# pmos row, flipped, the reference pair in the middle: dummy, XM5, XM3, XM4, XM6, dummy
set p_pitch 10.22
set p_first 6.28
set p_y 25.0
set prow {dummy XM5 XM3 XM4 XM6 dummy}
# start-up: XMS3 and XMS2 beside the nmos row, XMS1 on the pmos sources at the right
set xms3_x 55.61
set xms3_y 15.70
set xms2_x 59.23
set xms2_y 15.20
set xms1_x 51.38
set xms1_y 30.21
set res_x 31.83
set res_y 3.25

# tracks in m3, bottom up
set vssa_y 6.03
set ns_y 6.83
set kick_y 17.0
set ng_y 17.8
set pg_y 18.6
set iota_y 19.4
set ipre_y 20.2
# m4 columns at the right for KICK and the pull-up's gate
set kick_col 64.3
set vssa_col 65.3

proc n_x {i} {
    global n_mid n_pitch
    return [expr {$n_mid + ($i - 3) * $n_pitch}]
}

proc p_x {i} {
    global p_first p_pitch
    return [expr {$p_first + $i * $p_pitch}]
}

load cdc_bias -silent

for {set i 0} {$i < 7} {incr i} {
    place [expr {[lindex $nrow $i] eq "dummy" ? $ndummy : $nunit}] [n_x $i] $n_y
}
for {set i 0} {$i < 6} {incr i} {
    place [expr {[lindex $prow $i] eq "dummy" ? $pdummy : $punit}] [p_x $i] $p_y
}
place $shunt $xms3_x $xms3_y
place $sink $xms2_x $xms2_y
place $pullup $xms1_x $xms1_y
place $resistor $res_x $res_y

# tap rings: substrate around the nmos row and XR1, well around the pmos row and XMS1, whose n-well
# reaches the block's left edge
lassign $cell_bbox($resistor) rx1 ry1 rx2 ry2
lassign $cell_bbox($nunit) ux1 uy1 ux2 uy2
lassign $cell_bbox($sink) sx1 sy1 sx2 sy2
set pring [tap_ring p [expr {$res_x + $rx1 - 0.8}] 0.47 [expr {$xms2_x + $sx2 + 0.8}] [expr {$n_y + $uy2 + 0.8}]]
lassign $cell_bbox($punit) qx1 qy1 qx2 qy2
lassign $cell_bbox($pullup) kx1 ky1 kx2 ky2
set nring [tap_ring n 0.67 [expr {$p_y + $qy1 - 0.8}] [expr {[p_x 5] + $qx2 + 0.8}] [expr {$xms1_y + $ky2 + 0.8}]]

# nmos gates joined in m1 from XM2 to XM2 across XM1, whose drain joins them
set gate_y [expr {$n_y + [pin_y $nunit G]}]
set pad [lindex [pin $nunit G] 2]
foreach i {1 2 3 4} {
    bridge [expr {[n_x $i] + $pad - 0.18}] [expr {[n_x [expr {$i + 1}]] - $pad + 0.18}] $gate_y
}
# XM1's diode join starts 0.135 um below the pad's middle to keep 0.14 um from the source strip,
# whose top lies only 0.095 um below the pad
paint_rect m1 [expr {[n_x 3] - $pad - 0.18}] [expr {$gate_y - 0.135}] [expr {[n_x 3] - 2.2}] [expr {$gate_y + 0.18}]

# pmos gates joined from XM5 to XM6, and XM4's drain to them
set pgate_y [expr {$p_y + [pin_y $punit G]}]
set ppad [lindex [pin $punit G] 2]
foreach i {1 2 3} {
    bridge [expr {[p_x $i] + $ppad - 0.18}] [expr {[p_x [expr {$i + 1}]] - $ppad + 0.18}] $pgate_y
}
bridge [expr {[p_x 3] - $ppad - 0.18}] [expr {[p_x 3] - 4.2}] $pgate_y

# pmos sources and XMS1's source on one bar into the well ring
lassign $nring wx1 wy1 wx2 wy2
set vdda_y [expr {$p_y + [pin_y $punit S]}]
bridge [expr {$wx1 + 0.06}] [expr {$wx2 - 0.06}] $vdda_y

# mirror gates and outputs between the rows
set n_d [expr {$n_y + [pin_y $nunit D]}]
set p_d [expr {$p_y + [pin_y $punit D]}]
foreach i {1 2 4 5} {stub [n_x $i] $n_d $pg_y}
stub [n_x 3] $n_d $ng_y
stub [expr {[p_x 2] + 2.88}] $p_d $ng_y
stub [p_x 3] $p_d $pg_y
stub [p_x 1] $p_d $iota_y
stub [p_x 4] $p_d $ipre_y

# start-up: KICK stays on its own short track at the right
lassign [pin $shunt G] kg kgy kgr
lassign [pin $sink G] sg sgy sgr
stub [expr {$xms3_x + $kg}] [expr {$xms3_y + [pin_y $shunt S]}] $ng_y
stub [expr {$xms3_x - 0.01}] [expr {$xms3_y + [pin_y $shunt D]}] $pg_y
stub [expr {$xms3_x + $kgr}] [expr {$xms3_y + $kgy}] $kick_y
stub [expr {$xms2_x + $sg}] [expr {$xms2_y + $sgy}] $ng_y
stub [expr {$xms2_x + 0.07}] [expr {$xms2_y + [pin_y $sink D]}] $kick_y
stub [expr {$xms2_x + 0.47}] [expr {$xms2_y + [pin_y $sink S]}] $vssa_y

# XMS1's drain and gate to the right columns in m2
lassign [pin $pullup G] ug ugy ugr
set xms1_pin [expr {$xms1_y + $ugy}]
set kick_top [expr {$xms1_pin + 0.84}]
via1 [expr {$xms1_x + 9.52}] $xms1_pin
paint_rect m2 [expr {$xms1_x + 9.33}] [expr {$xms1_pin - 0.18}] [expr {$xms1_x + 9.71}] [expr {$kick_top + 0.18}]
paint_rect m2 [expr {$xms1_x + 9.33}] [expr {$kick_top - 0.18}] $kick_col [expr {$kick_top + 0.18}]
column $kick_col $kick_y $kick_top
via1 [expr {$xms1_x + $ugr}] $xms1_pin
paint_rect m2 [expr {$xms1_x + $ugr}] [expr {$xms1_pin - 0.18}] $vssa_col [expr {$xms1_pin + 0.18}]
column $vssa_col $vssa_y $xms1_pin

# sources below the nmos row, and XR1
set n_s [expr {$n_y + [pin_y $nunit S]}]
foreach i {0 3 6} {stub [n_x $i] $n_s $vssa_y}
foreach i {1 2 4 5} {stub [n_x $i] $n_s $ns_y}
lassign [pin $resistor T] tx ty
lassign [pin $resistor B] bx by
stub [expr {$res_x + $tx}] [expr {$res_y + $ty}] $ns_y
stub [expr {$res_x + $bx}] [expr {$res_y + $by}] $vssa_y

# substrate ring onto VSSA at both sides
lassign $pring rx1 ry1 rx2 ry2
foreach x [list [expr {$rx1 + 0.235}] [expr {$rx2 - 0.235}]] {
    via1 $x $vssa_y
    via2 $x $vssa_y
}
via1 1.0 $vdda_y
via2 1.0 $vdda_y

# tracks
track $vssa_y 0.21 $vssa_col
track $ns_y [expr {$res_x + $tx}] [n_x 5]
track $kick_y [expr {$xms3_x + $kgr}] $kick_col
track $ng_y [expr {[p_x 2] + 2.88}] [expr {$xms2_x + $sg}]
track $pg_y [n_x 1] [expr {$xms3_x - 0.01}]
track $iota_y 0.21 [p_x 1]
track $ipre_y 0.21 [p_x 4]
track $vdda_y 0.21 1.0

# ports on m3 at the left edge
set number 0
foreach {port y} [list VDDA $vdda_y VSSA $vssa_y IOTA $iota_y IPRE $ipre_y] {
    paint_rect m3 0 [expr {$y - 0.21}] 0.42 [expr {$y + 0.21}]
    label $port c m3
    port make [incr number]
}

select top cell
puts "cdc_bias bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
save cdc_bias
gds write ../cdc_bias.gds
quit -noprompt
