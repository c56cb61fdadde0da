# snap internal, and every box given in microns with the um suffix
# mirror rows centred on x = 0, decoupling below them, control devices at the right

drc off
snap internal
load lo_bias
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# sizes, as in the schematic: total width, length, fingers
set SIZE [dict create \
    MREF {80 0.4 8} MT1 {80 0.4 8} MT2 {80 0.4 8} MB {80 0.4 8} MDIV {80 0.4 8} \
    MREFC {96 0.5 8} MTC1 {96 0.5 8} MTC2 {96 0.5 8} MBC {96 0.5 8} MDIVC {96 0.5 8} \
    MBIAS {38.4 0.5 4} \
    MSW {16 0.15 4} MSINK {1 0.5 1} MIN {4 0.15 1} \
    MPG {4 0.35 1} MPC {4 0.35 1} MIP {4 0.35 1}]
# poly lengths, and MIM sides
set RTOP 12
set RSINK 10.5
set C10 12
set C11 22
set C1 30
set C1_UNITS 11

proc size {device} { return [dict get $::SIZE $device] }
proc finger {device} {
    lassign [size $device] w l nf
    return [expr {double($w) / $nf}]
}
proc length {device} { return [lindex [size $device] 1] }

# mirror rows
# Each device is split into two-finger units (source, drain, source), placed
# in common-centroid order with the cascode row in step above the bottoms.
# The five devices run 0 1 2 3 4 4 3 2 1 0 and then its mirror image, so
# each has two units in either half and its centroid on the row's centre.
set BOTTOMS {MREF MT1 MT2 MB MDIV}
set CASCODES {MREFC MTC1 MTC2 MBC MDIVC}
set UNITS [expr {[lindex [size MREF] 2] / 2}]
set forward {}
for {set column 0} {$column < [llength $BOTTOMS]} {incr column} { lappend forward $column }
set half {}
for {set group 0} {$group < $UNITS / 2} {incr group} {
    lappend half {*}[expr {$group % 2 ? [lreverse $forward] : $forward}]
}
set ORDER [concat $half [lreverse $half]]
set BIAS_UNITS [expr {[lindex [size MBIAS] 2] / 2}]
set EDGE [expr {$BIAS_UNITS / 2 + 1}]

set bottom_row {}
set cascode_row {}
for {set k 0} {$k < $EDGE} {incr k} {
    lappend bottom_row dummy
    lappend cascode_row [expr {$k == 0 ? "dummy" : "MBIAS"}]
}
foreach column $ORDER {
    lappend bottom_row [lindex $BOTTOMS $column]
    lappend cascode_row [lindex $CASCODES $column]
}
for {set k 0} {$k < $EDGE} {incr k} {
    lappend bottom_row dummy
    lappend cascode_row [expr {$k == $EDGE - 1 ? "dummy" : "MBIAS"}]
}
set COUNT [llength $bottom_row]

set lmax 0
foreach device [concat $BOTTOMS $CASCODES MBIAS] { set lmax [expr {max($lmax, [length $device])}] }
set PITCH [expr {2 * $lmax + 1.2}]
proc column_x {k} { return [expr {($k - ($::COUNT - 1) / 2.0) * $::PITCH}] }

# gate straps start 0.205 past a row's widest finger
proc strap {names dummy_size} {
    set wmax 0
    foreach name $names {
        set device [expr {$name eq "dummy" ? $dummy_size : $name}]
        set wmax [expr {max($wmax, [finger $device])}]
    }
    return [expr {$wmax / 2.0 + 0.205}]
}

# metal2 offsets from a row's centre, evenly spread over the finger
proc spread {nets half inset} {
    set step [expr {round(200.0 * ($half - $inset) / ([llength $nets] - 1)) / 100.0}]
    set offsets [dict create]
    set k 0
    foreach net $nets {
        dict set offsets $net [expr {($k - ([llength $nets] - 1) / 2.0) * $step}]
        incr k
    }
    return $offsets
}

