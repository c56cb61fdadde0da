# snap internal, and every box given in microns with the um suffix
# axis of symmetry at x = 0, TP on the left

set BANK_HEIGHT 115
set TOP [expr {70 + $BANK_HEIGHT}]

drc off
snap internal
load lo_core
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# crossing tracks at y = 71
set TRACKS {VSS_L {-79 -77} VDD_L {-76 -74} EN {-72 -71.5} ENB {-71 -70.5}
            B2 {-70 -69.5} B1 {-69 -68.5} B0 {-68 -67.5} VDD_R {74 76} VSS_R {77 79}}

# pair
set yp 56.0
set pw 5.0
# 16 units of 2 x 5 um a device (W 160, nf 32) and a dummy at each end
set pair [unitrow pair_unit pair_ sky130_fd_pr__nfet_01v8 34 0.96 0 $yp w $pw l 0.15 nf 2 guard 0]
set pitch 0.96
set half [expr {$pw / 2.0}]
set tn_near [list [expr {$yp + 4.0}] [expr {$yp + 4.6}]]
set tp_far  [list [expr {$yp + 5.0}] [expr {$yp + 5.6}]]
set tp_near [list [expr {$yp - 4.6}] [expr {$yp - 4.0}]]
set tn_far  [list [expr {$yp - 5.6}] [expr {$yp - 5.0}]]
set last [lindex $pair end]
rect metal2 -26 [lindex $tp_far 0] 16.2 [lindex $tp_far 1]
rect metal2 -26 [lindex $tp_near 0] 16.2 [lindex $tp_near 1]
rect metal2 -16.2 [lindex $tn_near 0] 26 [lindex $tn_near 1]
rect metal2 -16.2 [lindex $tn_far 0] 26 [lindex $tn_far 1]
rect metal2 -18.1 [expr {$yp - 2.4}] 18.1 [expr {$yp - 0.4}]
# CS on metal3 kept low, clear of the drain strips
rect metal3 -16.3 [expr {$yp - 2.4}] 16.3 [expr {$yp - 1.2}]
rect via2 -16.3 [expr {$yp - 2.3}] 16.3 [expr {$yp - 1.3}]
# drain strips on metal3 and metal4, mirrored so that TP and TN see the same
# neighbours. TP runs high on the left and low on the right, and the two
# cross at the axis with TN on metal4.
set h1 [expr {$yp + 1.35}]
set h2 [expr {$yp + 2.45}]
set l1 [expr {$yp + 0.05}]
set l2 [expr {$yp + 1.05}]
rect metal3 -26 $h1 0.68 $h2
rect metal3 -0.68 $l1 0.68 $h2
rect metal3 -0.68 $l1 16.3 $l2
rect metal4 -26 $h1 -0.8 $h2
rect metal4 0.8 $l1 16.3 $l2
rect via3 -16.3 [expr {$h1 + 0.05}] -0.8 [expr {$h2 - 0.05}]
rect via3 0.8 [expr {$l1 + 0.05}] 16.3 [expr {$l2 - 0.05}]
rect metal3 -16.3 $l1 -0.98 $l2
rect metal3 0.98 $h1 26 $h2
rect metal4 -16.3 $l1 0.5 $l2
rect metal4 -0.5 $l1 0.5 $h2
rect metal4 -0.5 $h1 26 $h2
rect via3 -16.3 [expr {$l1 + 0.05}] -0.98 [expr {$l2 - 0.05}]
rect via3 0.98 [expr {$h1 + 0.05}] 16.3 [expr {$h2 - 0.05}]
for {set k 0} {$k < 34} {incr k} {
    set x [lindex $pair $k]
    set source [expr {$x - $pitch / 2.0}]
    via1 [expr {$source - 0.13}] [expr {$yp - 2.3}] [expr {$source + 0.13}] [expr {$yp - 0.5}]
    if {$k == 0 || $k == 33} {
        # dummy, gate and drain tied to CS
        via1 [expr {$x - 0.13}] [expr {$yp - 2.3}] [expr {$x + 0.13}] [expr {$yp - 0.5}]
        rect metal1 [expr {$x - 0.115}] [expr {$yp + $half}] [expr {$x + 0.115}] [expr {$yp + $half + 0.16}]
        rect metal1 [expr {$x - 0.115}] [expr {$yp + $half + 0.16}] [expr {$x + 0.385}] [expr {$yp + $half + 0.39}]
        rect metal1 [expr {$x - 0.115}] [expr {$yp - $half - 0.16}] [expr {$x + 0.115}] [expr {$yp - $half}]
        rect metal1 [expr {$x - 0.385}] [expr {$yp - $half - 0.39}] [expr {$x + 0.115}] [expr {$yp - $half - 0.16}]
        continue
    }
    # ABBA: A is Mpair_p (drain TP, gate TN), B is Mpair_n
    set a [expr {($k - 1) % 4 == 0 || ($k - 1) % 4 == 3}]
    rect metal2 [expr {$x - 0.2}] [expr {$yp + 0.05}] [expr {$x + 0.2}] [expr {$yp + 2.45}]
    via1 [expr {$x - 0.13}] [expr {$yp + 0.15}] [expr {$x + 0.13}] [expr {$yp + 2.35}]
    if {$a == ($x < 0)} {
        rect via2 [expr {$x - 0.2}] [expr {$h1 + 0.05}] [expr {$x + 0.2}] [expr {$h2 - 0.05}]
    } else {
        rect via2 [expr {$x - 0.2}] [expr {$l1 + 0.05}] [expr {$x + 0.2}] [expr {$l2 - 0.05}]
    }
    if {$a} {
        set top $tn_near
        set bottom $tn_far
    } else {
        set top $tp_far
        set bottom $tp_near
    }
    rect metal1 [expr {$x + 0.095}] [expr {$yp + $half + 0.16}] [expr {$x + 0.385}] [lindex $top 1]
    via1 [expr {$x + 0.095}] [lindex $top 0] [expr {$x + 0.385}] [lindex $top 1]
    rect metal1 [expr {$x - 0.385}] [lindex $bottom 0] [expr {$x - 0.095}] [expr {$yp - $half - 0.16}]
    via1 [expr {$x - 0.385}] [lindex $bottom 0] [expr {$x - 0.095}] [lindex $bottom 1]
}
set source [expr {$last + $pitch / 2.0}]
via1 [expr {$source - 0.13}] [expr {$yp - 2.3}] [expr {$source + 0.13}] [expr {$yp - 0.5}]

# pair pocket, tapped to CS and fenced by an n-well stripe
tap psc -17.5 [expr {$yp + $half + 0.6}] 17.5 [expr {$yp + $half + 0.94}] 0
tap psc -17.5 [expr {$yp - $half - 0.94}] 17.5 [expr {$yp - $half - 0.6}] 0
tapring psc -18.1 [expr {$yp - 7.0}] 18.1 [expr {$yp + 7.0}] 0.6
via1 -18.05 [expr {$yp - 2.3}] -17.55 [expr {$yp - 0.5}]
via1 17.55 [expr {$yp - 2.3}] 18.05 [expr {$yp - 0.5}]
# the stripe is 3 um wide so that the rebuilt p-well cannot bridge it
ring nwell -21.6 [expr {$yp - 10.5}] 21.6 [expr {$yp + 10.5}] 3.0
tap nsc -18 [expr {$yp - 9.5}] -15 [expr {$yp - 8.5}]
via1 -17.8 [expr {$yp - 9.35}] -15.2 [expr {$yp - 8.65}]
rect via2 -17.8 [expr {$yp - 9.3}] -15.2 [expr {$yp - 8.7}]
rect metal3 -76 [expr {$yp - 9.3}] -15.2 [expr {$yp - 8.7}]
rect via2 -76 [expr {$yp - 9.3}] -74 [expr {$yp - 8.7}]

# TP and TN straps from the pair to the bank
foreach {side x1 x2 xs1 xs2} {TP -26 -19 -26 -14 TN 19 26 14 26} {
    rect metal4 $x1 [expr {$yp - 5.6}] $x2 [expr {$yp + 5.6}]
    rect metal5 $xs1 [expr {$yp - 5.6}] $xs2 71
    rect via4 $x1 [expr {$yp - 5.6}] $x2 [expr {$yp + 5.6}]
    rect via3 $x1 [expr {$h1 + 0.05}] $x2 [expr {$h2 - 0.05}]
    if {$side eq "TP"} {
        set buses [list $tp_far $tp_near]
    } else {
        set buses [list $tn_near $tn_far]
    }
    foreach bus $buses { vias {via2 via3} $x1 [lindex $bus 0] $x2 [lindex $bus 1] }
}

