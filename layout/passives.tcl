source [file join [file dirname [info script]] draw.tcl]

# HELPERS

# Move an instance so that the lower left corner of one of its layers lands
# on a point.
proc place_by {top inst layer x y} {
    set m [measure $top $inst [list $layer]]
    set b [dict get $m bbox]
    set l [dict get $m $layer]
    place $inst [expr {[lindex $b 0] + $x - [lindex $l 0]}] [expr {[lindex $b 1] + $y - [lindex $l 1]}]
}

# Metals from one level to another over a box, joined by via regions inset
# by each via's enclosure (1 is Metal1, 6 TopMetal1, 7 TopMetal2).
proc stack {x1 y1 x2 y2 from to} {
    set inset {0 0.12 0.12 0.12 0.12 0.45 0.10}
    for {set k $from} {$k <= $to} {incr k} {
        R metal$k $x1 $y1 $x2 $y2
    }
    for {set k $from} {$k < $to} {incr k} {
        set i [lindex $inset $k]
        R via$k [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]
    }
}

# The record's plates, stacked in y and joined by the generator (top plates
# in TopMetal1, bottom plates in Metal5), with the cell renamed.
proc plates {key inst name} {
    want $key cap_cmim
    set w [rec $key.width_um]
    set l [rec $key.length_um]
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $inst w $w l $l ny [rec $key.plates] wmax $w lmax $l doports 0
    set old [child_of $inst]
    if {$old ne $name} { cellname rename $old $name }
    select clear
}

# Ptap ring with contacts and a band of Metal1 to Metal5 around a box.
proc ring {x0 y0 x1 y1 band} {
    ptap_ring $x0 $y0 $x1 $y1
    foreach side [list \
        [list $x0 $y0 $x1 [expr {$y0 + $band}]] \
        [list $x0 [expr {$y1 - $band}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $band}] $y1] \
        [list [expr {$x1 - $band}] $y0 $x1 $y1]] {
        foreach l {metal1 metal2 metal3 metal4 metal5} { R $l {*}$side }
    }
    # Vias in the band, clear of the contact row
    set v0 0.60 ; set v1 [expr {$band - 0.12}]
    foreach v {via1 via2 via3 via4} {
        R $v [expr {$x0 + $v0}] [expr {$y0 + $v0}] [expr {$x1 - $v0}] [expr {$y0 + $v1}]
        R $v [expr {$x0 + $v0}] [expr {$y1 - $v1}] [expr {$x1 - $v0}] [expr {$y1 - $v0}]
        R $v [expr {$x0 + $v0}] [expr {$y0 + $v1 + 0.3}] [expr {$x0 + $v1}] [expr {$y1 - $v1 - 0.3}]
        R $v [expr {$x1 - $v1}] [expr {$y0 + $v1 + 0.3}] [expr {$x1 - $v0}] [expr {$y1 - $v1 - 0.3}]
    }
}

proc finish {top children} {
    select top cell
    set b [box values]
    puts "$top: width [g [W $b]] um, height [g [H $b]] um"
    select clear
    save $top
    foreach c $children { load $c ; save $c }
    load $top
    gds write $top
    quit -noprompt
}

