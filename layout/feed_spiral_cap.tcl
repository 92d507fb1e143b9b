if {[catch {
    source [file join [file dirname [info script]] spiral.tcl]
    spiral::own_netlist feed_spiral
} message]} {
    puts stderr "feed_spiral_cap.tcl: $message"
    exit 1
}
quit -noprompt