# power-down switch, in a row of two-finger units like the tail
set ym 38.0
set mw 6.0
# 16 units of 2 x 6 um (W 192, nf 32)
set power [unitrow power_unit power_ sky130_fd_pr__nfet_01v8 16 0.96 0 $ym w $mw l 0.15 nf 2 guard 0]
set half [expr {$mw / 2.0}]
rect metal2 -7.6 [expr {$ym + 0.3}] 7.6 [expr {$ym + 2.9}]
rect metal2 -8.64 [expr {$ym - 2.9}] 8.64 [expr {$ym - 0.3}]
rect metal3 -7.6 [expr {$ym + 0.3}] 7.6 [expr {$ym + 2.9}]
rect metal3 -7.6 [expr {$ym - 2.9}] 7.6 [expr {$ym - 0.3}]
rect via2 -7.5 [expr {$ym + 0.4}] 7.5 [expr {$ym + 2.8}]
rect via2 -7.5 [expr {$ym - 2.8}] 7.5 [expr {$ym - 0.4}]
foreach x $power {
    via1 [expr {$x - 0.13}] [expr {$ym + 0.4}] [expr {$x + 0.13}] [expr {$ym + 2.8}]
    set source [expr {$x - 0.48}]
    via1 [expr {$source - 0.13}] [expr {$ym - 2.8}] [expr {$source + 0.13}] [expr {$ym - 0.4}]
}
set source [expr {[lindex $power end] + 0.48}]
via1 [expr {$source - 0.13}] [expr {$ym - 2.8}] [expr {$source + 0.13}] [expr {$ym - 0.4}]
rect metal1 -7.585 [expr {$ym + $half + 0.16}] 7.585 [expr {$ym + $half + 0.39}]
rect metal1 -7.585 [expr {$ym - $half - 0.39}] 7.585 [expr {$ym - $half - 0.16}]
tapring psc -8.64 [expr {$ym - $half - 0.94}] 8.64 [expr {$ym + $half + 0.94}] 0.34

# EN to both gate straps
foreach sign {1 -1} {
    set y1 [expr {$ym + $sign * ($half + 0.16)}]
    set y2 [expr {$ym + $sign * ($half + 0.45)}]
    via1 -7.4 [expr {min($y1, $y2)}] -7.11 [expr {max($y1, $y2)}] x
    set y3 [expr {$ym + $sign * ($half + 1.6)}]
    set y4 [expr {$ym + $sign * ($half + 1.0)}]
    rect metal2 -7.43 [expr {min($y1, $y3)}] -7.08 [expr {max($y1, $y3)}]
    rect metal2 -9.8 [expr {min($y3, $y4)}] -7.08 [expr {max($y3, $y4)}]
    rect via2 -9.8 [expr {min($y3, $y4)}] -9.2 [expr {max($y3, $y4)}]
}
rect metal3 -9.8 [expr {$ym - $half - 1.6}] -9.2 [expr {$ym + $half + 1.6}]
rect metal3 -72 [expr {$ym + $half + 1.0}] -9.2 [expr {$ym + $half + 1.6}]
rect via2 -72 [expr {$ym + $half + 1.0}] -71.5 [expr {$ym + $half + 1.6}]

# CS from the pair down to the switch
rect metal3 -7 [expr {$ym + 0.3}] 7 [expr {$yp - 1.2}]
netlabel CS metal3 0 [expr {($ym + $yp) / 2.0}]

# tail mirror, diode at the centre
set yt 26.0
set tw 4.0
# Mdiode and Mtail1 to Mtail30 as one unit of 2 x 4 um each, a dummy at each end
set tail [unitrow tail_unit tail_ sky130_fd_pr__nfet_01v8 33 1.28 0 $yt w $tw l 0.35 nf 2 guard 0]
set half [expr {$tw / 2.0}]
rect metal2 -22.205 [expr {$yt - 1.9}] 22.205 [expr {$yt - 0.3}]
rect metal2 -21.0 [expr {$yt + 0.3}] 21.0 [expr {$yt + 1.9}]
rect metal3 -21.0 [expr {$yt + 0.3}] 21.0 [expr {$yt + 1.9}]
rect via2 -20.9 [expr {$yt + 0.4}] 20.9 [expr {$yt + 1.8}]
rect via2 -20.9 [expr {$yt - 1.8}] 20.9 [expr {$yt - 0.4}]
tail_row $tail $yt $half 16 1
# diode, drain tied to both gate straps
set x [lindex $tail 16]
rect metal1 [expr {$x - 0.115}] [expr {$yt + $half}] [expr {$x + 0.115}] [expr {$yt + $half + 0.16}]
rect metal1 [expr {$x - 0.115}] [expr {$yt - $half - 0.16}] [expr {$x + 0.115}] [expr {$yt - $half}]
tapring psc -22.205 [expr {$yt - $half - 0.94}] 22.205 [expr {$yt + $half + 0.94}] 0.34

# the copies' halves joined over the diode as TGATE
set y1 [expr {$yt + $half + 0.16}]
set y2 [expr {$yt + $half + 0.45}]
via1 [expr {$x - 1.14}] $y1 [expr {$x - 0.85}] $y2 x
via1 [expr {$x + 0.85}] $y1 [expr {$x + 1.14}] $y2 x
rect metal2 [expr {$x - 1.17}] $y1 [expr {$x + 1.17}] $y2
via1 -22.205 [expr {$yt - 1.8}] -21.865 [expr {$yt - 0.4}]
via1 21.865 [expr {$yt - 1.8}] 22.205 [expr {$yt - 0.4}]

# TAIL from the mirror up to the switch
rect metal3 -7 [expr {$yt + 0.3}] 7 [expr {$ym - 0.3}]
netlabel TAIL metal3 0 [expr {($yt + $ym) / 2.0}]

# VSS bus from the mirror to both VSS tracks
rect metal3 -79 [expr {$yt - 1.9}] 79 [expr {$yt - 0.3}]
rect metal3 -79 [expr {$yt - 4.5}] -22.5 [expr {$yt - 0.3}]
rect metal3 22.5 [expr {$yt - 4.5}] 79 [expr {$yt - 0.3}]
rect via2 -79 [expr {$yt - 4.5}] -77 [expr {$yt - 0.3}]
rect via2 77 [expr {$yt - 4.5}] 79 [expr {$yt - 0.3}]
rect metal3 -80 0 -77 [expr {$yt - 0.3}]
rect metal3 77 0 80 [expr {$yt - 0.3}]

# switch row taps joined to the mirror taps
rect metal1 -8.64 [expr {$yt + $half + 0.6}] -8.3 [expr {$ym - 3.6}]
rect metal1 8.3 [expr {$yt + $half + 0.6}] 8.64 [expr {$ym - 3.6}]

# sleep switch, ITAIL to VSS
set ys 16.0
set xs 3.0
place sleep_fet sky130_fd_pr__nfet_01v8 sleep_0 $xs $ys {} w 1 l 0.15 nf 1 guard 0 ;# W 1, small to keep ITAIL light
tapring psc [expr {$xs - 1.305}] [expr {$ys - 1.49}] [expr {$xs + 1.305}] [expr {$ys + 1.49}] 0.34
rect metal1 [expr {$xs + 0.335}] [expr {$ys - 0.4}] [expr {$xs + 0.965}] [expr {$ys + 0.4}]
via1 [expr {$xs - 0.35}] [expr {$ys - 0.45}] [expr {$xs - 0.09}] [expr {$ys + 0.45}]
rect metal2 -0.15 [expr {$ys - 0.3}] [expr {$xs - 0.09}] [expr {$ys + 0.3}]
via1 [expr {$xs - 0.145}] [expr {$ys + 0.66}] [expr {$xs + 0.145}] [expr {$ys + 0.95}] x
# the bottom gate contact alone is under the minimum metal1 area
rect metal1 [expr {$xs - 0.16}] [expr {$ys - 0.95}] [expr {$xs + 0.16}] [expr {$ys - 0.66}]
rect metal2 [expr {$xs - 0.2}] [expr {$ys + 0.66}] [expr {$xs + 0.2}] [expr {$ys + 2.6}]
rect via2 [expr {$xs - 0.2}] [expr {$ys + 2.0}] [expr {$xs + 0.2}] [expr {$ys + 2.6}]
rect metal3 -71 [expr {$ys + 2.0}] [expr {$xs + 0.2}] [expr {$ys + 2.6}]
rect via2 -71 [expr {$ys + 2.0}] -70.5 [expr {$ys + 2.6}]
rect metal1 [expr {$xs + 0.965}] [expr {$ys + 1.49}] [expr {$xs + 1.305}] [expr {$yt - $half - 0.6}]

# ITAIL from the diode to its port
via1 -0.145 [expr {$yt - $half - 0.45}] 0.145 [expr {$yt - $half - 0.16}] x
rect metal2 -0.15 0 0.15 [expr {$yt - $half - 0.16}]

