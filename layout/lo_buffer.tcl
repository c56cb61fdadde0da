# snap internal, and every box given in microns with the um suffix
# axis of symmetry at x = 0, TP and LOP on the left

drc off
snap internal
load lo_buffer
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# sizes as in the schematic, w per finger and nf per placed unit
set pair_w 3.0   ;# Mpair_p and Mpair_n 4 units each (W 24, nf 8)
set pair_l 0.15
set pair_nf 2
set tail_w 4.0   ;# Mdiode one unit and Mtail 20 (W 160, nf 40)
set tail_l 0.35
set tail_nf 2
set pull_w 1.0
set pull_l 0.15
set pull_nf 1
set cap_w 7.0
set bias_r {0.35 8}
set load_r {5.73 5.6}
set shift_r {1.41 7}
set drain_r {0.69 9.5}

# floorplan
set yt 11.0      ;# tail row
set yp 18.5      ;# pair row
set yl 29.0      ;# load row
set yr [expr {$yp - 1.5}]   ;# bias resistors
set x_cap 13.2   ;# keeps the top plates' metal3 landings 1.34 um from the MIMs (capm.11)
set x_bias 18.5
set x_gate 7.0   ;# gate bars
set x_out 4.6    ;# output risers
set edge 21.0
set top 35.6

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

# pair
# ABBA BAAB about the axis, so each device is common centroid and the two
# are mirror images. A is Mpair_p (gate_p, LON), B is Mpair_n (gate_n, LOP)
# and D a dummy on the tail.
set order {D A B B A D B A A B D}
set pair [unitrow pair_unit pair_ sky130_fd_pr__nfet_01v8_lvt 11 0.96 0 $yp \
    w $pair_w l $pair_l nf $pair_nf guard 0]
set half [expr {$pair_w / 2.0}]
set low [list [expr {$yp + 0.1}] [expr {$yp + 0.6}]]
set high [list [expr {$yp + 0.95}] [expr {$yp + 1.45}]]
set top_near [list [expr {$yp + 2.2}] [expr {$yp + 2.65}]]
set top_far [list [expr {$yp + 3.25}] [expr {$yp + 3.7}]]
set bottom_near [list [expr {$yp - 2.65}] [expr {$yp - 2.2}]]
set bottom_far [list [expr {$yp - 3.7}] [expr {$yp - 3.25}]]

# bands by net and side: drain, top gate, bottom gate
set bands [dict create \
    A,left [list $low $top_near $bottom_far] \
    A,right [list $high $top_far $bottom_near] \
    B,left [list $high $top_far $bottom_near] \
    B,right [list $low $top_near $bottom_far]]

foreach x $pair device $order {
    set source [expr {$x - 0.48}]
    via1 [expr {$source - 0.13}] [expr {$yp - 1.35}] [expr {$source + 0.13}] [expr {$yp - 0.2}]
    if {$device eq "D"} {
        # dummy, gate and drain tied to the tail
        via1 [expr {$x - 0.13}] [expr {$yp - 1.35}] [expr {$x + 0.13}] [expr {$yp - 0.2}]
        rect metal1 [expr {$x - 0.115}] [expr {$yp + $half}] [expr {$x + 0.115}] [expr {$yp + $half + 0.16}]
        rect metal1 [expr {$x - 0.115}] [expr {$yp + $half + 0.16}] [expr {$x + 0.385}] [expr {$yp + $half + 0.39}]
        rect metal1 [expr {$x - 0.115}] [expr {$yp - $half - 0.16}] [expr {$x + 0.115}] [expr {$yp - $half}]
        rect metal1 [expr {$x - 0.385}] [expr {$yp - $half - 0.39}] [expr {$x + 0.115}] [expr {$yp - $half - 0.16}]
        continue
    }
    lassign [dict get $bands $device,[expr {$x < 0 ? "left" : "right"}]] drain gate_top gate_bottom
    rect metal2 [expr {$x - 0.2}] [expr {$yp + 0.1}] [expr {$x + 0.2}] [expr {$yp + 1.45}]
    via1 [expr {$x - 0.13}] [expr {$yp + 0.2}] [expr {$x + 0.13}] [expr {$yp + 1.35}]
    rect via2 [expr {$x - 0.2}] [expr {[lindex $drain 0] + 0.05}] [expr {$x + 0.2}] [expr {[lindex $drain 1] - 0.05}]
    rect metal1 [expr {$x + 0.095}] [expr {$yp + $half + 0.16}] [expr {$x + 0.385}] [lindex $gate_top 1]
    via1 [expr {$x + 0.095}] [lindex $gate_top 0] [expr {$x + 0.385}] [lindex $gate_top 1]
    rect metal1 [expr {$x - 0.385}] [lindex $gate_bottom 0] [expr {$x - 0.095}] [expr {$yp - $half - 0.16}]
    via1 [expr {$x - 0.385}] [lindex $gate_bottom 0] [expr {$x - 0.095}] [lindex $gate_bottom 1]
}
set source [expr {[lindex $pair end] + 0.48}]
via1 [expr {$source - 0.13}] [expr {$yp - 1.35}] [expr {$source + 0.13}] [expr {$yp - 0.2}]

