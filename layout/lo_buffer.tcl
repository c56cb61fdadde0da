# snap internal, and every box given in microns with the um suffix
# axis of symmetry at x = 0, TP and LOP on the left

drc off
snap internal
load lo_buffer
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# sizes as in the schematic, w per finger and nf per placed unit
set pair_w 10.0     ;# Mpair_p and Mpair_n 8 units each (W 160, nf 16)
set pair_l 0.15
set pair_nf 2
set cascode_w 10.0  ;# Mcin one unit and Mcout 20 (W 400, nf 40)
set cascode_l 0.15
set cascode_nf 2
set tail_w 8.0      ;# Mdiode one unit and Mtail 20 (W 320, nf 40)
set tail_l 0.35
set tail_nf 2
set pull_w 1.0
set pull_l 0.15
set pull_nf 1
set cap_w 9.0
set bias_r {0.35 6}
set load_r {5.73 5.6}
set r1_r {1.41 5}
set r2_r {1.41 5}

# floorplan
set yt 7.0       ;# tail row
set yc 17.54     ;# cascode row, its bottom tap bar shared with the tail row
set yp 36.3      ;# pair row
set yl 53.5      ;# load row
set yr $yp       ;# bias resistors
set yb $yc       ;# R1 and R2
set x_cap 20.0   ;# clear of the pocket's n-well ring
set x_bias 26.3
set x_gate 9.8   ;# gate bars
set x_out 4.6    ;# output risers
set x_r1 -20.5   ;# R1 and R2 side by side, left of the rows
set x_r2 -18.0
set edge 28.8
set top 60.1

# two tracks that trade bands at the axis. The first stays on its layer and
# jogs, the second bridges the jog on the layer above. Each track's ends are
# given, left and right.
proc swap {layer bridge via first second a b} {
    lassign $first first_left first_right
    lassign $second second_left second_right
    lassign $a a1 a2
    lassign $b b1 b2
    set lo [expr {min($a1, $b1)}]
    set hi [expr {max($a2, $b2)}]
    rect $layer $first_left $a1 0.3 $a2
    rect $layer -0.3 $lo 0.3 $hi
    rect $layer -0.3 $b1 $first_right $b2
    rect $layer $second_left $b1 -0.6 $b2
    rect $layer 0.6 $a1 $second_right $a2
    rect $bridge -1.0 $lo 1.0 $hi
    rect $via -1.0 [expr {$b1 + 0.05}] -0.6 [expr {$b2 - 0.05}]
    rect $via 0.6 [expr {$a1 + 0.05}] 1.0 [expr {$a2 - 0.05}]
}

# dummy unit with both gates tied to its middle column
proc tie_dummy {x y half} {
    rect metal1 [expr {$x - 0.115}] [expr {$y + $half}] [expr {$x + 0.115}] [expr {$y + $half + 0.16}]
    rect metal1 [expr {$x - 0.115}] [expr {$y + $half + 0.16}] [expr {$x + 0.385}] [expr {$y + $half + 0.39}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - $half - 0.16}] [expr {$x + 0.115}] [expr {$y - $half}]
    rect metal1 [expr {$x - 0.385}] [expr {$y - $half - 0.39}] [expr {$x + 0.115}] [expr {$y - $half - 0.16}]
}

# pair
# ABBA BAAB about the axis, two groups a side, so each device is common
# centroid and the two are mirror images. A is Mpair_p (gate_p, LON), B is
# Mpair_n (gate_n, LOP) and D a dummy on the tail.
set order [concat D [lrepeat 2 A B B A] D [lrepeat 2 B A A B] D]
set pair [unitrow pair_unit pair_ sky130_fd_pr__nfet_01v8_lvt [llength $order] 0.96 0 $yp \
    w $pair_w l $pair_l nf $pair_nf guard 0]
set half [expr {$pair_w / 2.0}]
set reach 8.1    ;# the outermost gate stubs
set low [list [expr {$yp + 0.4}] [expr {$yp + 2.2}]]
set high [list [expr {$yp + 2.7}] [expr {$yp + 4.5}]]
set top_near [list [expr {$yp + $half + 0.7}] [expr {$yp + $half + 1.15}]]
set top_far [list [expr {$yp + $half + 1.75}] [expr {$yp + $half + 2.2}]]
set bottom_near [list [expr {$yp - $half - 1.15}] [expr {$yp - $half - 0.7}]]
set bottom_far [list [expr {$yp - $half - 2.2}] [expr {$yp - $half - 1.75}]]