# bank and fixed capacitance
# the bank's sizes and helpers in a namespace of their own; it needs snap
# internal and BANK_HEIGHT from above
namespace eval bank {

# sizes, as in the schematic
variable fixed_unit 19.59   ;# four units a side, less lo_fine's open capacitance
variable bank_unit 12.55
variable switch_w {3.75 4 4}   ;# per finger
variable switch_nf {8 15 30}
variable return_w 0.35
variable return_l {14 7 3}
variable follow_w 8
variable follow_l 0.5
variable ground_w 0.42
variable ground_l 0.5
variable sink_w 0.42
variable sink_l 1
variable clear_w 0.42
variable clear_l 0.5
variable hold_n_w 0.42
variable hold_n_l 0.35
variable hold_p_w 1
variable hold_p_l 0.35

# crossing tracks
variable bus_x [dict create EN -71.75 ENB -70.75 B2 -69.75 B1 -68.75 B0 -67.75 \
    VSS -78 VDD -75]
variable bus_top [dict create]

proc hwire {layer x0 x1 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc via {layer x y {size 0}} {
    if {$size == 0} {
        set size [dict get {via1 0.32 via2 0.4} $layer]
    }
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}


# metal1 jumper under the other tracks, from a crossing track to x = -66.3
proc bus_tap {net y} {
    variable bus_x
    variable bus_top
    set x [dict get $bus_x $net]
    if {![dict exists $bus_top $net] || [dict get $bus_top $net] < $y + 0.5} {
        dict set bus_top $net [expr {$y + 0.5}]
    }
    via via1 $x $y
    hwire m1 $x -66.3 $y 0.3
    via via1 -66.3 $y
}

# MIM units, TP side left and TN side mirrored, in columns from x = 5. Each
# pair of columns turns its free top-plate edges to a 3 um gap, where met4
# tabs take via4 up to the strap's met5. A via4 painted over the MIM contact
# would replace it, and Magic then flags every unit.
proc cap_array {cell name width columns rows y_row0} {
    set cell_w [expr {$width + 1.86}]
    set cell_h [expr {$width + 0.4}]
    set pitch_y [expr {$cell_h + 1.5}]
    set gap 3.0
    foreach side {-1 1} plate {p n} {
        set unit 0
        set x_gap [expr {$side * (5.0 + $cell_w + $gap / 2.0)}]
        for {set row 0} {$row < $rows} {incr row} {
            set yc [expr {$y_row0 + $row * $pitch_y}]
            for {set column 0} {$column < $columns} {incr column} {
                incr unit
                set xc [expr {$side * (5.0 + $cell_w / 2.0 + $column * ($cell_w + $gap))}]
                set flip [expr {($side < 0) == ($column == 1)}]
                place $cell sky130_fd_pr__cap_mim_m3_1 ${name}_$plate$unit $xc $yc \
                    [expr {$flip ? {sideways} : {}}] w $width l $width
                set edge [expr {$xc + ($flip ? 1 : -1) * ($width / 2.0 + 0.43)}]
                rect m4 $edge [expr {$yc - $width / 2.0 + 0.5}] $x_gap [expr {$yc + $width / 2.0 - 0.5}]
            }
            rect via4 [expr {$x_gap - 0.8}] [expr {$yc - $width / 2.0 + 1.0}] \
                [expr {$x_gap + 0.8}] [expr {$yc + $width / 2.0 - 1.0}]
            rect m5 [expr {min($x_gap - 1.0, $side * 20.0 - 6.0)}] [expr {$yc - $width / 2.0 + 0.8}] \
                [expr {max($x_gap + 1.0, $side * 20.0 + 6.0)}] [expr {$yc + $width / 2.0 - 0.8}]
        }

        # bottom plates as one sheet
        set x_out [expr {$side * (5.0 + $columns * $cell_w + ($columns - 1) * $gap)}]
        rect m3 [expr {$side * 5.0}] [expr {$y_row0 - $cell_h / 2.0}] $x_out \
            [expr {$y_row0 + ($rows - 1) * $pitch_y + $cell_h / 2.0}]
    }
}

# one bit from yb up: switch on the axis with its fingers horizontal, return
# resistors below it, capacitors either side, bias row at the left
proc bank_bit {bit yb} {
    variable switch_w
    variable switch_nf
    variable bank_unit
    variable return_w
    variable return_l
    foreach var {follow ground sink clear hold_n hold_p} {
        variable ${var}_w
        variable ${var}_l
    }
    set fw [lindex $switch_w $bit]
    set nf [lindex $switch_nf $bit]
    set length [lindex $return_l $bit]
    set units [expr {1 << $bit}]

    # row lines
    set y_b [expr {$yb + 0.5}]
    set y_ret [expr {$yb + 1.5}]
    set y_vss [expr {$yb + 2.3}]
    set y_vdd [expr {$yb + 3.1}]
    set y_hold [expr {$yb + 3.9}]
    set y_stack [expr {$yb + 4.7}]
    set y_res [expr {$yb + 4.0}]
    set y_floor [expr {$yb + 5.2}]
    set y_gate [dict create B [expr {$yb + 15.5}] EN [expr {$yb + 16.3}] \
        ENB [expr {$yb + 17.1}] HOLD [expr {$yb + 17.9}]]

    # switch
    set half [expr {$nf * 0.24}]
    set y_sw [expr {$y_res + $half + 2.24}]
    place bank_switch$bit sky130_fd_pr__nfet_01v8 Mswitch$bit 0 $y_sw {{clockwise 90}} \
        w $fw l 0.15 nf $nf viagt 100 viagb 100
    set gate_x0 [expr {$fw / 2.0 + 0.16}]
    set gate_x1 [expr {$fw / 2.0 + 0.39}]
    set join_y [expr {$half + 0.57}]
    foreach side {-1 1} {
        rect m1 [expr {$side * $gate_x0}] [expr {$y_sw - $join_y - 0.1}] \
            [expr {$side * $gate_x1}] [expr {$y_sw + $join_y + 0.1}]
        hwire m1 [expr {-$gate_x1}] $gate_x1 [expr {$y_sw + $side * $join_y}] 0.2
    }
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set side [expr {$strip % 2 == 0 ? -1 : 1}]
        via via1 [expr {$side * 1.0}] [expr {$y_sw + ($nf / 2.0 - $strip) * 0.48}]
    }
    set y_exit [expr {$y_sw + $half + 1.435}]
    foreach side {-1 1} {
        set x [expr {$side * 1.0}]
        vwire m2 $x [expr {$y_res - 0.16}] [expr {$y_exit + 0.2}] 1.0
        via via2 $x $y_exit
        hwire m3 $x [expr {$side * 5.5}] $y_exit 0.5
        via via1 $x $y_res
        hwire m1 $x [expr {$side * 3.0}] $y_res 0.25
    }
    netlabel a_$bit metal3 -3.25 $y_exit
    netlabel b_$bit metal3 3.25 $y_exit

    # switch gate to B, this via1 its sole connection
    via via1 0 [expr {$y_sw - $join_y}]
    vwire m2 0 [expr {$y_sw - $join_y}] [expr {$y_sw - $join_y - 0.7}] 0.32
    via via2 0 [expr {$y_sw - $join_y - 0.7}]
    vwire m3 0 [expr {$y_sw - $join_y - 0.7}] $y_b 0.4
    via via2 0 $y_b
    hwire m2 -66.3 38.3 $y_b 0.3
    bus_tap B$bit $y_b

    # return resistors, far ends to RET with VDD one track above
    foreach side {-1 1} plate {a b} {
        set xr [expr {$side * (4.5 + $length / 2.0)}]
        place bank_return$bit sky130_fd_pr__res_high_po_0p35 Rreturn${bit}_$plate $xr $y_res \
            [expr {$side < 0 ? {{clockwise 90}} : {{clockwise 90} sideways}}] \
            w $return_w l $length viagl 100
        set x_far [expr {$xr + $side * ($length / 2.0 + 1.0)}]
        vwire m1 $x_far $y_res $y_ret 0.25
        via via1 $x_far $y_ret
        vwire m1 [expr {$side * ($fw / 2.0 + 0.785)}] [expr {$y_sw - $half}] \
            [expr {$y_res + 0.74}] 0.23
    }

    # lines to the bias row, both halves alike for the bottom plates' sake
    hwire m2 -66.3 38.3 $y_ret 0.3
    hwire m2 -66.3 38.3 $y_vdd 0.3
    hwire m1 -38.3 38.3 [expr {$y_res + 0.74}] 0.23
    vwire m1 -38.3 $y_vss [expr {$y_res + 0.74}] 0.23
    via via1 -38.3 $y_vss

    # capacitors
    set columns [expr {$units == 1 ? 1 : 2}]
    set rows [expr {$units == 4 ? 2 : 1}]
    set y_row0 [expr {$y_sw - ($rows - 1) * ($bank_unit + 1.9) / 2.0}]
    cap_array bank_cap Cbank$bit $bank_unit $columns $rows $y_row0

    # bias row, devices on one floor: cell kind w l gate left right ring
    set row [list \
        Mclear$bit clear nfet $clear_w $clear_l ENB RET VSS VSS \
        Msink$bit sink nfet $sink_w $sink_l EN RET VSS VSS \
        Mground$bit ground nfet $ground_w $ground_l B RET VSS VSS \
        Mfollow$bit follow nfet $follow_w $follow_l HOLD VDD RET VSS \
        Mhold${bit}_n1 hold_n nfet $hold_n_w $hold_n_l B HOLD VSS VSS \
        Mhold${bit}_n2 hold_n nfet $hold_n_w $hold_n_l ENB HOLD VSS VSS \
        Mhold${bit}_p1 hold_p pfet $hold_p_w $hold_p_l B VDD STACK VDD \
        Mhold${bit}_p2 hold_p pfet $hold_p_w $hold_p_l ENB STACK HOLD VDD]
    set y_low [dict create RET $y_ret VSS $y_vss VDD $y_vdd HOLD $y_hold STACK $y_stack]
    set x -66.0
    set last nfet
    set span [dict create]
    foreach {name cell kind w l gate left right ring} $row {
        if {$kind eq "pfet"} {
            set half_x 1.155
            if {$last eq "nfet"} { set x [expr {$x + 0.6}] }
        } else {
            set half_x [expr {$l / 2.0 + 0.98}]
        }
        set cx [expr {$x + $half_x}]
        set y_dev [expr {$y_floor + $w / 2.0 + ($kind eq "pfet" ? 0.92 : 0.895)}]
        place bias_$cell sky130_fd_pr__${kind}_01v8 $name $cx $y_dev {} \
            w $w l $l nf 1 botc 0 viagl 100
        set shift [expr {$kind eq "pfet" ? 0.18 : 0.155}]
        set pad [expr {$kind eq "pfet" ? 0.14 : 0.12}]
        set strip_x [expr {$l / 2.0 + 0.145}]
        set strip_y [expr {$y_dev - $shift - $w / 2.0 + 0.05}]
        foreach sx [list [expr {-$strip_x}] $strip_x] net [list $left $right] {
            set y_net [dict get $y_low $net]
            vwire m1 [expr {$cx + $sx}] $strip_y $y_net 0.23
            via via1 [expr {$cx + $sx}] $y_net
            dict lappend span $net [expr {$cx + $sx}]
        }
        set ring_x [expr {$cx - $l / 2.0 - 0.715}]
        set y_net [dict get $y_low $ring]
        vwire m1 $ring_x [expr {$y_dev - $w / 2.0 - 0.5}] $y_net 0.23
        via via1 $ring_x $y_net
        set y_net [dict get $y_gate $gate]
        vwire m1 $cx [expr {$y_dev + $w / 2.0 + $pad}] $y_net 0.23
        via via1 $cx $y_net
        dict lappend span G$gate $cx
        if {$cell eq "ground"} { set x_b [expr {$cx + $half_x + 0.3}] }
        if {$cell eq "follow"} { set x_hold [expr {$cx + $half_x + 0.3}] }
        set x [expr {$cx + $half_x + 0.6}]
        set last $kind
    }
    rect nwell [expr {$x - 5.82}] $y_floor [expr {$x - 0.6}] [expr {$y_floor + 2.84}]

    # bias tracks
    set xs [dict get $span STACK]
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] \
        $y_stack 0.3
    set xs [dict get $span HOLD]
    hwire m2 [expr {$x_hold - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y_hold 0.3
    hwire m2 -66.3 -38.14 $y_vss 0.3
    foreach net {EN ENB} {
        set xs [dict get $span G$net]
        hwire m2 -66.3 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [dict get $y_gate $net] 0.3
    }
    set xs [dict get $span GB]
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] \
        [dict get $y_gate B] 0.3
    hwire m2 [expr {[dict get $span GHOLD] - 0.16}] [expr {$x_hold + 0.16}] [dict get $y_gate HOLD] 0.3
    foreach {x_jump y0 y1} [list $x_hold $y_hold [dict get $y_gate HOLD] $x_b $y_b [dict get $y_gate B]] {
        vwire m1 $x_jump $y0 $y1 0.23
        via via1 $x_jump $y0
        via via1 $x_jump $y1
    }
    bus_tap EN [dict get $y_gate EN]
    bus_tap ENB [dict get $y_gate ENB]
    bus_tap VSS $y_vss
    bus_tap VDD $y_vdd
}

# bits
bank_bit 0 72.0
bank_bit 1 91.0
bank_bit 2 110.0

# fixed capacitance, bottom plates to both VSS tracks
set y0 [expr {139.0 + ($fixed_unit + 0.4) / 2.0}]
set x_plate [expr {5.0 + 2 * ($fixed_unit + 1.86) + 3.0 - 1.0}]
cap_array fixed_cap Cfixed $fixed_unit 2 2 $y0
foreach side {-1 1} {
    foreach row {0 1} {
        set y [expr {$y0 + $row * ($fixed_unit + 1.9)}]
        hwire m3 [expr {$side * 78.0}] [expr {$side * $x_plate}] $y 2.0
        via via2 [expr {$side * 78.0}] $y 1.6
    }
}
dict set bus_top VSS [expr {$y0 + $fixed_unit + 2.9}]

# TP and TN straps
if {$::BANK_HEIGHT < 115} { error "region B reaches y = 183.8 and needs BANK_HEIGHT 115" }
rect m5 -26 69 -14 [expr {70.0 + $::BANK_HEIGHT}]
rect m5 14 69 26 [expr {70.0 + $::BANK_HEIGHT}]

# crossing tracks
dict for {net x} $bus_x {
    set top [expr {[dict exists $bus_top $net] ? [dict get $bus_top $net] : 72.0}]
    vwire m2 $x 69 $top [expr {$net in {VSS VDD} ? 2.0 : 0.5}]
}
vwire m2 78 69 [dict get $bus_top VSS] 2.0
vwire m2 75 69 72 2.0
}