# the two rows' gate straps 1.15 apart
set YB 0.0
set YC [expr {$YB + [strap $bottom_row MREF] + [strap $cascode_row MREFC] + 2 * 0.32 + 1.15}]

# nets of each row: source and drain of every device, the row's tracks
# and its gate net. The bottom tracks stop 0.5 inside the finger, which
# keeps VDD 0.865 above the lower gate strap, the spacing of the control
# block's PMOS sources and MPG's drain.
set NETS [dict create \
    MREF {VDD ref_mid} MT1 {VDD tail_mid} MT2 {VDD tail_mid} MB {VDD buffer_mid} MDIV {VDD divider_mid} \
    MREFC {ref_mid gate} MTC1 {tail_mid ITAIL} MTC2 {tail_mid ITAIL} MBC {buffer_mid IBUF} \
    MDIVC {divider_mid IDIV} MBIAS {replica cascode}]
set TRACKS(bottom) [spread {VDD ref_mid tail_mid buffer_mid divider_mid} [expr {[finger MREF] / 2.0}] 0.5]
set TRACKS(cascode) [spread {ref_mid tail_mid buffer_mid divider_mid replica gate ITAIL IBUF IDIV} \
    [expr {[finger MREFC] / 2.0}] 0.45]

# one row: units, tracks, gate straps and dummies; returns the straps' y
proc mirror_row {row names yc kind dummy_size} {
    set strap [strap $names $dummy_size]
    set first ""
    set last ""
    for {set k 0} {$k < [llength $names]} {incr k} {
        set name [lindex $names $k]
        set device [expr {$name eq "dummy" ? $dummy_size : $name}]
        set x [column_x $k]
        set wf [finger $device]
        set l [length $device]
        place ${row}_$name $kind ${row}_$k $x $yc {} w $wf l $l nf 2 guard 0
        # source strips either side of the drain
        set s [expr {$l + 0.29}]
        set top [expr {$wf / 2.0}]
        if {$name eq "dummy"} {
            # gate, source and drain tied to VDD
            rect metal1 [expr {$x - $s - 0.115}] [expr {$yc - $top - 0.435}] \
                [expr {$x + $s + 0.115}] [expr {$yc + $top + 0.435}]
            continue
        }
        if {$first eq ""} { set first $x }
        set last $x
        lassign [dict get $::NETS $name] source drain
        foreach sign {1 -1} {
            # pads up to the strap where this unit is narrower than the row.
            # On the diode they are one piece across the drain tie, which
            # would otherwise leave a 0.05 um metal1 notch.
            set pad [expr {$top + 0.205}]
            if {$pad >= $strap} { continue }
            set y0 [expr {$yc + $sign * $pad}]
            set y1 [expr {$yc + $sign * ($strap + 0.1)}]
            if {$drain eq "cascode"} {
                rect metal1 [expr {$x - 0.125 - $l}] $y0 [expr {$x + 0.125 + $l}] $y1
                continue
            }
            foreach side {1 -1} {
                rect metal1 [expr {$x + $side * 0.165}] $y0 [expr {$x + $side * (0.125 + $l)}] $y1
            }
        }
        set ys [expr {$yc + [dict get $::TRACKS($row) $source]}]
        foreach side {1 -1} {
            set xs [expr {$x + $side * $s}]
            via1 [expr {$xs - 0.13}] [expr {$ys - 0.13}] [expr {$xs + 0.13}] [expr {$ys + 0.13}] y
        }
        if {$drain eq "cascode"} {
            # diode, drain tied to both gate straps
            rect metal1 [expr {$x - 0.115}] [expr {$yc + $top}] [expr {$x + 0.115}] [expr {$yc + $strap}]
            rect metal1 [expr {$x - 0.115}] [expr {$yc - $strap}] [expr {$x + 0.115}] [expr {$yc - $top}]
        } else {
            set yd [expr {$yc + [dict get $::TRACKS($row) $drain]}]
            via1 [expr {$x - 0.13}] [expr {$yd - 0.13}] [expr {$x + 0.13}] [expr {$yd + 0.13}] y
        }
        foreach sign {1 -1} {
            set y0 [expr {$yc + $sign * ($strap + 0.03)}]
            set y1 [expr {$yc + $sign * ($strap + 0.29)}]
            via1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}] x
        }
    }
    foreach sign {1 -1} {
        set y0 [expr {$yc + $sign * $strap}]
        set y1 [expr {$yc + $sign * ($strap + 0.32)}]
        rect metal1 [expr {$first - 0.8}] [expr {min($y0, $y1)}] [expr {$last + 0.8}] [expr {max($y0, $y1)}]
    }
    return [list [expr {$yc - $strap - 0.16}] [expr {$yc + $strap + 0.16}]]
}