# bands by net and side: drain, top gate, bottom gate
set bands [dict create \
    A,left [list $low $top_near $bottom_far] \
    A,right [list $high $top_far $bottom_near] \
    B,left [list $high $top_far $bottom_near] \
    B,right [list $low $top_near $bottom_far]]

foreach x $pair device $order {
    set source [expr {$x - 0.48}]
    via1 [expr {$source - 0.13}] [expr {$yp - 4.6}] [expr {$source + 0.13}] [expr {$yp - 0.4}]
    if {$device eq "D"} {
        via1 [expr {$x - 0.13}] [expr {$yp - 4.6}] [expr {$x + 0.13}] [expr {$yp - 0.4}]
        tie_dummy $x $yp $half
        continue
    }
    lassign [dict get $bands $device,[expr {$x < 0 ? "left" : "right"}]] drain gate_top gate_bottom
    rect metal2 [expr {$x - 0.2}] [expr {$yp + 0.3}] [expr {$x + 0.2}] [expr {$yp + 4.7}]
    via1 [expr {$x - 0.13}] [expr {$yp + 0.4}] [expr {$x + 0.13}] [expr {$yp + 4.6}]
    rect via2 [expr {$x - 0.2}] [expr {[lindex $drain 0] + 0.05}] [expr {$x + 0.2}] [expr {[lindex $drain 1] - 0.05}]
    rect metal1 [expr {$x + 0.095}] [expr {$yp + $half + 0.16}] [expr {$x + 0.385}] [lindex $gate_top 1]
    via1 [expr {$x + 0.095}] [lindex $gate_top 0] [expr {$x + 0.385}] [lindex $gate_top 1]
    rect metal1 [expr {$x - 0.385}] [lindex $gate_bottom 0] [expr {$x - 0.095}] [expr {$yp - $half - 0.16}]
    via1 [expr {$x - 0.385}] [lindex $gate_bottom 0] [expr {$x - 0.095}] [lindex $gate_bottom 1]
}
set source [expr {[lindex $pair end] + 0.48}]
via1 [expr {$source - 0.13}] [expr {$yp - 4.6}] [expr {$source + 0.13}] [expr {$yp - 0.4}]

# tail strap over the sources
rect metal2 -9.35 [expr {$yp - 4.7}] 9.35 [expr {$yp - 0.3}]
rect metal3 -9.0 [expr {$yp - 4.7}] 9.0 [expr {$yp - 0.4}]
rect via2 -8.9 [expr {$yp - 4.6}] 8.9 [expr {$yp - 0.5}]
netlabel tail metal3 0 [expr {$yp - 2.5}]

# drains: LOP high on the left and low on the right, LON the other way
set xg [expr {$x_gate + 0.4}]
swap metal3 metal4 via3 [list -7.88 7.88] [list -7.88 7.88] $high $low
# gates: gate_p leaves to the left and gate_n to the right, and each bridges once
swap metal2 metal3 via2 [list [expr {-$xg}] $reach] [list [expr {-$reach}] $xg] $top_near $top_far
swap metal2 metal3 via2 [list [expr {-$reach}] $xg] [list [expr {-$xg}] $reach] $bottom_near $bottom_far

# pair pocket, tapped to the tail, with its deep n-well ring at VDD
# The ring is 3 um wide so that the rebuilt p-well cannot bridge it.
tap psc -10.3 [expr {$yp + $half + 0.6}] 10.3 [expr {$yp + $half + 0.94}] 0
tap psc -10.3 [expr {$yp - $half - 0.94}] 10.3 [expr {$yp - $half - 0.6}] 0
tapring psc -10.9 [expr {$yp - 8.3}] 10.9 [expr {$yp + 8.3}] 0.6
ring nwell -14.4 [expr {$yp - 11.8}] 14.4 [expr {$yp + 11.8}] 3.0
rect dnwell -13.9 [expr {$yp - 11.3}] 13.9 [expr {$yp + 11.3}]
tap nsc -1.5 [expr {$yp + 9.8}] 1.5 [expr {$yp + 10.8}]
rect metal1 -1.0 [expr {$yp + 9.8}] 1.0 [expr {$yl - 4.82}]