# tail filter below the mirror's right half, ITAIL and TGATE on two tracks
set y_itail 20.55
set y_tgate 21.55
rect metal2 -0.15 $y_itail 25.26 [expr {$y_itail + 0.3}]
rect metal2 10.355 $y_tgate 46.4 [expr {$y_tgate + 0.3}]
via1 18.855 [expr {$yt - $half - 0.45}] 19.145 [expr {$yt - $half - 0.16}] x
rect metal2 18.855 $y_tgate 19.145 [expr {$yt - $half - 0.16}]

# filter capacitor, gate on TGATE, the rest on VSS
place filter_cap sky130_fd_pr__nfet_01v8 Mfiltercap 10.5 14.0 {} w 6 l 6 nf 1 viagl 100 viagr 100
rect metal1 6.7 13.5 7.47 14.5
rect metal1 13.53 13.5 14.3 14.5
rect metal1 6.67 17.7 6.9 23.1
rect metal1 10.355 17.39 10.645 $y_tgate
via1 10.355 $y_tgate 10.645 [expr {$y_tgate + 0.3}]

# bypass pair, gates from below
place bypass_n sky130_fd_pr__nfet_01v8 Mbypass_n 17.5 15.0 {} w 1.5 l 0.15 nf 1 topc 0 viagl 100
rect metal1 17.165 15.9 17.395 $y_itail
via1 17.135 $y_itail 17.395 [expr {$y_itail + 0.3}]
rect metal1 17.605 15.9 17.835 $y_tgate
via1 17.605 $y_tgate 17.865 [expr {$y_tgate + 0.3}]
rect metal1 16.595 16.3 16.825 23.1
place bypass_p sky130_fd_pr__pfet_01v8_lvt Mbypass_p 22.5 15.0 {} w 4 l 0.35 nf 1 topc 0
rect metal1 22.065 17.1 22.295 $y_itail
via1 22.035 $y_itail 22.295 [expr {$y_itail + 0.3}]
rect metal1 22.705 17.1 22.935 $y_tgate
via1 22.705 $y_tgate 22.965 [expr {$y_tgate + 0.3}]

# filter, gate to the VSS bus, its n-well joined to Mbypass_p's and tied to VDD below
place filter sky130_fd_pr__pfet_01v8 Mfilter 35.7 17.5 {} w 0.42 l 20 nf 1 viagb 100
rect nwell 23.5 16.195 24.9 18.805
rect metal1 25.0 17.29 25.67 17.71
rect metal1 25.0 17.29 25.26 $y_itail
via1 25.0 $y_itail 25.26 [expr {$y_itail + 0.3}]
rect metal1 45.73 17.29 46.4 17.71
rect metal1 46.14 17.29 46.4 $y_tgate
via1 46.14 $y_tgate 46.4 [expr {$y_tgate + 0.3}]
rect metal1 35.555 18.1 35.845 22.7
via1 35.5 22.3 35.9 22.7
rect via2 35.5 22.3 35.9 22.7
rect metal1 35.55 5.5 35.85 16.5
netlabel TGATE metal2 30.0 [expr {$y_tgate + 0.15}]

