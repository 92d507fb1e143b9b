source [file join [file dirname [info script]] passives.tcl]
draw_termination drain_termination termination.drain D {}