# tail from the cascode row up to the pair, tying the pocket's ring on the way
rect metal3 -12.2 [expr {$yc + 0.3}] 12.2 [expr {$yc + 4.7}]
foreach side {-1 1} {
    set x1 [expr {$side * 2.0}]
    set x2 [expr {$side * 6.0}]
    rect metal3 $x1 [expr {$yc + 4.7}] $x2 [expr {$yp - 4.7}]
    set x1 [expr {$side * 2.2}]
    set x2 [expr {$side * 5.8}]
    vias {via1 via2} $x1 [expr {$yp - 8.25}] $x2 [expr {$yp - 7.75}]
    rect metal2 $x1 [expr {$yp - 8.3}] $x2 [expr {$yp - 7.7}]
}

# cascode row
# Mcin's source and drain nets differ from Mcout's, so it sits alone at the
# centre and each half of Mcout has its own diffusion, a dummy at the outer end.
set half [expr {$cascode_w / 2.0}]
set cascode {}
place cascode_unit sky130_fd_pr__nfet_01v8_lvt cascode_0 0 $yc {} \
    w $cascode_w l $cascode_l nf $cascode_nf guard 0
foreach side {-1 1} {
    for {set k 0} {$k < 11} {incr k} {
        set x [expr {$side * (1.92 + $k * 0.96)}]
        place cascode_unit sky130_fd_pr__nfet_01v8_lvt cascode_[expr {$side < 0 ? "left" : "right"}]_$k \
            $x $yc {} w $cascode_w l $cascode_l nf $cascode_nf guard 0
        lappend cascode $x
    }
}
# tail_drain under the sources, tail over the drains
rect metal2 -12.2 [expr {$yc - 4.7}] -1.0 [expr {$yc - 0.3}]
rect metal2 1.0 [expr {$yc - 4.7}] 12.2 [expr {$yc - 0.3}]
rect metal2 -12.2 [expr {$yc + 0.3}] 12.2 [expr {$yc + 4.7}]
rect via2 -12.1 [expr {$yc + 0.4}] 12.1 [expr {$yc + 4.6}]
foreach x $cascode {
    foreach column [list [expr {$x - 0.48}] [expr {$x + 0.48}]] {
        via1 [expr {$column - 0.13}] [expr {$yc - 4.6}] [expr {$column + 0.13}] [expr {$yc - 0.4}]
    }
    if {abs($x) > 11.0} {
        via1 [expr {$x - 0.13}] [expr {$yc - 4.6}] [expr {$x + 0.13}] [expr {$yc - 0.4}]
        tie_dummy $x $yc $half
    } else {
        via1 [expr {$x - 0.13}] [expr {$yc + 0.4}] [expr {$x + 0.13}] [expr {$yc + 4.6}]
    }
}
# Mcin, sources to diode_drain and drain to mirror, all taken down
foreach column {-0.48 0 0.48} {
    via1 [expr {$column - 0.13}] [expr {$yc - 4.6}] [expr {$column + 0.13}] [expr {$yc - 0.4}]
}
tapring psc -13.085 [expr {$yc - $half - 0.94}] 13.085 [expr {$yc + $half + 0.94}] 0.34

# cascode gate straps and bands
set strap_top [list [expr {$yc + $half + 0.16}] [expr {$yc + $half + 0.39}]]
set strap_bottom [list [expr {$yc - $half - 0.39}] [expr {$yc - $half - 0.16}]]
rect metal1 -10.465 [lindex $strap_top 0] 10.945 [lindex $strap_top 1]
rect metal1 -10.945 [lindex $strap_bottom 0] 10.465 [lindex $strap_bottom 1]
rect metal2 -13.4 [expr {$yc + $half + 0.16}] 13.4 [expr {$yc + $half + 0.45}]
rect metal2 -13.4 [expr {$yc - $half - 0.45}] -1.0 [expr {$yc - $half - 0.16}]
rect metal2 1.0 [expr {$yc - $half - 0.45}] 13.4 [expr {$yc - $half - 0.16}]
foreach x {-9.6 -5.76 -1.92 1.92 5.76 9.6} {
    via1 [expr {$x - 0.2}] [expr {$yc + $half + 0.16}] [expr {$x + 0.2}] [expr {$yc + $half + 0.45}] x
    via1 [expr {$x - 0.2}] [expr {$yc - $half - 0.45}] [expr {$x + 0.2}] [expr {$yc - $half - 0.16}] x
}
foreach side {-1 1} {
    set x1 [expr {$side * 12.9}]
    set x2 [expr {$side * 13.4}]
    rect metal2 $x1 [expr {$yc - $half - 0.45}] $x2 [expr {$yc + $half + 0.45}]
}

