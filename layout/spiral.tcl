namespace eval spiral {}

# HELPERS
proc spiral::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc spiral::rect {layer x1 y1 x2 y2} {
    variable origin
    set left [snap [expr {min($x1, $x2) + $origin}]]
    set right [snap [expr {max($x1, $x2) + $origin}]]
    set bottom [snap [expr {min($y1, $y2) + $origin}]]
    set top [snap [expr {max($y1, $y2) + $origin}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# The spiral's fields from the sizing record array, as a list for array set
proc spiral::from_record {record_name key} {
    upvar #0 $record_name record
    set fields {}
    foreach field {shape turns width_um space_um outer_um lead_um shield_width_um shield_slot_um} {
        if {![info exists record($key.$field)]} {
            error "sizing record has no $key.$field"
        }
        lappend fields $field $record($key.$field)
    }
    return $fields
}

# One centreline segment of width w, squared off past both ends
proc spiral::segment {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc spiral::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Centreline corners of the coil, outer end first. Turn k runs at half-size
# a(k) and steps in by one pitch at the lower right corner, so both ends sit
# on the bottom side, the outer end at x = -c and the inner end at x = +c.
proc spiral::square_path {turns width space outer c} {
    set pitch [expr {$width + $space}]
    set a0 [expr {$outer / 2.0 - $width / 2.0}]
    set points [list [list [expr {-$c}] [expr {-$a0}]]]
    for {set k 0} {$k < $turns} {incr k} {
        set a [expr {$a0 - $k * $pitch}]
        set next [expr {$a - $pitch}]
        lappend points [list [expr {-$a}] [expr {-$a}]] [list [expr {-$a}] $a] \
            [list $a $a] [list $a [expr {-$next}]]
    }
    lappend points [list $c [expr {-($a0 - $turns * $pitch)}]]
    return $points
}

# SHIELD
# Metal1 strips in four triangles, each strip at right angles to the coil
# side above it. The strips meet only the outer frame, which is cut once at
# the middle of the top side, so the shield holds no closed loop.
proc spiral::shield {half strip slot} {
    set inner [expr {$half - $strip}]
    set gap [expr {$slot / 2.0}]

    rect metal1 [expr {-$half}] [expr {-$half}] $half [expr {-$inner}]
    rect metal1 [expr {-$half}] [expr {-$inner}] [expr {-$inner}] $inner
    rect metal1 $inner [expr {-$inner}] $half $inner
    rect metal1 [expr {-$half}] $inner [expr {-$gap}] $half
    rect metal1 $gap $inner $half $half

    set count 0
    for {set near $gap} {1} {set near [expr {$near + $strip + $slot}]} {
        set far [expr {$near + $strip}]
        if {$far > $inner - $slot} {break}
        set reach [expr {$far + $slot}]
        if {$reach >= $inner} {break}
        foreach sign {-1 1} {
            set x1 [expr {$sign * $near}]
            set x2 [expr {$sign * $far}]
            rect metal1 $x1 [expr {-$inner}] $x2 [expr {-$reach}]
            rect metal1 $x1 $reach $x2 $inner
            rect metal1 [expr {-$inner}] $x1 [expr {-$reach}] $x2
            rect metal1 $reach $x1 $inner $x2
        }
        incr count
    }
    return $count
}

# OUTLINE
# The IND marker, the three ports and the sizes that place them, shared by
# the drawn view and the abstract views so that their pins coincide. The
# ports lie in a 2 um band below the IND edge, because the kit's LVS deck
# takes the metal inside IND as the device body and finds no label there.
proc spiral::outline {turns width space outer lead strip {marker 1}} {
    variable origin
    if {$space < 2.0 || $width < 2.0} {
        error "spiral: TopMetal2 width and space must be 2.0 um or more (TM2.a, TM2.b)"
    }
    if {$lead < 2.0 + $space} {
        error "spiral: the lead of $lead um leaves no room below the IND edge"
    }
    set pitch [expr {$width + $space}]
    set half [expr {$outer / 2.0 + $lead}]
    set origin $half
    set edge [expr {-$half + 2.0}]
    set c [expr {$pitch / 2.0}]
    set a0 [expr {$outer / 2.0 - $width / 2.0}]
    if {$a0 - $turns * $pitch - $width / 2.0 < $c + $width / 2.0} {
        error "spiral: $turns turns do not fit inside $outer um"
    }

    if {$marker} {
        rect inductor [expr {-$half}] $edge $half $half
    }

    set h [expr {$width / 2.0}]
    pin LA metal7 [expr {-$c - $h}] [expr {-$half}] [expr {-$c + $h}] $edge
    pin LB metal7 [expr {$c - $h}] [expr {-$half}] [expr {$c + $h}] $edge
    pin VSS metal1 [expr {-$half}] [expr {-$half}] [expr {-$half + $strip}] $edge
    return [list $half $c $a0]
}

# SUBSTRATE TIE
# Ties the substrate under the coil to VSS, which the kit's LVS deck takes
# as the third terminal of its inductor
proc spiral::tie {half strip} {
    set x1 [expr {-$half + 0.2}]
    set x2 [expr {-$half + $strip - 0.2}]
    set y1 [expr {-$half + 0.2}]
    set y2 [expr {-$half + 1.8}]
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# COIL
proc spiral::draw {shape turns width space outer lead strip slot} {
    if {$shape ne "square"} {
        error "spiral::draw: shape $shape is not drawn by this generator"
    }
    lassign [outline $turns $width $space $outer $lead $strip] half c a0
    set pitch [expr {$width + $space}]
    set inner_end [expr {-($a0 - $turns * $pitch)}]

    # turns
    set points [square_path $turns $width $space $outer $c]
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x1 y1
        lassign [lindex $points $i] x2 y2
        segment metal7 $width $x1 $y1 $x2 $y2
    }

    # underpass
    segment metal6 $width $c $inner_end $c [expr {-$a0}]
    segment via6 $width $c $inner_end $c $inner_end
    segment via6 $width $c [expr {-$a0}] $c [expr {-$a0}]

    # leads
    segment metal7 $width [expr {-$c}] [expr {-$a0}] [expr {-$c}] [expr {-$half + $width / 2.0}]
    segment metal7 $width $c [expr {-$a0}] $c [expr {-$half + $width / 2.0}]

    set strips [shield $half $strip $slot]
    tie $half $strip
    return [list size [expr {2 * $half}] strips $strips]
}

# ABSTRACT
# Pins only, as a device that ext2spice writes as one subcircuit call. The
# coil metal is left out because it would join LA to LB. The IND marker is
# left out too, because over a subcell it cut the shield's extracted
# capacitance in the parent from 546 fF to 7 fF.
proc spiral::abstract {parameters turns width space outer lead strip} {
    outline $turns $width $space $outer $lead $strip 0
    property device primitive
    if {$parameters ne ""} {
        property parameter $parameters
    }
}
