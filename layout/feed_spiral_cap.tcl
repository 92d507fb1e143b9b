if {[catch {
    source [file join [file dirname [info script]] spiral.tcl]
    spiral::with_shield_capacitance feed_spiral
} message]} {
    puts stderr "feed_spiral_cap.tcl: $message"
    exit 1
}
quit -noprompt