set STRAPS(bottom) [mirror_row bottom $bottom_row $YB sky130_fd_pr__pfet_01v8 MREF]
set STRAPS(cascode) [mirror_row cascode $cascode_row $YC sky130_fd_pr__pfet_01v8_lvt MREFC]

lassign $STRAPS(bottom) Y_GATE_LOW Y_GATE_HIGH
lassign $STRAPS(cascode) Y_CASCODE_LOW Y_CASCODE_HIGH

# n-well and VDD tap ring around both rows
set XR [expr {$PITCH * $COUNT / 2.0 + 0.9}]
set RING_LOW [expr {$Y_GATE_LOW - 1.035}]
set RING_HIGH [expr {$Y_CASCODE_HIGH + 1.035}]
tapring nsc [expr {-$XR - 0.34}] [expr {$RING_LOW - 0.34}] [expr {$XR + 0.34}] [expr {$RING_HIGH + 0.34}] 0.34
rect nwell [expr {-$XR - 0.9}] [expr {$RING_LOW - 0.9}] [expr {$XR + 0.9}] [expr {$RING_HIGH + 0.9}]

# dummies at the row ends joined to the ring
foreach yc [list $YB $YC] device {MREF MREFC} last [list [expr {$EDGE - 1}] 0] {
    set edge [expr {[column_x $last] + [length $device] + 0.405}]
    set half [expr {[finger $device] / 2.0}]
    rect metal1 [expr {-$XR}] [expr {$yc - $half}] $edge [expr {$yc + $half}]
    rect metal1 [expr {-$edge}] [expr {$yc - $half}] $XR [expr {$yc + $half}]
}

# floorplan: the decoupling below the rows in four columns, the kick
# capacitors in the place of one unit, the control devices right of the
# rows and the ports along the top edge
set XL [expr {-$XR - 1.5}]
set XE [expr {$XR + 2.0}]
set cell_w [expr {$C1 + 1.86}]
set cell_h [expr {$C1 + 0.4}]
set Y_DECAP [expr {$RING_LOW - 3.1}]
# the columns hang from the control block, whose supply and ENB verticals
# they carry, so a longer mirror row can never cross them
set x_left [expr {$XE - 103.0}]
set columns {}
for {set c 0} {$c < 4} {incr c} { lappend columns [expr {$x_left + $cell_w / 2.0 + $c * ($cell_w + 1.5)}] }
set x11 [expr {[lindex $columns 3] - $cell_w / 2.0 + ($C11 + 1.86) / 2.0}]
set y11 [expr {$Y_DECAP - ($C11 + 0.4) / 2.0}]
set x10 [expr {$x11 + ($C11 + 1.86) / 2.0 + 1.5 + ($C10 + 1.86) / 2.0}]
set y10 [expr {$Y_DECAP - ($C10 + 0.4) / 2.0}]

set X_CASCODE [expr {$XE + 0.5}]
set X_GATE [expr {$XE + 1.5}]
set X_RTOP [expr {$XE + 3.5}]
set X_RSINK1 [expr {$X_RTOP + 2.0}]
set X_RSINK2 [expr {$X_RTOP + 4.0}]
set X_P [expr {$XE + 13.0}]
set X_N [expr {$XE + 13.0}]