# SETTLEB and SETTLE tracks to the bypass gates, fed from the timing block above the VSS bus
set y_settle 12.35
set y_settleb 11.35
rect metal2 22.345 $y_settleb 52.81 [expr {$y_settleb + 0.3}]
rect metal1 22.345 $y_settleb 22.655 12.975
via1 22.345 $y_settleb 22.655 [expr {$y_settleb + 0.3}]
rect metal2 17.355 $y_settle 55.78 [expr {$y_settle + 0.3}]
rect metal1 17.355 $y_settle 17.645 14.245
via1 17.355 $y_settle 17.645 [expr {$y_settle + 0.3}]
netlabel SETTLEB metal2 40.0 [expr {$y_settleb + 0.15}]
netlabel SETTLE metal2 40.0 [expr {$y_settle + 0.15}]

# ENB on from the sleep gate's track, up the right of the delay capacitor
rect metal3 [expr {$xs + 0.2}] [expr {$ys + 2.0}] 69.9 [expr {$ys + 2.6}]
rect via2 69.5 [expr {$ys + 2.1}] 69.9 [expr {$ys + 2.5}]
set y_enb 31.2
rect metal2 69.5 [expr {$ys + 2.0}] 69.9 [expr {$y_enb + 0.3}]

# bypass timing, its n row above the VSS bus and its p row under a VDD rail
set y_n 29.0
set y_p 36.2
set y_vdd 39.2
set y_vss_via 24.95
set y_timer 31.85
set y_mirror 32.4
set y_bypass 33.1
set y_schmitt_p 38.2
set y_schmitt_n 26.9
rect metal1 28.5 $y_vdd 76.0 [expr {$y_vdd + 0.5}]
via1 74.0 $y_vdd 76.0 [expr {$y_vdd + 0.5}]
rect nwell 28.3 [expr {$y_p - 1.7}] 56.2 [expr {$y_p + 1.7}]

# each device's ring bar (left edge, right edge, half height), its source's tie to that bar
# (x1 y1 x2 y2) and the inner edge of its gate contact, from the kit's generated cells
set TIMING_CELLS {
    timing_lvtp  {bar {-1.33 -1.1 1.38} tie {-1.33 0.1 -0.53 0.5} gate -0.775}
    timing_p1    {bar {-1.005 -0.775 1.13} tie {-1.0 0.1 -0.205 0.5} gate -0.525}
    timing_p042  {bar {-1.005 -0.775 0.84} tie {} gate -0.235}
    timing_plong {bar {-2.83 -2.6 0.84} tie {-2.83 0.0 -2.03 0.39} gate -0.235}
    timing_n035  {bar {-1.005 -0.775 0.815} tie {-1.0 -0.35 -0.205 0.0} gate 0.215}
    timing_n2    {bar {-0.905 -0.675 1.605} tie {-0.9 -0.35 -0.105 0.0} gate 1.005}
    timing_n015  {bar {-0.905 -0.675 0.815} tie {-0.9 -0.35 -0.105 0.0} gate 0.215}
}

# a timing device with its ring bar taken to the VDD rail or the VSS bus, and with tie its
# source joined to the bar
proc timing_fet {cell kind name x y tie args} {
    set cells [dict get $::TIMING_CELLS $cell]
    lassign [dict get $cells bar] bar1 bar2 half
    if {[string match *pfet* $kind]} {
        place $cell $kind $name $x $y {} {*}$args topc 0 viagl 100
        to_vdd [expr {$x + $bar1}] [expr {$x + $bar2}] [expr {$y + $half}]
    } else {
        place $cell $kind $name $x $y {} {*}$args botc 0 viagl 100
        to_vss [expr {$x + $bar1}] [expr {$x + $bar2}] [expr {$y - $half}]
    }
    if {$tie} {
        lassign [dict get $cells tie] x1 y1 x2 y2
        rect metal1 [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }
}

# the p and n gates of one column joined through the channel
proc timing_gates {x pcell ncell} {
    set top [expr {$::y_p + [dict get $::TIMING_CELLS $pcell gate]}]
    set bottom [expr {$::y_n + [dict get $::TIMING_CELLS $ncell gate]}]
    rect metal1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] $top
}

# ring bars to the VDD rail or down to the VSS bus
proc to_vdd {x1 x2 y} {
    rect metal1 $x1 $y $x2 [expr {$::y_vdd + 0.5}]
}
proc to_vss {x1 x2 y} {
    rect metal1 $x1 $::y_vss_via $x2 $y
    set xc [expr {($x1 + $x2) / 2.0}]
    via1 [expr {$xc - 0.2}] $::y_vss_via [expr {$xc + 0.2}] [expr {$::y_vss_via + 0.4}]
    rect via2 [expr {$xc - 0.2}] $::y_vss_via [expr {$xc + 0.2}] [expr {$::y_vss_via + 0.4}]
}

# via1 onto a horizontal metal2 track at y, centred on a metal1 line at x
proc track_via {x y} {
    via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.3}]
}

# copy of the diode current and its mirror
set x 30.0
timing_fet timing_lvtp sky130_fd_pr__pfet_01v8_lvt Mmirror $x $y_p 1 w 1.5 l 1 nf 1
timing_fet timing_n035 sky130_fd_pr__nfet_01v8 Mcopy $x $y_n 1 w 0.42 l 0.35 nf 1
rect metal1 [expr {$x + 0.53}] [expr {$y_p - 0.57}] [expr {$x + 1.13}] [expr {$y_p - 0.34}]
rect metal1 [expr {$x + 0.48}] [expr {$y_p - 1.005}] [expr {$x + 1.13}] [expr {$y_p - 0.775}]
rect metal1 [expr {$x + 0.205}] [expr {$y_n - 0.365}] [expr {$x + 1.13}] [expr {$y_n - 0.135}]
rect metal1 [expr {$x + 0.9}] [expr {$y_n - 0.365}] [expr {$x + 1.13}] [expr {$y_p - 0.34}]
netlabel MIRROR metal1 [expr {$x + 1.015}] [expr {($y_n + $y_p) / 2.0}]

# ITAIL from the filter's track to the copy's gate
rect metal2 25.0 20.55 27.26 20.85
via1 27.0 20.55 27.26 20.85
rect metal1 27.0 20.55 27.26 30.6
rect metal1 27.0 30.37 [expr {$x + 0.155}] 30.6
rect metal1 [expr {$x - 0.155}] [expr {$y_n + 0.215}] [expr {$x + 0.155}] 30.6

# timer, charged by the copy and emptied by ENB
set x 34.0
timing_fet timing_lvtp sky130_fd_pr__pfet_01v8_lvt Mcharge $x $y_p 1 w 1.5 l 1 nf 1
timing_fet timing_n2 sky130_fd_pr__nfet_01v8 Mreset $x $y_n 1 w 2 l 0.15 nf 1
rect metal1 [expr {$x + 0.53}] [expr {$y_p - 0.57}] [expr {$x + 1.13}] [expr {$y_p - 0.34}]
rect metal1 [expr {$x + 0.105}] [expr {$y_n - 1.155}] [expr {$x + 1.13}] [expr {$y_n - 0.925}]
rect metal1 [expr {$x + 0.9}] [expr {$y_n - 1.155}] [expr {$x + 1.13}] [expr {$y_p - 0.34}]
track_via [expr {$x + 1.015}] $y_timer
rect metal1 [expr {$x - 0.145}] [expr {$y_p - 1.005}] [expr {$x + 0.145}] [expr {$y_mirror + 0.23}]
rect metal1 30.9 $y_mirror [expr {$x + 0.145}] [expr {$y_mirror + 0.23}]
rect metal1 [expr {$x - 0.145}] [expr {$y_n + 1.005}] [expr {$x + 0.145}] [expr {$y_enb + 0.3}]
track_via $x $y_enb
rect metal2 [expr {$x - 0.16}] $y_enb 69.9 [expr {$y_enb + 0.3}]
rect metal2 [expr {$x + 0.855}] $y_timer 67.175 [expr {$y_timer + 0.3}]
netlabel TIMER metal2 37.0 [expr {$y_timer + 0.15}]

