source [file join [file dirname [info script]] passives.tcl]
draw_block dc_block_in block.input RFIN G
