source [file join [file dirname [info script]] passives.tcl]
draw_termination gate_termination termination.gate G {VG1}