# tail mirror, diode at the centre
set half [expr {$tail_w / 2.0}]
set tail [unitrow tail_unit tail_ sky130_fd_pr__nfet_01v8 23 1.28 0 $yt \
    w $tail_w l $tail_l nf $tail_nf guard 0]
set outer [expr {[lindex $tail end] + 1.725}]
# VSS under the sources, tail_drain over the drains, split at the centre for
# the diode's drain
rect metal2 [expr {-$outer}] [expr {$yt - 1.9}] $outer [expr {$yt - 0.3}]
rect metal2 -13.1 [expr {$yt + 0.3}] -1.0 [expr {$yt + 1.9}]
rect metal2 1.0 [expr {$yt + 0.3}] 13.1 [expr {$yt + 1.9}]
tail_row $tail $yt $half 11
tapring psc [expr {-$outer}] [expr {$yt - $half - 0.94}] $outer [expr {$yt + $half + 0.94}] 0.34
foreach side {-1 1} {
    set x1 [expr {$side * $outer}]
    set x2 [expr {$side * ($outer - 0.34)}]
    via1 [expr {min($x1, $x2)}] [expr {$yt - 1.8}] [expr {max($x1, $x2)}] [expr {$yt - 0.4}]
    # ring to the block's guard ring
    rect metal1 $x1 [expr {$yt - $half - 0.9}] [expr {$side * ($edge - 0.6)}] [expr {$yt - $half - 0.3}]
}

# tail_drain from the tail row up to the cascode row, over the centre
rect metal3 -12.2 [expr {$yt + 0.3}] 12.2 [expr {$yc - 0.3}]
foreach side {-1 1} {
    set x1 [expr {$side * 1.1}]
    set x2 [expr {$side * 12.1}]
    rect via2 $x1 [expr {$yt + 0.4}] $x2 [expr {$yt + 1.8}]
    rect via2 $x1 [expr {$yc - 4.6}] $x2 [expr {$yc - 0.4}]
}

# diode_drain from Mcin's sources down to the diode's drain
via1 -0.13 [expr {$yt + 0.4}] 0.13 [expr {$yt + 1.8}]
rect metal2 -0.61 [expr {$yt + 0.3}] 0.61 [expr {$yt + 1.9}]
foreach side {-1 1} {
    set x1 [expr {$side * 0.35}]
    set x2 [expr {$side * 0.61}]
    rect metal2 $x1 [expr {$yt + 0.3}] $x2 [expr {$yc - 0.37}]
}

# mirror from Mcin's drain down to the tail gate strap
rect metal2 -0.2 [expr {$yt + $half + 0.16}] 0.2 [expr {$yc - 0.37}]
via1 -0.145 [expr {$yt + $half + 0.16}] 0.145 [expr {$yt + $half + 0.45}] x

# R1 and R2, joined at the top by the cascode
place r1 sky130_fd_pr__res_high_po_1p41 R1 $x_r1 $yb {} \
    w [lindex $r1_r 0] l [lindex $r1_r 1] guard 0
place r2 sky130_fd_pr__res_high_po_1p41 R2 $x_r2 $yb {} \
    w [lindex $r2_r 0] l [lindex $r2_r 1] guard 0
foreach x [list $x_r1 $x_r2] {
    via1 [expr {$x - 0.13}] [expr {$yb + 2.7}] [expr {$x + 0.13}] [expr {$yb + 4.0}]
}
rect metal2 [expr {$x_r1 - 0.2}] [expr {$yb + 3.1}] -12.9 [expr {$yb + 3.6}]