# schmitt trigger on TIMER, BYPASS high while the timer is low
set x 38.0
timing_fet timing_p1 sky130_fd_pr__pfet_01v8 Mschmitt_p1 $x $y_p 1 w 1 l 0.35 nf 1
timing_fet timing_n035 sky130_fd_pr__nfet_01v8 Mschmitt_n1 $x $y_n 1 w 0.42 l 0.35 nf 1
timing_gates $x timing_p1 timing_n035
track_via $x $y_timer
rect metal1 [expr {$x + 0.205}] [expr {$y_p + 0.68}] [expr {$x + 0.435}] [expr {$y_schmitt_p + 0.3}]
track_via [expr {$x + 0.32}] $y_schmitt_p
rect metal1 [expr {$x + 0.205}] $y_schmitt_n [expr {$x + 0.435}] [expr {$y_n - 0.365}]
track_via [expr {$x + 0.32}] $y_schmitt_n

set x 41.5
timing_fet timing_p1 sky130_fd_pr__pfet_01v8 Mschmitt_p2 $x $y_p 0 w 1 l 0.35 nf 1
timing_fet timing_n035 sky130_fd_pr__nfet_01v8 Mschmitt_n2 $x $y_n 0 w 0.42 l 0.35 nf 1
timing_gates $x timing_p1 timing_n035
track_via $x $y_timer
rect metal1 [expr {$x - 0.435}] [expr {$y_p + 0.68}] [expr {$x - 0.205}] [expr {$y_schmitt_p + 0.3}]
track_via [expr {$x - 0.32}] $y_schmitt_p
rect metal1 [expr {$x - 0.435}] $y_schmitt_n [expr {$x - 0.205}] [expr {$y_n - 0.365}]
track_via [expr {$x - 0.32}] $y_schmitt_n
rect metal1 [expr {$x + 0.205}] [expr {$y_p - 0.32}] [expr {$x + 0.75}] [expr {$y_p - 0.09}]
rect metal1 [expr {$x + 0.205}] [expr {$y_n - 0.365}] [expr {$x + 0.75}] [expr {$y_n + 0.055}]
rect metal1 [expr {$x + 0.52}] [expr {$y_n - 0.365}] [expr {$x + 0.75}] [expr {$y_p - 0.09}]
track_via [expr {$x + 0.635}] $y_bypass

set x 45.0
timing_fet timing_p042 sky130_fd_pr__pfet_01v8 Mschmitt_pf $x $y_p 0 w 0.42 l 0.35 nf 1
timing_fet timing_n015 sky130_fd_pr__nfet_01v8 Mschmitt_nf $x $y_n 0 w 0.42 l 0.15 nf 1
timing_gates $x timing_p042 timing_n015
track_via $x $y_bypass
rect metal1 [expr {$x - 0.435}] [expr {$y_p + 0.39}] [expr {$x - 0.205}] [expr {$y_schmitt_p + 0.3}]
track_via [expr {$x - 0.32}] $y_schmitt_p
rect metal1 [expr {$x - 0.335}] $y_schmitt_n [expr {$x - 0.105}] [expr {$y_n - 0.365}]
track_via [expr {$x - 0.22}] $y_schmitt_n
# the p feedback device's drain down to VSS, the n one's up to VDD over metal3
rect metal1 [expr {$x + 0.205}] [expr {$y_p + 0.05}] [expr {$x + 1.63}] [expr {$y_p + 0.28}]
to_vss [expr {$x + 1.4}] [expr {$x + 1.63}] [expr {$y_p + 0.28}]
rect metal1 [expr {$x + 0.105}] [expr {$y_n - 0.365}] [expr {$x + 0.93}] [expr {$y_n + 0.055}]
via1 [expr {$x + 0.5}] [expr {$y_n - 0.4}] [expr {$x + 0.9}] [expr {$y_n - 0.03}]
rect via2 [expr {$x + 0.5}] [expr {$y_n - 0.4}] [expr {$x + 0.9}] [expr {$y_n - 0.03}]
rect metal3 [expr {$x + 0.45}] [expr {$y_n - 0.45}] [expr {$x + 0.95}] [expr {$y_vdd + 0.5}]
via1 [expr {$x + 0.5}] $y_vdd [expr {$x + 0.9}] [expr {$y_vdd + 0.5}]
rect via2 [expr {$x + 0.5}] [expr {$y_vdd + 0.05}] [expr {$x + 0.9}] [expr {$y_vdd + 0.45}]
rect metal2 38.16 $y_schmitt_p [expr {$x - 0.19}] [expr {$y_schmitt_p + 0.3}]
rect metal2 38.16 $y_schmitt_n [expr {$x - 0.09}] [expr {$y_schmitt_n + 0.3}]
rect metal2 [expr {41.5 + 0.475}] $y_bypass 50.36 [expr {$y_bypass + 0.3}]
netlabel SCHMITT_P metal2 40.0 [expr {$y_schmitt_p + 0.15}]
netlabel SCHMITT_N metal2 40.0 [expr {$y_schmitt_n + 0.15}]
netlabel BYPASS metal2 48.0 [expr {$y_bypass + 0.15}]

# SETTLEB, its p device long so that the bypass's p half opens slowly
set x 50.2
timing_fet timing_plong sky130_fd_pr__pfet_01v8 Msettleb_p $x $y_p 1 w 0.42 l 4 nf 1
timing_fet timing_n015 sky130_fd_pr__nfet_01v8 Msettleb_n $x $y_n 1 w 0.42 l 0.15 nf 1
timing_gates $x timing_plong timing_n015
track_via $x $y_bypass
rect metal1 [expr {$x + 2.03}] [expr {$y_p - 0.03}] [expr {$x + 2.58}] [expr {$y_p + 0.23}]
rect metal1 [expr {$x + 0.105}] [expr {$y_n - 0.365}] [expr {$x + 2.58}] [expr {$y_n - 0.135}]
rect metal1 [expr {$x + 2.35}] $y_settleb [expr {$x + 2.58}] [expr {$y_p + 0.23}]
via1 [expr {$x + 2.335}] $y_settleb [expr {$x + 2.595}] [expr {$y_settleb + 0.3}]

# SETTLE
set x 55.0
timing_fet timing_p1 sky130_fd_pr__pfet_01v8 Msettle_p $x $y_p 1 w 1 l 0.35 nf 1
timing_fet timing_n015 sky130_fd_pr__nfet_01v8 Msettle_n $x $y_n 1 w 0.42 l 0.15 nf 1
timing_gates $x timing_p1 timing_n015
rect metal1 52.55 $y_bypass [expr {$x + 0.145}] [expr {$y_bypass + 0.23}]
rect metal1 [expr {$x + 0.205}] [expr {$y_p - 0.32}] [expr {$x + 0.75}] [expr {$y_p - 0.09}]
rect metal1 [expr {$x + 0.105}] [expr {$y_n - 0.365}] [expr {$x + 0.75}] [expr {$y_n - 0.135}]
rect metal1 [expr {$x + 0.52}] $y_settle [expr {$x + 0.75}] [expr {$y_p - 0.09}]
via1 [expr {$x + 0.505}] $y_settle [expr {$x + 0.765}] [expr {$y_settle + 0.3}]

# delay capacitor's gate, from its top contact up to TIMER
rect metal1 66.855 18.66 67.145 [expr {$y_timer + 0.3}]
track_via 67.0 $y_timer

# delay capacitor, taps to the VSS bus
place delay_cap sky130_fd_pr__nfet_01v8 Mdelaycap 67.0 14.5 {} w 8 l 9 nf 1 viagl 100 viagr 100
rect metal1 61.7 14.0 62.47 15.0
rect metal1 71.53 14.0 72.3 15.0
rect metal1 72.1 19.0 72.33 22.7
via1 72.0 22.3 72.4 22.7
rect via2 72.0 22.3 72.4 22.7

# agreement detector, two comparators in a p row on the VDD rail and an n row on a VSS rail
# above it, with LOWB's hold and LOW's inverter beside them; HIGH and LOW are taken over metal3
# to the clearing devices in the timing block's n row
set y_load 41.9
set y_agree 48.8
set y_agree_vss 44.15
set y_agree_itail 53.1
set y_agree_tgate 53.8
set y_out_high 42.6
set y_out_low 45.1
rect metal1 29.0 $y_agree_vss 79.0 [expr {$y_agree_vss + 0.5}]
via1 77.0 $y_agree_vss 79.0 [expr {$y_agree_vss + 0.5}]
rect nwell 28.7 39.9 67.5 43.95
# the VDD rail widened under the p row, over the Schmitt trigger's via to it
rect metal1 28.5 $y_vdd 67.5 [expr {$y_vdd + 0.55}]

