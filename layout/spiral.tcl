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

proc spiral::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Centreline half-size of ring k, counted from the outside
proc spiral::ring {width space outer k} {
    return [expr {$outer / 2.0 - $width / 2.0 - $k * ($width + $space)}]
}

# Centre of the descent of jumper k. The descents step one pitch apart
# about the coil's axis, so that no two jumpers come within the TopMetal1
# space of each other.
proc spiral::descent {turns width space k} {
    return [expr {($k - ($turns - 2) / 2.0) * ($width + $space)}]
}

# Centres of ring k's left and right ends on its bottom side. An end lies
# one pitch from the axis, or over the descent of the jumper that lands on
# it where that lies further out, so that the two jumpers that meet one
# ring stay a space apart from 5 turns on. The outer ring's left end is
# the outer lead, and the inner ring has no right end (its exit lead).
proc spiral::landings {turns width space k} {
    set pitch [expr {$width + $space}]
    set left [expr {-$pitch}]
    if {$k > 0} {
        set left [expr {min(-$pitch, [descent $turns $width $space [expr {$k - 1}]])}]
    }
    set right {}
    if {$k < $turns - 1} {
        set right [expr {max($pitch, [descent $turns $width $space $k])}]
    }
    return [list $left $right]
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
        # A strip shorter than it is wide would lie along the current.
        if {$inner - $reach < $strip - 1e-6} {break}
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
    if {$turns < 2 || $turns > 8} {
        error "spiral: the ring form is drawn with 2 to 8 turns, not $turns"
    }
    set pitch [expr {$width + $space}]
    set half [expr {$outer / 2.0 + $lead}]
    set origin $half
    set edge [expr {-$half + 2.0}]
    set h [expr {$width / 2.0}]
    # Every opening lies inside the innermost ring's span.
    set reach 0
    for {set k 0} {$k < $turns} {incr k} {
        foreach x [landings $turns $width $space $k] {
            if {$x ne ""} {
                set reach [expr {max($reach, abs($x))}]
            }
        }
    }
    if {[ring $width $space $outer [expr {$turns - 1}]] - $h < $reach + $width} {
        error "spiral: $turns turns do not fit inside $outer um"
    }

    if {$marker} {
        rect inductor [expr {-$half}] $edge $half $half
    }

    pin LA metal7 [expr {-$pitch - $h}] [expr {-$half}] [expr {-$pitch + $h}] $edge
    pin LB metal7 [expr {-$h}] [expr {-$half}] $h $edge
    pin VSS metal1 [expr {-$half}] [expr {-$half}] [expr {-$half + $strip}] $edge
    return $half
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
# One TopMetal2 ring per turn, each open at the middle of its bottom side.
# TopMetal1 jumpers under the openings step from each ring to the next one
# in, and the inner end leaves on TopMetal2 down through the openings.
# The kit's LVS deck takes the number of TopMetal2 pieces as the turns.
proc spiral::draw {shape turns width space outer lead strip slot} {
    if {$shape ne "square"} {
        error "spiral::draw: shape $shape is not drawn by this generator"
    }
    set half [outline $turns $width $space $outer $lead $strip]
    set h [expr {$width / 2.0}]
    set gap [expr {$h + $space}]
    set last [expr {$turns - 1}]

    # rings
    for {set k 0} {$k < $turns} {incr k} {
        set a [ring $width $space $outer $k]
        lassign [landings $turns $width $space $k] left right
        rect metal7 [expr {-$a - $h}] [expr {-$a - $h}] [expr {-$a + $h}] [expr {$a + $h}]
        rect metal7 [expr {-$a - $h}] [expr {$a - $h}] [expr {$a + $h}] [expr {$a + $h}]
        rect metal7 [expr {$a - $h}] [expr {-$a - $h}] [expr {$a + $h}] [expr {$a + $h}]
        rect metal7 [expr {-$a - $h}] [expr {-$a - $h}] [expr {$left + $h}] [expr {-$a + $h}]
        set start [expr {$k == $last ? -$h : $right - $h}]
        rect metal7 $start [expr {-$a - $h}] [expr {$a + $h}] [expr {-$a + $h}]
    }

    # leads
    set outside [ring $width $space $outer 0]
    set inside [ring $width $space $outer $last]
    rect metal7 [expr {-$gap - $width}] [expr {-$half}] [expr {-$gap}] [expr {-$outside}]
    rect metal7 [expr {-$h}] [expr {-$half}] $h [expr {-$inside}]

    # jumpers
    for {set k 0} {$k < $last} {incr k} {
        set y1 [expr {-[ring $width $space $outer $k]}]
        set y2 [expr {-[ring $width $space $outer [expr {$k + 1}]]}]
        set x [descent $turns $width $space $k]
        set from [lindex [landings $turns $width $space $k] 1]
        set to [lindex [landings $turns $width $space [expr {$k + 1}]] 0]
        rect metal6 [expr {$x - $h}] [expr {$y1 - $h}] [expr {$from + $h}] [expr {$y1 + $h}]
        rect metal6 [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        rect metal6 [expr {$to - $h}] [expr {$y2 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        rect via6 [expr {$from - $h}] [expr {$y1 - $h}] [expr {$from + $h}] [expr {$y1 + $h}]
        rect via6 [expr {$to - $h}] [expr {$y2 - $h}] [expr {$to + $h}] [expr {$y2 + $h}]
    }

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

# CELL VIEWS
# The drawn view of the record's spiral KEY as cell NAME, with its GDS
proc spiral::drawn_view {key name} {
    array set coil [from_record record spiral.$key]
    load $name -silent
    select top cell
    erase *
    set drawn [draw $coil(shape) $coil(turns) $coil(width_um) $coil(space_um) \
        $coil(outer_um) $coil(lead_um) $coil(shield_width_um) $coil(shield_slot_um)]
    puts "$name: $drawn"
    save $name.mag
    gds write $name.gds
}

# The extraction view: the coil as the kit's inductor device from a
# pin-only view, named and parameterised as the kit's LVS deck finds it in
# the drawn view and as models/spiral.lib defines it. The shield and its
# substrate tie are drawn as in the drawn view, so that what they add is
# extracted here and not in the model.
proc spiral::extraction_view {key name} {
    array set coil [from_record record spiral.$key]
    set sizes [list $coil(turns) $coil(width_um) $coil(space_um) $coil(outer_um) \
        $coil(lead_um) $coil(shield_width_um)]

    # coil device
    set model inductor2
    set inner [expr {$coil(outer_um) - 2 * $coil(turns) * $coil(width_um) \
        - 2 * ($coil(turns) - 1) * $coil(space_um)}]
    load $model -silent
    erase *
    abstract [format "w=%su s=%su d=%su nr_r=%s" $coil(width_um) \
        $coil(space_um) $inner $coil(turns)] {*}$sizes
    save $model.mag

    # shield around it
    load $name -silent
    select top cell
    erase *
    box values 0 0 0 0
    getcell $model
    set half [outline {*}$sizes]
    shield $half $coil(shield_width_um) $coil(shield_slot_um)
    tie $half $coil(shield_width_um)
    save $name.mag

    extract all
    ext2spice lvs
    ext2spice cthresh 1
    ext2spice -o $name.spice
}

# The capacitors to VSS of the model file's ladder for the coil of key,
# as a list of node and value in F. The ladder's .param on the geometry must
# be that of the extracted device, whose parameters are in um.
proc spiral::ladder_shield {model_file key device} {
    set handle [open $model_file]
    set text [read $handle]
    close $handle

    set number {([0-9.]+)}
    set pattern [string map [list @key@ $key @n@ $number] \
        {\n\.param coil_@key@ = \{abs\(turns - @n@\) < 0\.5 && abs\(width - @n@\) < 1e-3 && abs\(space - @n@\) < 1e-3 && abs\(d_in - @n@\) < 1e-3\}}]
    if {![regexp $pattern $text -> turns width space inner]} {
        error "$model_file holds no ladder for the $key spiral"
    }
    foreach {name wanted} [list nr_r $turns w $width s $space d $inner] {
        if {![dict exists $device $name] || abs([dict get $device $name] - $wanted) > 1e-3} {
            error "$model_file: the $key spiral's ladder is for $name = $wanted, and the extracted coil has [dict get $device]"
        }
    }

    set shield {}
    foreach {-> node value} [regexp -all -inline -line "^C${key}\[0-9\]+ (\\S+) VSS (\\S+)\$" $text] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$model_file: the $key spiral's capacitor at $node has the value $value"
        }
        lappend shield $node $value
    }
    if {[llength $shield] == 0} {
        error "$model_file: the $key spiral's ladder has no capacitors to VSS"
    }
    return $shield
}

# Magic finds the coil's capacitance to the shield in a flat extraction of
# the drawn view, where the coil's own metal shorts LA to LB, so it gives
# one total. The extraction view's coil is called with cshield=0, which
# leaves the model's own capacitance to the shield out, and Magic's total
# is written at the ladder's nodes in the proportions of the capacitors
# left out.
proc spiral::own_netlist {key name model_file} {
    gds read ../$name/$name.gds
    load $name
    select top cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o drawn.spice

    # coil to shield
    set total 0.0
    set found 0
    set handle [open drawn.spice]
    foreach line [split [read $handle] "\n"] {
        if {![string match -nocase {C*} $line]} {
            continue
        }
        lassign $line device first second value
        set nets [lsort [list $first $second]]
        if {$nets ni {{LA VSS} {LB VSS}}} {
            error "unexpected capacitor in the drawn view: $line"
        }
        if {![regexp {^([0-9.eE+-]+)([fp])$} $value -> number unit]} {
            error "capacitor value not in fF or pF: $line"
        }
        set total [expr {$total + $number * ($unit eq "p" ? 1000.0 : 1.0)}]
        incr found
    }
    close $handle
    if {$found == 0 || $total <= 0} {
        error "no capacitance from the coil to VSS in the drawn view"
    }

    # coil device of the extraction view
    set handle [open ../${name}_extract/$name.spice]
    set netlist [read $handle]
    close $handle
    set calls [regexp -all -inline -line {^(X\S+) LA LB VSS inductor2 (.*)$} $netlist]
    if {[llength $calls] != 3} {
        error "the extraction view's netlist has not one inductor2 from LA to LB"
    }
    lassign $calls call instance parameters
    set device {}
    foreach parameter $parameters {
        if {![regexp {^(\w+)=([0-9.]+)u?$} $parameter -> field value]} {
            error "unread parameter of the extracted coil: $parameter"
        }
        dict set device $field $value
    }
    set shield [ladder_shield $model_file $key $device]

    # Magic's total along the ladder
    set sum 0.0
    foreach {node value} $shield {
        set sum [expr {$sum + $value}]
    }
    set lines [list "$call cshield=0" \
        "* Magic's flat extraction of the drawn view: [format %.4f $total] fF from the coil to VSS, at the ladder's nodes" \
        "* $instance.n1 is the ladder's node n1 inside the coil, as ngspice names it"]
    set index 0
    foreach {node value} $shield {
        set net [expr {$node in {LA LB} ? $node : "$instance.$node"}]
        lappend lines [format "Cshield%d %s VSS %.6ff" $index $net [expr {$total * $value / $sum}]]
        incr index
    }
    set at [string first $call $netlist]
    set netlist [string replace $netlist $at [expr {$at + [string length $call] - 1}] [join $lines "\n"]]
    set handle [open $name.spice w]
    puts -nonewline $handle $netlist
    close $handle
}
