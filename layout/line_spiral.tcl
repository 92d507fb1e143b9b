if {[catch {
    source $env(LL_RECORD)
    source [file join [file dirname [info script]] spiral.tcl]

    array set line [spiral::from_record record spiral.line]

    # DRAWN VIEW
    load line_spiral -silent
    select top cell
    erase *
    set drawn [spiral::draw $line(shape) $line(turns) $line(width_um) $line(space_um) \
        $line(outer_um) $line(lead_um) $line(shield_width_um) $line(shield_slot_um)]
    puts "line_spiral: $drawn"
    save line_spiral.mag
    gds write line_spiral.gds
} message]} {
    puts stderr "line_spiral.tcl: $message"
    exit 1
}
quit -noprompt
