if {[catch {
    source [file join [file dirname [info script]] spiral.tcl]
    spiral::with_shield_capacitance line_spiral
} message]} {
    puts stderr "line_spiral_cap.tcl: $message"
    exit 1
}
quit -noprompt
