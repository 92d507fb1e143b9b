if {[catch {
    source $env(LL_RECORD)
    source [file join [file dirname [info script]] spiral.tcl]
    spiral::extraction_view line line_spiral
} message]} {
    puts stderr "line_spiral_extract.tcl: $message"
    exit 1
}
quit -noprompt
