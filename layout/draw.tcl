# Helpers of the Magic scripts that draw cells from the sizing record.
# Sourcing this file reads the record's Tcl named by LL_RECORD.
if {![info exists ::env(LL_RECORD)]} {
    puts stderr "[file tail [info script]]: set LL_RECORD to the sizing record's Tcl (build/record/twa_record.tcl)"
    quit -noprompt
}
source $::env(LL_RECORD)

# RECORD
proc rec {key} {
    global record
    if {![info exists record($key)]} {
        puts stderr "[file tail [info script]]: the sizing record has no $key"
        quit -noprompt
    }
    return $record($key)
}

# SHAPES
# Round to the 5 nm grid.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc R {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc band {x0 y0 x1 y1 layers} { foreach l $layers { R $l $x0 $y0 $x1 $y1 } }

proc pin {name layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

proc W {b} { return [expr {[lindex $b 2] - [lindex $b 0]}] }
proc H {b} { return [expr {[lindex $b 3] - [lindex $b 1]}] }

# INSTANCES
proc child_of {inst} {
    select cell $inst
    return [lindex [lindex [lindex [what -list] 2] 0] 1]
}

# Stable names for generated cells, from a list of instance and name pairs
proc rename_children {pairs} {
    foreach {inst name} $pairs {
        set old [child_of $inst]
        if {$old ne $name} { cellname rename $old $name }
    }
    select clear
}

# Bounding boxes of some layers of an unrotated instance, in the parent's
# microns, keyed by layer, plus "bbox".
proc measure {top inst layers} {
    select cell $inst
    set pb [box values]
    set child [child_of $inst]
    load $child
    select top cell
    set cb [box values]
    set dx [expr {[lindex $pb 0] - [lindex $cb 0]}]
    set dy [expr {[lindex $pb 1] - [lindex $cb 1]}]
    set out [dict create bbox $pb]
    foreach l $layers {
        select clear
        select top cell
        select area $l
        set b [select bbox]
        dict set out $l [list [expr {[lindex $b 0] + $dx}] [expr {[lindex $b 1] + $dy}] \
                              [expr {[lindex $b 2] + $dx}] [expr {[lindex $b 3] + $dy}]]
    }
    select clear
    load $top
    return $out
}

proc place {inst x y} {
    select cell $inst
    move to [g $x]um [g $y]um
    select clear
}