# ENB comes down onto C10's bottom plate, right of its top plate
set X_ENB [expr {$x10 + $C10 / 2.0 - 0.08}]
set X_EN [expr {$XE + 21.5}]
set X_VSS [expr {$X_ENB + 3.5}]
set X_VDD [expr {$X_VSS + 4.0}]

# control block heights, from the rows' tracks and straps
set Y_VDD [expr {$YB + [dict get $TRACKS(bottom) VDD]}]
set Y_REPLICA [expr {$YC + [dict get $TRACKS(cascode) replica]}]
set Y_GATE_TOP [expr {$Y_CASCODE_LOW + 0.75}]
# MPG's drain lands on the lower gate strap and every PMOS source on Y_VDD
set Y_P [expr {$Y_GATE_LOW + 1.365}]
set Y_RES [expr {$Y_REPLICA - 3.1}]
set Y_N [expr {$Y_GATE_TOP + 3.415}]
set Y_TOP [expr {$RING_HIGH + 3.1}]
# kick lines between the ring and the decoupling
set Y_CASCODE_LINE [expr {$Y_DECAP + 1.5}]
set Y_GATE_LINE [expr {$Y_CASCODE_LINE + 1.0}]

proc track {y x0 x1 {width 0.32}} {
    rect metal2 $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}
proc via1_at {x y} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] y
}
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc vertical {x y0 y1} {
    rect metal3 [expr {$x - 0.3}] [expr {min($y0, $y1) - 0.3}] [expr {$x + 0.3}] [expr {max($y0, $y1) + 0.3}]
}

# row tracks on metal2: the mids meet at the left, the outputs leave
# there for the top edge, the rest leave at the right
set LEFT [dict create gate $XL ref_mid [expr {$XL - 1.0}] tail_mid [expr {$XL - 2.0}] \
    buffer_mid [expr {$XL - 3.0}] divider_mid [expr {$XL - 4.0}] ITAIL [expr {$XL - 5.0}] \
    IBUF [expr {$XL - 6.0}] IDIV [expr {$XL - 7.0}]]
set LEFT_Y [dict create]
proc left_via {net y} {
    via2_at [dict get $::LEFT $net] $y
    dict lappend ::LEFT_Y $net $y
}
foreach net {ref_mid tail_mid buffer_mid divider_mid} {
    foreach row {bottom cascode} yc [list $YB $YC] {
        set y [expr {$yc + [dict get $TRACKS($row) $net]}]
        track $y [expr {[dict get $LEFT $net] - 0.3}] [expr {$XR - 1.0}] [expr {$row eq "bottom" ? 0.36 : 0.32}]
        left_via $net $y
    }
}
foreach net {gate ITAIL IBUF IDIV} {
    set y [expr {$YC + [dict get $TRACKS(cascode) $net]}]
    track $y [expr {[dict get $LEFT $net] - 0.3}] [expr {$XR - 1.0}]
    left_via $net $y
}
foreach net {ITAIL IBUF IDIV} { dict lappend LEFT_Y $net $Y_TOP }
track $Y_REPLICA [expr {-$XR + 1.0}] [expr {$X_RTOP + 0.16}]
track $Y_VDD [expr {-$XR - 0.34}] [expr {$X_VDD + 0.5}] 0.36

