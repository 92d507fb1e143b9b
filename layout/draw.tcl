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

proc want {key device} {
    set found [rec $key.device]
    if {$found ne $device} {
        puts stderr "[file tail [info script]]: this layout draws $device for $key, the record asks for $found"
        quit -noprompt
    }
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

# CASCODE ROWS
# The cascode instance xm2 placed at x with its diffusion 2.0 um above the
# diffusion of the common-source instance xm1, from their measures before;
# its measure after.
proc place_cascode_row {top m1 m2 x} {
    set cs_diff [dict get $m1 nmos]
    set cc_diff [dict get $m2 hvnmos]
    set cc_bb [dict get $m2 bbox]
    place xm2 $x [expr {[lindex $cs_diff 3] + 2.0 - ([lindex $cc_diff 1] - [lindex $cc_bb 1])}]
    return [measure $top xm2 {hvnmos hvndiffc polycont}]
}

# Both rows' contacts and strips after placement, for dict with: the poly
# and diffusion contact boxes, the strip pitch, the centre of strip 0, the
# diffusion contacts' bottom and top and the strips' outer x of each row.
proc row_geometry {m1 m2 cs_nf cc_nf} {
    set cs_pc [dict get $m1 polycont]
    set cs_cd [dict get $m1 ndiffc]
    set cc_pc [dict get $m2 polycont]
    set cc_cd [dict get $m2 hvndiffc]
    set cs_pitch [expr {([lindex $cs_cd 2] - [lindex $cs_cd 0] - 0.16) / $cs_nf}]
    set cc_pitch [expr {([lindex $cc_cd 2] - [lindex $cc_cd 0] - 0.16) / $cc_nf}]
    set cs_s0 [expr {[lindex $cs_cd 0] + 0.08}]
    set cc_s0 [expr {[lindex $cc_cd 0] + 0.08}]
    return [dict create cs_pc $cs_pc cs_cd $cs_cd cc_pc $cc_pc cc_cd $cc_cd \
        cs_pitch $cs_pitch cc_pitch $cc_pitch cs_s0 $cs_s0 cc_s0 $cc_s0 \
        cs_lo [lindex $cs_cd 1] cs_hi [lindex $cs_cd 3] cc_lo [lindex $cc_cd 1] cc_hi [lindex $cc_cd 3] \
        cs_sx0 [expr {$cs_s0 - 0.15}] cs_sx1 [expr {$cs_s0 + $cs_nf * $cs_pitch + 0.15}] \
        cc_sx0 [expr {$cc_s0 - 0.15}] cc_sx1 [expr {$cc_s0 + $cc_nf * $cc_pitch + 0.15}]]
}

# Metal1 and Metal2 bus between the two rows, 0.4 um clear of both rows'
# diffusion contacts, with Metal1 from the common-source row's odd strips up
# into it and from the cascode row's odd strips down into it; its box.
proc row_bus {rows cs_nf cc_nf} {
    dict with rows {}
    set y0 [expr {$cs_hi + 0.40}]
    set y1 [expr {$cc_lo - 0.40}]
    set x0 [expr {min($cs_sx0, $cc_sx0)}]
    set x1 [expr {max($cs_sx1, $cc_sx1)}]
    R metal1 $x0 $y0 $x1 $y1
    R metal2 $x0 $y0 $x1 $y1
    R via1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    for {set k 1} {$k < $cs_nf} {incr k 2} {
        set x [expr {$cs_s0 + $k * $cs_pitch}]
        R metal1 [expr {$x - 0.15}] $cs_hi [expr {$x + 0.15}] $y0
    }
    for {set k 1} {$k < $cc_nf} {incr k 2} {
        set x [expr {$cc_s0 + $k * $cc_pitch}]
        R metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $cc_lo
    }
    return [list $x0 $y0 $x1 $y1]
}

# GUARD RING
# Ptap diffusion of the given width along the inside of a box, with one row
# of contacts 0.07 um inside it.
proc ptap_ring {x0 y0 x1 y1 {width 0.50}} {
    R psd $x0 $y0 $x1 [expr {$y0 + $width}]
    R psd $x0 [expr {$y1 - $width}] $x1 $y1
    R psd $x0 $y0 [expr {$x0 + $width}] $y1
    R psd [expr {$x1 - $width}] $y0 $x1 $y1
    set c0 0.07 ; set c1 [expr {$width - 0.07}]
    R psc [expr {$x0 + $c0}] [expr {$y0 + $c0}] [expr {$x1 - $c0}] [expr {$y0 + $c1}]
    R psc [expr {$x0 + $c0}] [expr {$y1 - $c1}] [expr {$x1 - $c0}] [expr {$y1 - $c0}]
    R psc [expr {$x0 + $c0}] [expr {$y0 + $c1}] [expr {$x0 + $c1}] [expr {$y1 - $c1}]
    R psc [expr {$x1 - $c1}] [expr {$y0 + $c1}] [expr {$x1 - $c0}] [expr {$y1 - $c1}]
}