# tail strap over the sources
rect metal2 -5.45 [expr {$yp - 1.45}] 5.45 [expr {$yp - 0.1}]
rect metal3 -5.45 [expr {$yp - 1.45}] 5.45 [expr {$yp - 0.8}]
rect via2 -5.35 [expr {$yp - 1.4}] 5.35 [expr {$yp - 0.85}]
netlabel tail metal3 0 [expr {$yp - 1.1}]

# drains: LOP high on the left and low on the right, LON the other way
set xg [expr {$x_gate + 0.4}]
swap metal3 metal4 via3 [list [expr {-$x_out - 0.6}] 4.2] [list -4.2 [expr {$x_out + 0.6}]] $high $low
# gates: gate_p leaves to the left and gate_n to the right, and each bridges once
swap metal2 metal3 via2 [list [expr {-$xg}] 4.4] [list -4.4 $xg] $top_near $top_far
swap metal2 metal3 via2 [list -4.4 $xg] [list [expr {-$xg}] 4.4] $bottom_near $bottom_far

# substrate taps at the row ends, tied down to the tail row's ring
foreach side {-1 1} {
    set x1 [expr {$side * 6.0}]
    set x2 [expr {$side * 6.34}]
    tap psc [expr {min($x1, $x2)}] [expr {$yp - $half}] [expr {max($x1, $x2)}] [expr {$yp + $half}]
    rect metal1 $x1 [expr {$yt + 2.6}] $x2 [expr {$yp - $half}]
}

# tail from the mirror up to the pair
foreach side {-1 1} {
    rect metal3 [expr {$side * 2.0}] [expr {$yt + 0.3}] [expr {$side * 3.5}] [expr {$yp - 0.8}]
}

# tail mirror, diode at the centre
set tail [unitrow tail_unit tail_ sky130_fd_pr__nfet_01v8 23 1.28 0 $yt \
    w $tail_w l $tail_l nf $tail_nf guard 0]
set half [expr {$tail_w / 2.0}]
set outer [expr {[lindex $tail end] + 1.725}]
rect metal2 -13.1 [expr {$yt + 0.3}] 13.1 [expr {$yt + 1.9}]
rect metal3 -13.1 [expr {$yt + 0.3}] 13.1 [expr {$yt + 1.9}]
rect via2 -13.0 [expr {$yt + 0.4}] 13.0 [expr {$yt + 1.8}]
# VSS under the sources, split at the centre for the diode's drain
rect metal2 [expr {-$outer}] [expr {$yt - 1.9}] -0.34 [expr {$yt - 0.3}]
rect metal2 0.34 [expr {$yt - 1.9}] $outer [expr {$yt - 0.3}]
tail_row $tail $yt $half 11
# diode, drain down to Rdrain
via1 -0.13 [expr {$yt - 1.8}] 0.13 [expr {$yt - 0.4}]
tapring psc [expr {-$outer}] [expr {$yt - $half - 0.94}] $outer [expr {$yt + $half + 0.94}] 0.34
foreach side {-1 1} {
    set x1 [expr {$side * $outer}]
    set x2 [expr {$side * ($outer - 0.34)}]
    via1 [expr {min($x1, $x2)}] [expr {$yt - 1.8}] [expr {max($x1, $x2)}] [expr {$yt - 0.4}]
    # ring to the block's guard ring
    rect metal1 $x1 [expr {$yt - $half - 0.9}] [expr {$side * ($edge - 0.6)}] [expr {$yt - $half - 0.3}]
}

# bias row: Rshift and Rdrain on the axis, pull-downs beside them
set yd 6.0
set ys 3.0
place rdrain sky130_fd_pr__res_high_po_0p69 Rdrain 0 $yd {{clockwise 90}} \
    w [lindex $drain_r 0] l [lindex $drain_r 1] guard 0
place rshift sky130_fd_pr__res_high_po_1p41 Rshift 0 $ys {{clockwise 90}} \
    w [lindex $shift_r 0] l [lindex $shift_r 1] guard 0
foreach side {-1 1} name {Mpull_bias Mpull_mirror} {
    place pull sky130_fd_pr__nfet_01v8 $name [expr {$side * 8.0}] $ys {} \
        w $pull_w l $pull_l nf $pull_nf guard 0 botc 0
}