# gate straps on metal2; the lower one runs on to MPG's drain
track $Y_GATE_LOW [expr {$XL - 0.3}] [expr {$X_P + 0.48}]
track $Y_GATE_HIGH [expr {$XL - 0.3}] [expr {$X_GATE + 0.3}]
left_via gate $Y_GATE_LOW
left_via gate $Y_GATE_HIGH
track $Y_CASCODE_LOW [expr {-$XR + 1.0}] [expr {$X_CASCODE + 0.3}]
track $Y_CASCODE_HIGH [expr {-$XR + 1.0}] [expr {$X_CASCODE + 0.3}]
dict for {net ys} $LEFT_Y {
    vertical [dict get $LEFT $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
foreach side {-1 1} { via1_at [expr {$side * ($XR + 0.17)}] $Y_VDD }

# resistors: RTOP from VDD to replica, RSINK1 and RSINK2 in series below the cascode net
place res_top sky130_fd_pr__res_high_po_0p35 RTOP $X_RTOP $Y_RES {} l $RTOP guard 0
place res_sink sky130_fd_pr__res_high_po_0p35 RSINK1 $X_RSINK1 $Y_RES {} l $RSINK guard 0
place res_sink sky130_fd_pr__res_high_po_0p35 RSINK2 $X_RSINK2 $Y_RES {} l $RSINK guard 0
set top_head [expr {$Y_RES + $RTOP / 2.0 - 0.055}]
set sink_head [expr {$Y_RES + $RSINK / 2.0 - 0.055}]
rect metal2 [expr {$X_RTOP - 0.16}] $Y_REPLICA [expr {$X_RTOP + 0.16}] [expr {$top_head + 0.4}]
via1_at $X_RTOP [expr {$top_head + 0.4}]
rect metal1 [expr {$X_RTOP - 0.125}] [expr {2 * $Y_RES - $top_head}] [expr {$X_RTOP + 0.125}] [expr {$Y_VDD + 0.13}]
via1_at $X_RTOP $Y_VDD
set Y_RSINK [expr {$sink_head + 1.75}]
track $Y_RSINK [expr {$X_CASCODE - 0.3}] [expr {$X_RSINK1 + 0.16}]
via2_at $X_CASCODE $Y_RSINK
via1_at $X_RSINK1 $Y_RSINK
rect metal1 [expr {$X_RSINK1 - 0.125}] [expr {2 * $Y_RES - $sink_head - 1.9}] [expr {$X_RSINK2 + 0.125}] \
    [expr {2 * $Y_RES - $sink_head - 1.6}]

# PMOS pull-ups and the inverter's PMOS, sources on the VDD track
set pmos {MPC cascode MPG gate MIP ENB}
set drain [dict create gate $Y_GATE_LOW cascode [expr {$Y_P + 0.4}] ENB [expr {$Y_P + 1.3}]]
set k 0
foreach {name net} $pmos {
    lassign [size $name] w l nf
    set x [expr {$X_P - 2.0 + 2.0 * $k}]
    place pull_$name sky130_fd_pr__pfet_01v8 $name $x $Y_P {} w $w l $l nf $nf guard 0
    set s [expr {$l / 2.0 + 0.145}]
    via1_at [expr {$x - $s}] $Y_VDD
    via1_at [expr {$x + $s}] [dict get $drain $net]
    # the unused bottom contact alone is under the minimum metal1 area
    set pad [expr {$Y_P - $w / 2.0 - 0.205}]
    rect metal1 [expr {$x - 0.2}] [expr {$pad - 0.42}] [expr {$x + 0.2}] $pad
    incr k
}
set pad [expr {$Y_P + [finger MPG] / 2.0 + 0.205}]
rect metal1 [expr {$X_P - 2.155}] $pad [expr {$X_P + 2.155}] [expr {$pad + 0.32}]
set Y_EN_P [expr {$pad + 0.16}]
via1 [expr {$X_P + 0.87}] [expr {$Y_EN_P - 0.13}] [expr {$X_P + 1.13}] [expr {$Y_EN_P + 0.13}] x
track $Y_EN_P [expr {$X_P + 0.8}] [expr {$X_EN + 0.3}]
track [dict get $drain cascode] [expr {$X_CASCODE - 0.3}] [expr {$X_P - 1.52}]
via2_at $X_CASCODE [dict get $drain cascode]
track [dict get $drain ENB] [expr {$X_P + 2.16}] [expr {$X_ENB + 0.3}]
via2_at $X_ENB [dict get $drain ENB]
tapring nsc [expr {$X_P - 3.8}] [expr {$Y_P - 3.6}] [expr {$X_P + 3.8}] [expr {$Y_P + 3.6}] 0.34
rect nwell [expr {$X_P - 4.2}] [expr {$Y_P - 4.0}] [expr {$X_P + 4.2}] [expr {$Y_P + 4.0}]
foreach side {-1 1} { via1_at [expr {$X_P + $side * 3.63}] $Y_VDD }

# NMOS: sink switch, reference switch and the inverter's NMOS in a VSS tap ring
set x_sink [expr {$X_N - 2.6}]
set x_switch $X_N
set x_inverter [expr {$X_N + 2.7}]
lassign [size MSINK] w l nf
place switch_sink sky130_fd_pr__nfet_01v8 MSINK $x_sink $Y_N {} w $w l $l nf $nf guard 0
lassign [size MSW] w l nf
place switch_reference sky130_fd_pr__nfet_01v8 MSW $x_switch $Y_N {} w [expr {$w / $nf}] l $l nf $nf guard 0
lassign [size MIN] w l nf
place inverter_n sky130_fd_pr__nfet_01v8 MIN $x_inverter $Y_N {} w $w l $l nf $nf guard 0
tapring psc [expr {$X_N - 4.0}] [expr {$Y_N - 3.1}] [expr {$X_N + 4.0}] [expr {$Y_N + 3.1}] 0.34
via1_at [expr {$X_N + 3.83}] $Y_N

set Y_EN_N [expr {$Y_N - 2.32}]
set Y_SWITCH_GATE [expr {$Y_N - 1.6}]
set Y_ENB_N [expr {$Y_N + 0.6}]
set Y_IREF [expr {$Y_N + 1.6}]
# MSW: sources to IREF, drains to gate; at L = 0.15 the generator contacts
# the fingers at alternate ends, so both ends are strapped and joined
set step [expr {[length MSW] + 0.33}]
set fingers [lindex [size MSW] 2]
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$x_switch + ($k - $fingers / 2.0) * $step}]
    via1_at $x [expr {$k % 2 ? $Y_SWITCH_GATE : $Y_IREF}]
}
set top [expr {$Y_N + [finger MSW] / 2.0 + 0.16}]
set bottom [expr {2 * $Y_N - $top}]
set join [expr {$x_switch + $fingers / 2.0 * $step + 0.33}]
rect metal1 [expr {$x_switch - 0.5 * $step - 0.145}] $top [expr {$join + 0.23}] [expr {$top + 0.32}]
rect metal1 [expr {$x_switch - 1.5 * $step - 0.145}] [expr {$bottom - 0.32}] [expr {$join + 0.23}] $bottom
rect metal1 $join [expr {$bottom - 0.32}] [expr {$join + 0.23}] [expr {$top + 0.32}]
set x [expr {$x_switch - 0.5 * $step}]
via1 [expr {$x - 0.13}] [expr {$Y_EN_N - 0.13}] [expr {$x + 0.13}] [expr {$Y_EN_N + 0.13}] x
# MSINK and MIN: gate pads down to the EN track, drain left, source right
foreach {x device} [list $x_sink MSINK $x_inverter MIN] {
    set pad [expr {$Y_N - [finger $device] / 2.0 - 0.16}]
    rect metal1 [expr {$x - 0.115}] [expr {$Y_EN_N - 0.13}] [expr {$x + 0.115}] $pad
    via1_at $x $Y_EN_N
    set pad [expr {$Y_N + [finger $device] / 2.0 + 0.16}]
    rect metal1 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.42}]
}
set s_sink [expr {[length MSINK] / 2.0 + 0.145}]
set s_inverter [expr {[length MIN] / 2.0 + 0.145}]
via1_at [expr {$x_sink - $s_sink}] $Y_N
via1_at [expr {$x_sink + $s_sink}] $Y_N
via1_at [expr {$x_inverter - $s_inverter}] $Y_ENB_N
via1_at [expr {$x_inverter + $s_inverter}] $Y_N
track $Y_EN_N [expr {$x_sink - 0.2}] [expr {$X_EN + 0.3}]
track $Y_N [expr {$x_sink + $s_sink - 0.16}] [expr {$X_VSS + 0.3}]
via2_at $X_VSS $Y_N
track $Y_ENB_N [expr {$x_inverter - $s_inverter - 0.16}] [expr {$X_ENB + 0.3}]
via2_at $X_ENB $Y_ENB_N
track $Y_IREF [expr {$x_switch - 1.1}] [expr {$x_switch + 1.1}]
rect metal2 [expr {$x_switch - 0.16}] $Y_IREF [expr {$x_switch + 0.16}] $Y_TOP
via2_at $X_EN $Y_EN_N
via2_at $X_EN $Y_EN_P
vertical $X_EN $Y_EN_P $Y_TOP
vertical $X_ENB [expr {$y10 + $C10 / 2.0 - 1.0}] $Y_TOP
# sink: RSINK2's top to MSINK's drain
set y [expr {$sink_head + 0.4}]
via1_at $X_RSINK2 $y
rect metal2 [expr {$X_RSINK2 - 0.16}] $Y_N [expr {$X_RSINK2 + 0.16}] $y
track $Y_N [expr {$X_RSINK2 - 0.16}] [expr {$x_sink - $s_sink + 0.16}]
# gate: from the rows' right vertical into MSW's drains
set x [expr {$X_N - 4.6}]
track $Y_GATE_TOP [expr {$X_GATE - 0.3}] [expr {$x + 0.16}]
rect metal2 [expr {$x - 0.16}] $Y_GATE_TOP [expr {$x + 0.16}] $Y_SWITCH_GATE
track $Y_SWITCH_GATE [expr {$x - 0.16}] [expr {$x_switch + 0.64}]
via2_at $X_GATE $Y_GATE_TOP

