# drawing steps shared by the layout scripts, which set snap internal first

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vias {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
}

# tap bar with li, and metal1 unless asked not to. The contact stops inset
# short of the bar's ends, and mcon keeps 0.06 inside metal1.
proc tap {type x1 y1 x2 y2 {metal 1} {inset 0.12}} {
    rect [dict get {psc psd nsc nsd} $type] $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $type [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y2
    } else {
        rect $type $x1 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
    }
    if {$metal} {
        rect metal1 $x1 $y1 $x2 $y2
        rect viali [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# closed tap ring given its outer box and width
proc tapring {type x1 y1 x2 y2 width {metal 1}} {
    set xa [expr {$x1 + $width}]
    set xb [expr {$x2 - $width}]
    tap $type $x1 $y1 $xa $y2 $metal
    tap $type $xb $y1 $x2 $y2 $metal
    tap $type $xa $y1 $xb [expr {$y1 + $width}] $metal 0.2
    tap $type $xa [expr {$y2 - $width}] $xb $y2 $metal 0.2
    if {$metal} {
        rect viali [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y1 + $width - 0.06}]
        rect viali [expr {$x1 + 0.06}] [expr {$y2 - $width + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# via1 with both metals 0.03 past its ends, along its length unless told
proc via1 {x1 y1 x2 y2 {along ""}} {
    if {$along eq ""} { set along [expr {$y2 - $y1 >= $x2 - $x1 ? "y" : "x"}] }
    if {$along eq "y"} {
        set grown [list $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]]
    } else {
        set grown [list [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2]
    }
    rect metal1 {*}$grown
    rect metal2 {*}$grown
    rect via1 $x1 $y1 $x2 $y2
}

# one kit device centred at x y; every instance of one cell name shares the
# first instance's generated layout. The kit's cells are symmetric about
# their origin, so centring the placed box holds whatever the orientation.
proc place {cell kind name x y orient args} {
    box 0um 0um 0um 0um
    if {[cellname list exists $cell] == 0} {
        set parameters [sky130::${kind}_defaults]
        foreach {key value} $args { dict set parameters $key $value }
        magic::gencell sky130::$kind $name {*}$parameters
        cellname rename [instance list celldef $name] $cell
    } else {
        getcell $cell
        identify $name
    }
    select cell $name
    foreach op $orient { eval $op }
    lassign [box values] x0 y0 x1 y1
    set dx [expr {round($x * 200) - ($x0 + $x1) / 2}]
    set dy [expr {round($y * 200) - ($y0 + $y1) / 2}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

# units of two fingers side by side, outer columns overlapped and shared
proc unitrow {cell prefix kind count pitch cx cy args} {
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$cx + ($k - ($count - 1) / 2.0) * $pitch}]
        place $cell $kind ${prefix}$k $x $cy {} {*}$args
        lappend centres $x
    }
    return $centres
}

# mirror row of two-finger units 1.28 um apart, sources low and drains high;
# the end dummies are tied off and the diode's drain is left to the caller.
# With split, the gate straps break either side of the diode, whose gates
# then stay apart from the copies'.
proc tail_row {tail yt half diode {split 0}} {
    set last [expr {[llength $tail] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set x [lindex $tail $k]
        set source [expr {$x - 0.64}]
        via1 [expr {$source - 0.13}] [expr {$yt - 1.8}] [expr {$source + 0.13}] [expr {$yt - 0.4}]
        if {$k == 0 || $k == $last} {
            via1 [expr {$x - 0.13}] [expr {$yt - 1.8}] [expr {$x + 0.13}] [expr {$yt - 0.4}]
            foreach sign {1 -1} {
                set y1 [expr {$yt + $sign * $half}]
                set y2 [expr {$yt + $sign * ($half + 0.16)}]
                set y3 [expr {$yt + $sign * ($half + 0.39)}]
                rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
                rect metal1 [expr {$x - 0.475}] $y2 [expr {$x + 0.475}] $y3
            }
        } elseif {$k != $diode} {
            via1 [expr {$x - 0.13}] [expr {$yt + 0.4}] [expr {$x + 0.13}] [expr {$yt + 1.8}]
        }
    }
    set source [expr {[lindex $tail end] + 0.64}]
    via1 [expr {$source - 0.13}] [expr {$yt - 1.8}] [expr {$source + 0.13}] [expr {$yt - 0.4}]
    set strap [expr {[lindex $tail 1] - 0.475}]
    set pieces [list $strap [expr {-$strap}]]
    if {$split} {
        set x [lindex $tail $diode]
        set pieces [list $strap [expr {$x - 0.805}] [expr {$x - 0.475}] [expr {$x + 0.475}] \
            [expr {$x + 0.805}] [expr {-$strap}]]
    }
    foreach {x1 x2} $pieces {
        rect metal1 $x1 [expr {$yt + $half + 0.16}] $x2 [expr {$yt + $half + 0.39}]
        rect metal1 $x1 [expr {$yt - $half - 0.39}] $x2 [expr {$yt - $half - 0.16}]
    }
}

# inner net named where the benches probe it; a label, not a port
proc netlabel {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}
