if {[catch {
    source $env(LL_RECORD)
    source [file join [file dirname [info script]] spiral.tcl]

    set fields {shape turns width_um space_um outer_um lead_um shield_width_um shield_slot_um}
    foreach field $fields {
        if {![info exists record(spiral.line.$field)]} {
            error "sizing record has no spiral.line.$field"
        }
        set line($field) $record(spiral.line.$field)
    }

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