# verticals at the right end of the rows
foreach y [list $Y_GATE_LOW $Y_GATE_HIGH] { via2_at $X_GATE $y }
vertical $X_GATE $Y_GATE_LINE $Y_GATE_TOP
foreach y [list $Y_CASCODE_LOW $Y_CASCODE_HIGH] { via2_at $X_CASCODE $y }
vertical $X_CASCODE $Y_CASCODE_LINE [expr {max($Y_RSINK, $Y_CASCODE_HIGH)}]

# decoupling: C1 units in rows below the mirror and the control devices,
# the place under the control devices kept for the kick capacitors
set rows [expr {($C1_UNITS + 1) / 4}]
proc row_y {r} { return [expr {$::Y_DECAP - $::cell_h / 2.0 - $r * ($::cell_h + 3.0)}] }
set unit 0
for {set r 0} {$r < $rows} {incr r} {
    foreach xc $columns c {0 1 2 3} {
        if {$r == 0 && $c == 3} { continue }
        incr unit
        place decap sky130_fd_pr__cap_mim_m3_1 C1_$unit $xc [row_y $r] {} w $C1 l $C1
        if {$r == 0 || ($r == 1 && $c == 3)} { continue }
        # top plates joined down the column on metal4, via4 to the VDD sheet in the gap
        set upper [row_y [expr {$r - 1}]]
        set lower [row_y $r]
        rect metal4 [expr {$xc - $cell_w / 2.0 + 0.7}] [expr {$lower + $C1 / 2.0 - 0.4}] \
            [expr {$xc + $C1 / 2.0 - 1.2}] [expr {$upper - $C1 / 2.0 + 0.4}]
        rect via4 [expr {$xc - $C1 / 2.0 + 2.0}] [expr {$lower + $cell_h / 2.0 + 0.7}] \
            [expr {$xc + $C1 / 2.0 - 3.0}] [expr {$upper - $cell_h / 2.0 - 0.7}]
    }
}
set y_bottom [expr {[row_y [expr {$rows - 1}]] - $cell_h / 2.0}]
set y_gap [expr {[row_y 0] - $cell_h / 2.0}]
rect metal3 $x_left $y_bottom [expr {$X_VSS + 1.5}] [expr {[row_y 1] + $cell_h / 2.0}]
rect metal3 $x_left [expr {[row_y 1] + $cell_h / 2.0}] [expr {[lindex $columns 2] + $cell_w / 2.0}] $Y_DECAP
rect metal5 $x_left $y_bottom [expr {$X_VDD + 1.5}] $y_gap