# each device's ring bar (left edge, right edge, half height), its right strip (left edge, right
# edge, bottom, top) and its gate contact's bottom and top, from the kit's generated cells
set AGREE_CELLS {
    agree_load   {bar {-2.83 -2.6 1.63} strip {2.03 2.26 -1.18 0.82} gate {1.025 1.255}}
    agree_pair48 {bar {-1.83 -1.6 3.005} strip {1.03 1.26 -2.555 2.245} gate {2.405 2.635}}
    agree_pair6  {bar {-1.83 -1.6 3.605} strip {1.03 1.26 -3.155 2.845} gate {3.005 3.235}}
    agree_tail   {bar {-1.83 -1.6 0.815} strip {1.03 1.26 -0.365 0.055} gate {0.215 0.445}}
    agree_invp   {bar {-1.005 -0.775 1.13} strip {0.205 0.435 -0.68 0.32} gate {0.525 0.755}}
    agree_invn   {bar {-1.005 -0.775 0.815} strip {0.205 0.435 -0.055 0.365} gate {-0.445 -0.215}}
    agree_holdp  {bar {-1.005 -0.775 1.13} strip {0.205 0.435 -0.32 0.68} gate {-0.755 -0.525}}
}
proc agree_geometry {cell key} { return [dict get $::AGREE_CELLS $cell $key] }

# a detector device, mirrored with side -1, its ring bar taken down to the VDD rail (p) or to the
# detector's VSS rail (n)
proc agree_fet {cell kind name x y side args} {
    set orient [expr {$side > 0 ? {} : {sideways}}]
    set contact [expr {$cell in {agree_invn agree_holdp} ? {topc 0} : {botc 0}}]
    place $cell $kind $name $x $y $orient {*}$args {*}$contact viagl 100
    lassign [agree_geometry $cell bar] bar1 bar2 half
    if {$side < 0} { lassign [list [expr {-$bar2}] [expr {-$bar1}]] bar1 bar2 }
    set rail [expr {[string match *pfet* $kind] ? $::y_vdd : $::y_agree_vss}]
    rect metal1 [expr {$x + $bar1}] $rail [expr {$x + $bar2}] [expr {$y - $half + 0.2}]
}

# the x of a device's strip on the side given, 1 right and -1 left, after any mirroring
proc agree_strip {cell x side} {
    lassign [agree_geometry $cell strip] x1 x2
    return [expr {$x + $side * ($x1 + $x2) / 2.0}]
}

# via1 on the strip at x, with its metal2 0.26 wide
proc strip_via {x y} {
    via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.3}]
}

# via1 and via2 on the strip at x, with a metal2 pad 0.4 um square
proc stack_via {x y} {
    via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.4}]
    vias {metal2 via2} [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}]
}

# gate contact up to a metal2 track at y
proc agree_gate {cell x y track} {
    set bottom [expr {$y + [lindex [agree_geometry $cell gate] 0]}]
    rect metal1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] [expr {$track + 0.3}]
    via1 [expr {$x - 0.13}] $track [expr {$x + 0.13}] [expr {$track + 0.3}]
}

# one comparator from x0: diode load and copy, the pair below them with its TGATE device, of
# cell tcell, on the diode's side and its ITAIL device, of cell icell, on the output's, and the
# tail. Returns the x of the copy's drain riser.
proc comparator {x0 out tcell tw icell iw} {
    global y_load y_agree y_agree_itail y_agree_tgate
    set lower [string tolower $out]
    set xd [expr {$x0 + 3.0}]
    set xc [expr {$x0 + 9.2}]
    set xl [expr {$x0 + 4.0}]
    set xr [expr {$x0 + 8.2}]
    set xt [expr {$x0 + 12.4}]
    # loads, sources tied to their bars, gates joined over the drains, the diode's drain to them
    agree_fet agree_load sky130_fd_pr__pfet_01v8_lvt Mload_${lower}_d $xd $y_load 1 w 2 l 4 nf 1
    agree_fet agree_load sky130_fd_pr__pfet_01v8_lvt Mload_${lower} $xc $y_load -1 w 2 l 4 nf 1
    rect metal1 [expr {$xd - 2.83}] [expr {$y_load - 0.2}] [expr {$xd - 2.03}] [expr {$y_load + 0.2}]
    rect metal1 [expr {$xc + 2.03}] [expr {$y_load - 0.2}] [expr {$xc + 2.83}] [expr {$y_load + 0.2}]
    rect metal1 [expr {$xd - 1.98}] [expr {$y_load + 1.025}] [expr {$xc + 1.98}] [expr {$y_load + 1.255}]
    rect metal1 [expr {$xd + 2.03}] [expr {$y_load + 0.82}] [expr {$xd + 2.26}] [expr {$y_load + 1.025}]
    # pair and tail
    agree_fet $tcell sky130_fd_pr__nfet_01v8 Magree_${lower}_tgate $xl $y_agree 1 w $tw l 2 nf 1
    agree_fet $icell sky130_fd_pr__nfet_01v8 Magree_${lower}_itail $xr $y_agree -1 w $iw l 2 nf 1
    agree_fet agree_tail sky130_fd_pr__nfet_01v8 Magree_${lower}_tail $xt $y_agree 1 w 0.42 l 2 nf 1
    rect metal1 [expr {$xt - 1.83}] [expr {$y_agree - 0.35}] [expr {$xt - 1.03}] $y_agree
    agree_gate $tcell $xl $y_agree $y_agree_tgate
    agree_gate $icell $xr $y_agree $y_agree_itail
    agree_gate agree_tail $xt $y_agree $y_agree_itail
    # drains down to the loads' drains on metal2, under the VSS rail
    foreach x [list [agree_strip agree_load $xd 1] [agree_strip agree_load $xc -1]] {
        strip_via $x [expr {$y_load - 0.9}]
        strip_via $x [expr {$y_agree - 2.3}]
        rect metal2 [expr {$x - 0.13}] [expr {$y_load - 0.93}] [expr {$x + 0.13}] [expr {$y_agree - 1.97}]
    }
    # sources of the pair to the tail's drain
    set sources [list [agree_strip $tcell $xl -1] [agree_strip $icell $xr 1] [agree_strip agree_tail $xt 1]]
    foreach x $sources { strip_via $x [expr {$y_agree - 0.3}] }
    rect metal2 [expr {[lindex $sources 0] - 0.13}] [expr {$y_agree - 0.3}] \
        [expr {[lindex $sources end] + 0.13}] $y_agree
    netlabel ${out}_SOURCE metal2 [expr {$x0 + 6.0}] [expr {$y_agree - 0.15}]
    netlabel ${out}_LOAD metal1 [expr {$x0 + 6.1}] [expr {$y_load + 1.14}]
    return [agree_strip agree_load $xc -1]
}

set riser_lowb [comparator 29.0 LOWB agree_pair6 6 agree_pair48 4.8]
set riser_high [comparator 45.0 HIGH agree_pair48 4.8 agree_pair6 6]

# ITAIL up from the copy's gate feed on metal1, TGATE up from its track on metal2
rect metal1 27.0 30.6 27.26 [expr {$y_agree_itail + 0.33}]
via1 27.0 $y_agree_itail 27.26 [expr {$y_agree_itail + 0.3}]
rect metal2 26.97 $y_agree_itail 57.56 [expr {$y_agree_itail + 0.3}]
rect metal2 26.5 $y_tgate 26.8 [expr {$y_agree_tgate + 0.3}]
rect metal2 26.5 $y_agree_tgate 49.16 [expr {$y_agree_tgate + 0.3}]

# LOWB's hold in the p row, its gate below it on SETTLEB, and LOW's inverter in a column of its own,
# the p device's gate on top and the n device's below, joined over metal2 across the VSS rail
set x_hold 62.0
set x_inv 65.5
set x_low 63.4
agree_fet agree_holdp sky130_fd_pr__pfet_01v8 Mhold_lowb $x_hold $y_load 1 w 1 l 0.35 nf 1
agree_fet agree_invp sky130_fd_pr__pfet_01v8 Minv_low_p $x_inv $y_load 1 w 1 l 0.35 nf 1
agree_fet agree_invn sky130_fd_pr__nfet_01v8 Minv_low_n $x_inv $y_agree 1 w 0.42 l 0.35 nf 1
rect metal1 [expr {$x_hold - 1.0}] [expr {$y_load + 0.1}] [expr {$x_hold - 0.205}] [expr {$y_load + 0.4}]
rect metal1 [expr {$x_inv - 1.0}] [expr {$y_load - 0.4}] [expr {$x_inv - 0.205}] [expr {$y_load - 0.1}]
rect metal1 [expr {$x_inv - 1.0}] [expr {$y_agree + 0.0}] [expr {$x_inv - 0.205}] [expr {$y_agree + 0.3}]
set pgate [expr {$y_load + 0.525}]
set ngate [expr {$y_agree - 0.215}]
via1 [expr {$x_inv - 0.13}] [expr {$pgate + 0.02}] [expr {$x_inv + 0.13}] [expr {$pgate + 0.32}]
via1 [expr {$x_inv - 0.13}] [expr {$ngate - 0.32}] [expr {$x_inv + 0.13}] [expr {$ngate - 0.02}]
rect metal2 [expr {$x_inv - 0.13}] [expr {$pgate - 0.01}] [expr {$x_inv + 0.13}] [expr {$ngate + 0.01}]
# SETTLEB from its inverter's output over metal2 below the timing block's p row, up to the hold's gate
set y_settleb_out 34.2
set hgate [expr {$y_load - 0.755}]
via1 52.535 $y_settleb_out 52.795 [expr {$y_settleb_out + 0.3}]
rect metal2 52.535 $y_settleb_out [expr {$x_hold + 0.13}] [expr {$y_settleb_out + 0.3}]
via1 [expr {$x_hold - 0.13}] [expr {$hgate - 0.1}] [expr {$x_hold + 0.13}] [expr {$hgate + 0.2}]
rect metal2 [expr {$x_hold - 0.13}] $y_settleb_out [expr {$x_hold + 0.13}] [expr {$hgate + 0.23}]
# LOWB: its copy's drain riser, over metal3 to the hold's drain, and down to the inverter's gates
vias {metal2 via2} [expr {$riser_lowb - 0.2}] [expr {$y_out_low + 0.1}] [expr {$riser_lowb + 0.2}] \
    [expr {$y_out_low + 0.5}]
