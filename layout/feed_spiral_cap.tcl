if {[catch {
    source [file join [file dirname [info script]] spiral.tcl]
    spiral::own_netlist feed feed_spiral $env(LL_MODEL)
} message]} {
    puts stderr "feed_spiral_cap.tcl: $message"
    exit 1
}
quit -noprompt