# kick capacitors, bottom plates on ENB
place kick_cascode sky130_fd_pr__cap_mim_m3_1 C11 $x11 $y11 {} w $C11 l $C11
place kick_gate sky130_fd_pr__cap_mim_m3_1 C10 $x10 $y10 {} w $C10 l $C10
rect metal3 [expr {$x11 + ($C11 + 1.86) / 2.0}] [expr {$y10 - ($C10 + 0.4) / 2.0}] \
    [expr {$x10 - ($C10 + 1.86) / 2.0}] $Y_DECAP
# top plates up to the gate and cascode lines, via3 clear of the plates
foreach {x y side line top} [list $x11 $y11 $C11 $Y_CASCODE_LINE $X_CASCODE $x10 $y10 $C10 $Y_GATE_LINE $X_GATE] {
    set x0 [expr {$x - $side / 2.0 + 1.0}]
    rect metal4 $x0 [expr {$y + $side / 2.0 - 0.5}] [expr {$x0 + 1.5}] [expr {$line + 0.3}]
    rect via3 [expr {$x0 + 0.1}] [expr {$line - 0.25}] [expr {$x0 + 1.4}] [expr {$line + 0.25}]
    rect metal3 [expr {min($x0, $top - 0.3)}] [expr {$line - 0.3}] [expr {max($x0 + 1.5, $top + 0.3)}] [expr {$line + 0.3}]
}

