# Magic finds the coil's capacitance to the shield in a flat extraction of the
# drawn view, where the coil's own metal shorts LA to LB. That capacitance is
# split half to each end and added to the device netlist of the extraction
# view, which the model of the coil leaves it to.
if {[catch {
    gds read ../line_spiral/line_spiral.gds
    load line_spiral
    select top cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o drawn.spice

    # COIL TO SHIELD
    set total 0.0
    set found 0
    set handle [open drawn.spice]
    foreach line [split [read $handle] "\n"] {
        if {![string match -nocase {C*} $line]} {
            continue
        }
        lassign $line name first second value
        set nets [lsort [list $first $second]]
        if {$nets ni {{LA VSS} {LB VSS}}} {
            error "unexpected capacitor in the drawn view: $line"
        }
        if {![regexp {^([0-9.eE+-]+)f$} $value -> femtofarads]} {
            error "capacitor value not in fF: $line"
        }
        set total [expr {$total + $femtofarads}]
        incr found
    }
    close $handle
    if {$found == 0 || $total <= 0} {
        error "no capacitance from the coil to VSS in the drawn view"
    }

    # COMPOSED NETLIST
    set half [format %.4f [expr {$total / 2.0}]]
    set handle [open ../line_spiral_extract/line_spiral.spice]
    set device [read $handle]
    close $handle
    if {[regsub {\n\.ends} $device "\nCshield_a LA VSS ${half}f\nCshield_b LB VSS ${half}f\n.ends" device] != 1} {
        error "the extraction view's netlist has no .ends"
    }
    set handle [open line_spiral.spice w]
    puts -nonewline $handle $device
    close $handle
} message]} {
    puts stderr "line_spiral_cap.tcl: $message"
    exit 1
}
quit -noprompt