# sleep pull-downs below them
set ys 6.0
place pull sky130_fd_pr__nfet_01v8 Mpull_bias [expr {$x_r1 - 0.22}] $ys {} \
    w $pull_w l $pull_l nf $pull_nf guard 0 botc 0
place pull sky130_fd_pr__nfet_01v8 Mpull_mirror [expr {$x_r2 - 0.22}] $ys {} \
    w $pull_w l $pull_l nf $pull_nf guard 0 botc 0
foreach x [list $x_r1 $x_r2] {
    set column [expr {$x - 0.44}]
    rect metal1 [expr {$column - 0.115}] [expr {$yt - $half - 0.9}] [expr {$column + 0.115}] [expr {$ys - 0.6}]
    via1 [expr {$x - 0.13}] [expr {$ys - 0.6}] [expr {$x + 0.13}] [expr {$ys + 0.3}]
}

# mirror from R2 and Mpull_mirror to the tail gates
via1 [expr {$x_r2 - 0.13}] [expr {$yb - 4.0}] [expr {$x_r2 + 0.13}] [expr {$yb - 2.7}]
rect metal2 [expr {$x_r2 - 0.2}] [expr {$ys - 0.63}] [expr {$x_r2 + 0.2}] [expr {$yb - 2.7}]
rect metal2 [expr {$x_r2 - 0.2}] [expr {$yt + $half + 0.16}] -12.9 [expr {$yt + $half + 0.45}]
via1 -13.2 [expr {$yt + $half + 0.16}] -12.9 [expr {$yt + $half + 0.45}] x

# IBUF: R1's far end and Mpull_bias down to the bus under the tail row, and
# the bus out to the bias resistors
via1 [expr {$x_r1 - 0.13}] [expr {$yb - 4.0}] [expr {$x_r1 + 0.13}] [expr {$yb - 2.7}]
rect metal2 [expr {$x_r1 - 0.2}] 1.2 [expr {$x_r1 + 0.2}] [expr {$yb - 2.7}]
rect via2 [expr {$x_r1 - 0.2}] 1.25 [expr {$x_r1 + 0.2}] 1.65
rect metal3 [expr {-$x_bias - 0.2}] 1.2 [expr {$x_bias + 0.2}] 1.7
rect metal3 -5.2 0 -4.6 1.7
foreach side {-1 1} {
    set x1 [expr {$side * ($x_bias - 0.2)}]
    set x2 [expr {$side * ($x_bias + 0.2)}]
    rect via2 [expr {min($x1, $x2)}] 1.25 [expr {max($x1, $x2)}] 1.65
    rect metal2 [expr {min($x1, $x2)}] 1.2 [expr {max($x1, $x2)}] [expr {$yr - 3.6}]
}

# ENB to both pull-down gates
set x_enb [expr {($x_r1 + $x_r2) / 2.0 - 0.22}]
rect metal1 [expr {$x_r1 - 0.365}] [expr {$ys + 0.505}] [expr {$x_r2 - 0.075}] [expr {$ys + 0.735}]
via1 [expr {$x_enb - 0.15}] [expr {$ys + 0.505}] [expr {$x_enb + 0.15}] [expr {$ys + 0.795}] x
rect metal2 [expr {$x_enb - 0.2}] 0 [expr {$x_enb + 0.2}] [expr {$ys + 0.795}]

# stub for EN, which nothing in the buffer uses
rect metal2 2.0 0 2.4 1.0