# diode_drain from the diode to Rdrain's left end
rect metal2 -0.2 [expr {$yd - 0.2}] 0.2 [expr {$yt - 0.3}]
rect metal2 -6.1 [expr {$yd - 0.2}] 0.2 [expr {$yd + 0.2}]
via1 -6.1 [expr {$yd - 0.2}] -5.5 [expr {$yd + 0.2}] x

# mirror: Rshift, Rdrain, the tail gates and Mpull_mirror
rect metal1 5.0 $ys 5.4 $yd
via1 5.0 [expr {$yd - 0.2}] 5.4 [expr {$yd + 0.2}] x
rect metal2 5.0 [expr {$yd - 0.2}] 5.4 [expr {$yt - $half - 0.16}]
via1 5.0 [expr {$yt - $half - 0.45}] 5.4 [expr {$yt - $half - 0.16}] x
rect metal1 5.0 [expr {$ys - 0.25}] 7.895 [expr {$ys + 0.1}]

# IBUF: Rshift and Mpull_bias, down to its port and the bus to the bias resistors
rect metal1 -7.895 [expr {$ys - 0.25}] -5.0 [expr {$ys + 0.1}]
via1 -5.2 [expr {$ys - 0.55}] -4.6 [expr {$ys}] x
rect via2 -5.2 [expr {$ys - 0.55}] -4.6 [expr {$ys}]
rect metal3 -5.2 0 -4.6 $ys
rect metal3 [expr {-$x_bias - 0.2}] 1.2 [expr {$x_bias + 0.2}] 1.7
foreach side {-1 1} {
    set x1 [expr {$side * ($x_bias - 0.2)}]
    set x2 [expr {$side * ($x_bias + 0.2)}]
    rect via2 [expr {min($x1, $x2)}] 1.25 [expr {max($x1, $x2)}] 1.65
    rect metal2 [expr {min($x1, $x2)}] 1.2 [expr {max($x1, $x2)}] [expr {$yr - 4.5}]
}

# pull-down sources to VSS and gates to ENB
foreach side {-1 1} {
    set x1 [expr {$side * 8.105}]
    set x2 [expr {$side * 8.335}]
    rect metal1 [expr {min($x1, $x2)}] 0.6 [expr {max($x1, $x2)}] [expr {$ys - 0.6}]
    set x [expr {$side * 8.0}]
    rect metal1 [expr {$x - 0.145}] [expr {$ys + 0.5}] [expr {$x + 0.145}] [expr {$ys + 1.5}]
    via1 [expr {$x - 0.145}] [expr {$ys + 1.1}] [expr {$x + 0.145}] [expr {$ys + 1.5}]
}
rect metal2 -8.2 [expr {$ys + 1.1}] 8.2 [expr {$ys + 1.5}]
rect metal2 -0.2 0 0.2 [expr {$ys + 1.5}]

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
    set x_tab [expr {$xc - $side * 3.93}]
    set x_via [expr {$side * ($x_gate + 0.45)}]
    set x_end [expr {$side * ($x_gate - 0.15)}]
    rect metal4 $x_tab [expr {$yp - 0.5}] $x_end [expr {$yp + 0.5}]
    rect metal3 $x_via [expr {$yp - 0.5}] $x_end [expr {$yp + 0.5}]
    vias {via2 via3} [expr {min($x_via, $x_end) + 0.05}] [expr {$yp - 0.4}] \
        [expr {max($x_via, $x_end) - 0.05}] [expr {$yp + 0.4}]

    # gate bar and the wire under the capacitor to the bias resistor
    set x1 [expr {$side * $x_gate}]
    set x2 [expr {$side * ($x_gate + 0.4)}]
    rect metal2 $x1 [lindex $bottom_far 0] $x2 [expr {$yp + 4.3}]
    rect metal2 [expr {$side * ($x_bias + 0.2)}] [expr {$yp + 3.9}] $x1 [expr {$yp + 4.3}]
    set x1 [expr {$side * ($x_bias - 0.13)}]
    set x2 [expr {$side * ($x_bias + 0.13)}]
    via1 [expr {min($x1, $x2)}] [expr {$yp + 3.9}] [expr {max($x1, $x2)}] [expr {$yp + 4.3}]
    via1 [expr {min($x1, $x2)}] [expr {$yr - 5.5}] [expr {max($x1, $x2)}] [expr {$yr - 4.5}]

    # bottom plate out to the port
    set x1 [expr {$side * ($x_cap + 4.43)}]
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
        ENB metal2 -0.2 0 0.2 0.6 \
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
