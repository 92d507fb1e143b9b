if {[catch {
    source $env(LL_RECORD)
    source [file join [file dirname [info script]] spiral.tcl]
    spiral::drawn_view feed feed_spiral
} message]} {
    puts stderr "feed_spiral.tcl: $message"
    exit 1
}
quit -noprompt