# TERMINATION
# The resistor lies left of the plates, its length along y. Its lower head
# is the line end, with its pin on TopMetal2 at the bottom edge. Its upper
# head joins the top plates in TopMetal1, and in the gate termination it
# also runs to the bias pin at the top edge. The bottom plates join the
# ring's band in Metal5, so the return current reaches VSS beside the plates.
proc draw_termination {top key line bias} {
    want $key.resistor rppd
    set rw [rec $key.resistor.width_um]
    set rl [rec $key.resistor.length_um]

    load $top
    units microns
    snap internal
    box 0 0 0 0
    magic::gencell sg13g2::rppd xr1 w $rw l $rl m 1 bar [rec $key.resistor.bar] guard 0 doports 0
    set old [child_of xr1]
    if {$old ne "${top}_r"} { cellname rename $old ${top}_r }
    select clear
    plates $key.return_cap xc1 ${top}_c

    set band 2.0
    set margin 2.0
    set head 4.0                        ;# landing of each head's stack
    set x_in [expr {$band + $margin}]

    # Resistor: its lower head's landing starts at the ring's inner margin.
    place xr1 $x_in [expr {$x_in + $head}]
    set rb [dict get [measure $top xr1 {}] bbox]
    set rx0 [lindex $rb 0] ; set rx1 [lindex $rb 2]
    set ry0 [lindex $rb 1] ; set ry1 [lindex $rb 3]

    # Plates: 6 um right of the resistor, bottom on the ring's inner margin.
    place_by $top xc1 metal5 [expr {$rx1 + 6.0}] $x_in
    set mc [measure $top xc1 {mimcap metal5}]
    set cm5 [dict get $mc metal5]
    set cmim [dict get $mc mimcap]

    set X1 [expr {[lindex $cm5 2] + $margin + $band}]
    set Y1 [expr {max([lindex $cm5 3], $ry1 + $head) + $margin + $band}]

    # Lower head: Metal2 landing down from the head, stacked to TopMetal2,
    # which runs over the ring to the bottom edge.
    set lo_y0 [expr {$ry0 - $head}]
    R metal2 $rx0 $lo_y0 $rx1 [expr {$ry0 + 0.37}]
    stack $rx0 $lo_y0 $rx1 $ry0 2 7
    R metal7 $rx0 0 $rx1 $ry0
    pin $line metal7 $rx0 0 $rx1 $band

    # Upper head: Metal2 landing up from the head, stacked to TopMetal1,
    # which runs right to the top plates.
    set hi_y1 [expr {$ry1 + $head}]
    R metal2 $rx0 [expr {$ry1 - 0.37}] $rx1 $hi_y1
    stack $rx0 $ry1 $rx1 $hi_y1 2 6
    R metal6 $rx0 $ry1 [expr {[lindex $cmim 0] + 2.0}] $hi_y1
    # The bias node carries no current, so its strap to the top edge is narrow.
    if {$bias ne ""} {
        R metal6 $rx0 $ry1 [expr {$rx0 + 3.0}] $Y1
        pin $bias metal6 $rx0 [expr {$Y1 - $band}] [expr {$rx0 + 3.0}] $Y1
    }

    # Bottom plates to the ring's right side
    R metal5 [lindex $cm5 0] [lindex $cm5 1] $X1 [lindex $cm5 3]

    ring 0 0 $X1 $Y1 $band
    pin VSS metal5 [expr {$X1 - $band}] 0 $X1 $band

    finish $top [list ${top}_r ${top}_c]
}

# DC BLOCK
# The bottom plates face the pad, whose pin is on TopMetal2 at the left
# edge, and the top plates face the line, whose pin is on TopMetal2 at the
# right edge. The bottom plate's larger capacitance to the substrate then
# loads the pad side.
proc draw_block {top key pad line} {
    load $top
    units microns
    snap internal
    plates $key xc1 ${top}_c

    set tab 6.0
    place_by $top xc1 metal5 $tab 0
    set mc [measure $top xc1 {mimcap metal5}]
    set cm5 [dict get $mc metal5]
    set cmim [dict get $mc mimcap]
    set y0 [lindex $cm5 1] ; set y1 [lindex $cm5 3]

    # Pad side: Metal5 tab with TopVia1, its TopMetal1 2.5 um from the MIM,
    # which keeps it 0.6 um from the MIM (MIM.e) and 1.64 um from the top
    # plate 0.2 um inside it (TM1.b).
    set px1 [expr {[lindex $cmim 0] - 2.5}]
    R metal5 0 $y0 [lindex $cm5 0] $y1
    stack 0 $y0 $px1 $y1 5 7
    pin $pad metal7 0 $y0 2.0 $y1

    # Line side: TopMetal1 from the top plate past the bottom plate, to TopMetal2.
    set lx0 [expr {[lindex $cm5 2] + 0.6}]
    set X1 [expr {$lx0 + $tab}]
    R metal6 [expr {[lindex $cmim 2] - 2.0}] $y0 $X1 $y1
    stack $lx0 $y0 $X1 $y1 6 7
    pin $line metal7 [expr {$X1 - 2.0}] $y0 $X1 $y1

    finish $top [list ${top}_c]
}