# coupling capacitors and bias resistors, mirrored
foreach side {-1 1} plate {p n} {
    set xc [expr {$side * $x_cap}]
    # the bottom plate's contact strip faces outward
    place coupling sky130_fd_pr__cap_mim_m3_1 Ccouple_$plate $xc $yp \
        [expr {$side < 0 ? {sideways} : {}}] w $cap_w l $cap_w
    place bias sky130_fd_pr__res_high_po_0p35 Rbias_$plate [expr {$side * $x_bias}] $yr {} \
        w [lindex $bias_r 0] l [lindex $bias_r 1] guard 0

    # top plate to the gate bar
    set x_tab [expr {$xc - $side * ($cap_w / 2.0 + 0.43)}]
    set x_via [expr {$side * ($x_gate + 0.45)}]
    set x_end [expr {$side * ($x_gate - 0.15)}]
    rect metal4 $x_tab [expr {$yp - 0.5}] $x_end [expr {$yp + 0.5}]
    rect metal3 $x_via [expr {$yp - 0.5}] $x_end [expr {$yp + 0.5}]
    vias {via2 via3} [expr {min($x_via, $x_end) + 0.05}] [expr {$yp - 0.4}] \
        [expr {max($x_via, $x_end) - 0.05}] [expr {$yp + 0.4}]

    # gate bar and the wire under the capacitor to the bias resistor
    set x1 [expr {$side * $x_gate}]
    set x2 [expr {$side * ($x_gate + 0.4)}]
    rect metal2 $x1 [lindex $bottom_far 0] $x2 [lindex $top_near 1]
    rect metal2 [expr {$side * ($x_bias + 0.2)}] [expr {$yp + 3.9}] $x1 [expr {$yp + 4.3}]
    set x1 [expr {$side * ($x_bias - 0.13)}]
    set x2 [expr {$side * ($x_bias + 0.13)}]
    via1 [expr {min($x1, $x2)}] [expr {$yp + 3.9}] [expr {max($x1, $x2)}] [expr {$yp + 4.3}]
    via1 [expr {min($x1, $x2)}] [expr {$yr - 4.4}] [expr {max($x1, $x2)}] [expr {$yr - 3.6}]

    # bottom plate out to the port
    set x1 [expr {$side * ($x_cap + $cap_w / 2.0 + 0.93)}]
    rect metal3 $x1 [expr {$yp - 1.0}] [expr {$side * $edge}] [expr {$yp + 1.0}]
}

# loads between dummy strips tied to VDD
foreach x {-14 -7 0 7 14} name {Rdummy_a Rload_p Rdummy_b Rload_n Rdummy_c} {
    place load sky130_fd_pr__res_high_po_5p73 $name $x $yl {} \
        w [lindex $load_r 0] l [lindex $load_r 1] guard 0
    via1 [expr {$x - 2.6}] [expr {$yl + 3.0}] [expr {$x + 2.6}] [expr {$yl + 4.6}]
    if {[string match Rdummy* $name]} {
        rect metal1 [expr {$x - 2.845}] [expr {$yl - 4.82}] [expr {$x + 2.845}] [expr {$yl + 4.82}]
    }
}
rect metal2 -16.9 [expr {$yl + 3.0}] 16.9 [expr {$yl + 4.6}]

# outputs from the drain tracks up to the loads and the top edge
foreach side {-1 1} {
    set x1 [expr {$side * $x_out}]
    set x2 [expr {$side * ($x_out + 0.6)}]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    rect metal3 $xa [lindex $high 0] $xb [expr {$yl - 3.0}]
    via1 $xa [expr {$yl - 4.6}] $xb [expr {$yl - 3.9}]
    rect via2 $xa [expr {$yl - 4.6}] $xb [expr {$yl - 3.9}]
    rect via3 $xa [expr {$yl - 3.6}] $xb [expr {$yl - 3.0}]
    rect metal4 $xa [expr {$yl - 3.6}] $xb $top
}

# guard ring at VSS
tapring psc [expr {-$edge}] 0 $edge $top 0.6

# ports, in the schematic's order
set index 0
foreach {net layer x1 y1 x2 y2} [list \
        VDD metal2 -1 [expr {$yl + 3.0}] 1 [expr {$yl + 4.6}] \
        VSS metal1 -1 0 1 0.6 \
        TP metal3 [expr {-$edge}] [expr {$yp - 1.0}] [expr {-$edge + 0.6}] [expr {$yp + 1.0}] \
        TN metal3 [expr {$edge - 0.6}] [expr {$yp - 1.0}] $edge [expr {$yp + 1.0}] \
        IBUF metal3 -5.2 0 -4.6 0.6 \
        EN metal2 2.0 0 2.4 0.6 \
        ENB metal2 [expr {$x_enb - 0.2}] 0 [expr {$x_enb + 0.2}] 0.6 \
        LOP metal4 [expr {-$x_out - 0.6}] [expr {$top - 0.6}] [expr {-$x_out}] $top \
        LON metal4 $x_out [expr {$top - 0.6}] [expr {$x_out + 0.6}] $top] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make [incr index]
}

select top cell
file mkdir build/layout
gds write build/layout/lo_buffer.gds
quit -noprompt