# supply straps at the right: VSS on metal3, VDD on metal5
rect metal3 [expr {$X_VSS - 1.5}] $y_bottom [expr {$X_VSS + 1.5}] $Y_TOP
rect metal5 [expr {$X_VDD - 1.5}] $y_bottom [expr {$X_VDD + 1.5}] $Y_TOP
via2_at $X_VDD $Y_VDD
rect via3 [expr {$X_VDD - 0.3}] [expr {$Y_VDD - 0.3}] [expr {$X_VDD + 0.3}] [expr {$Y_VDD + 0.3}]
rect metal4 [expr {$X_VDD - 1.0}] [expr {$Y_VDD - 1.0}] [expr {$X_VDD + 1.0}] [expr {$Y_VDD + 1.0}]
rect via4 [expr {$X_VDD - 0.8}] [expr {$Y_VDD - 0.8}] [expr {$X_VDD + 0.8}] [expr {$Y_VDD + 0.8}]

# ports, in the schematic's order
set index 0
foreach {net layer x half} [list VDD metal5 $X_VDD 1.5 VSS metal3 $X_VSS 1.5 IREF metal2 $x_switch 0.16 \
        EN metal3 $X_EN 0.3 ENB metal3 $X_ENB 0.3 ITAIL metal3 [dict get $LEFT ITAIL] 0.3 \
        IBUF metal3 [dict get $LEFT IBUF] 0.3 IDIV metal3 [dict get $LEFT IDIV] 0.3] {
    box [um [expr {$x - $half}]] [um [expr {$Y_TOP - 1.0}]] [um [expr {$x + $half}]] [um $Y_TOP]
    label $net c $layer
    port make [incr index]
}

select top cell
file mkdir build/layout
gds write build/layout/lo_bias.gds
quit -noprompt
