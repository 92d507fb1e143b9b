if {[catch {
    source [file join [file dirname [info script]] spiral.tcl]
    spiral::own_netlist line line_spiral $env(LL_MODEL)
} message]} {
    puts stderr "line_spiral_cap.tcl: $message"
    exit 1
}
quit -noprompt