set x_holdd [agree_strip agree_holdp $x_hold 1]
stack_via $x_holdd [expr {$y_load + 0.2}]
rect metal3 [expr {$riser_lowb - 0.3}] $y_out_low [expr {$x_holdd + 0.3}] [expr {$y_out_low + 0.6}]
rect metal3 [expr {$x_holdd - 0.3}] [expr {$y_load + 0.1}] [expr {$x_holdd + 0.3}] [expr {$y_out_low + 0.6}]
vias {metal2 via2} [expr {$x_holdd - 0.2}] [expr {$y_out_low + 0.7}] [expr {$x_holdd + 0.2}] [expr {$y_out_low + 1.1}]
rect metal3 [expr {$x_holdd - 0.3}] [expr {$y_out_low + 0.6}] [expr {$x_holdd + 0.3}] [expr {$y_out_low + 1.2}]
rect metal2 [expr {$x_holdd - 0.2}] [expr {$y_out_low + 0.7}] [expr {$x_inv + 0.13}] [expr {$y_out_low + 1.0}]
netlabel LOWB metal3 50.0 [expr {$y_out_low + 0.3}]
# LOW from the inverter's drains over metal3, and down at x_low
stack_via [agree_strip agree_invp $x_inv 1] [expr {$y_load - 0.15}]
stack_via [agree_strip agree_invn $x_inv 1] [expr {$y_agree + 0.05}]
set x_invd [agree_strip agree_invp $x_inv 1]
rect metal3 [expr {$x_invd - 0.3}] [expr {$y_load - 0.25}] [expr {$x_invd + 0.3}] [expr {$y_agree + 0.55}]
rect metal3 [expr {$x_low - 0.3}] [expr {$y_agree - 0.05}] [expr {$x_invd + 0.3}] [expr {$y_agree + 0.55}]
rect metal3 [expr {$x_low - 0.3}] [expr {$y_n + 0.55}] [expr {$x_low + 0.3}] [expr {$y_agree + 0.55}]
netlabel LOW metal3 $x_low [expr {$y_agree - 3.0}]

# clearing devices in the timing block's n row: HIGH empties TIMER through one and is held at VSS
# in sleep by another, whose gate takes ENB; LOW empties TIMER through one
set x_quiet 58.0
set x3_high 59.0
foreach {x_clear x3} [list [expr {$x_quiet + 2.2}] $x3_high 64.6 $x_low] {
    timing_fet timing_n015 sky130_fd_pr__nfet_01v8 Mclear_[expr {$x3 == $x_low ? "low" : "high"}] $x_clear $y_n 1 \
        w 0.42 l 0.15 nf 1
    rect metal1 [expr {$x_clear - 0.145}] [expr {$y_n + 0.215}] [expr {$x_clear + 0.145}] [expr {$y_n + 0.98}]
    via1 [expr {$x_clear - 0.13}] [expr {$y_n + 0.65}] [expr {$x_clear + 0.13}] [expr {$y_n + 0.95}]
    rect metal2 [expr {$x3 - 0.2}] [expr {$y_n + 0.65}] [expr {$x_clear + 0.13}] [expr {$y_n + 0.95}]
    # the clearing drain out to the right and up to TIMER
    rect metal1 [expr {$x_clear + 0.105}] [expr {$y_n - 0.365}] [expr {$x_clear + 0.93}] [expr {$y_n - 0.135}]
    rect metal1 [expr {$x_clear + 0.7}] [expr {$y_n - 0.365}] [expr {$x_clear + 0.93}] [expr {$y_timer + 0.3}]
    track_via [expr {$x_clear + 0.815}] $y_timer
    vias {metal2 via2} [expr {$x3 - 0.2}] [expr {$y_n + 0.6}] [expr {$x3 + 0.2}] [expr {$y_n + 1.0}]
}
timing_fet timing_n015 sky130_fd_pr__nfet_01v8 Mquiet_high $x_quiet $y_n 1 w 0.42 l 0.15 nf 1
rect metal1 [expr {$x_quiet - 0.145}] [expr {$y_n + 0.215}] [expr {$x_quiet + 0.145}] [expr {$y_enb + 0.3}]
track_via $x_quiet $y_enb
strip_via [expr {$x_quiet + 0.22}] [expr {$y_n - 0.3}]
rect metal2 [expr {$x_quiet + 0.09}] [expr {$y_n - 0.33}] [expr {$x_quiet + 0.35}] [expr {$y_n + 0.95}]
rect metal2 [expr {$x_quiet + 0.09}] [expr {$y_n + 0.65}] [expr {$x3_high + 0.2}] [expr {$y_n + 0.95}]
# HIGH from its copy's drain riser down over metal3, beside LOW's way down from the inverter
vias {metal2 via2} [expr {$riser_high - 0.2}] [expr {$y_out_high + 0.1}] [expr {$riser_high + 0.2}] [expr {$y_out_high + 0.5}]
rect metal3 [expr {$riser_high - 0.3}] $y_out_high [expr {$x3_high + 0.3}] [expr {$y_out_high + 0.6}]
rect metal3 [expr {$x3_high - 0.3}] [expr {$y_n + 0.55}] [expr {$x3_high + 0.3}] [expr {$y_out_high + 0.6}]
rect metal3 [expr {$x_low - 0.3}] [expr {$y_n + 0.55}] [expr {$x_low + 0.3}] [expr {$y_agree + 0.12}]
netlabel HIGH metal3 [expr {$x3_high - 2.0}] [expr {$y_out_high + 0.3}]

# wells and rings
rect dnwell -84 4.5 84 [expr {$TOP + 4}]
ring nwell -84.5 4.0 84.5 [expr {$TOP + 4.5}] 3.0
tapring nsc -83.5 5.0 83.5 [expr {$TOP + 3.5}] 1.0
tapring psc -88.5 0 88.5 [expr {$TOP + 8.5}] 3.0

# supplies and control from the bottom edge to the crossing tracks
foreach {net span} $TRACKS { rect metal2 [lindex $span 0] 0 [lindex $span 1] 71 }
foreach net {VDD_L VDD_R} {
    set span [dict get $TRACKS $net]
    via1 [lindex $span 0] 5.1 [lindex $span 1] 5.9
}
foreach net {VSS_L VSS_R} {
    set span [dict get $TRACKS $net]
    via1 [lindex $span 0] 0.3 [lindex $span 1] 2.7
    rect via2 [lindex $span 0] 0.3 [lindex $span 1] 2.7
}

# VSS rail over the guard ring, carrying the tail current to the port
rect metal3 -88.5 0 88.5 3

# TP and TN over the rings to the top edge
rect metal5 -26 [expr {$TOP - 1}] -14 [expr {$TOP + 8.5}]
rect metal5 14 [expr {$TOP - 1}] 26 [expr {$TOP + 8.5}]

# ports, in the schematic's order
set index 0
foreach {net layer x1 y1 x2 y2} [list \
        VDD metal2 -76 0 -74 1 \
        VSS metal3 -88.5 0 88.5 3 \
        TP metal5 -26 [expr {$TOP + 7.5}] -14 [expr {$TOP + 8.5}] \
        TN metal5 14 [expr {$TOP + 7.5}] 26 [expr {$TOP + 8.5}] \
        ITAIL metal2 -0.15 0 0.15 1 \
        EN metal2 -72 0 -71.5 1 \
        ENB metal2 -71 0 -70.5 1 \
        B2 metal2 -70 0 -69.5 1 \
        B1 metal2 -69 0 -68.5 1 \
        B0 metal2 -68 0 -67.5 1] {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make [incr index]
}

select top cell
file mkdir build/layout
gds write build/layout/lo_core.gds
quit -noprompt
