if {[catch {
    source $env(LL_RECORD)
    source [file join [file dirname [info script]] spiral.tcl]

    array set line [spiral::from_record record spiral.line]
    set sizes [list $line(turns) $line(width_um) $line(space_um) $line(outer_um) \
        $line(lead_um) $line(shield_width_um)]

    # COIL DEVICE
    # Named and parameterised as the kit's inductor device, which is what
    # the kit's LVS deck finds in the drawn view and models/spiral.lib defines
    set model inductor2
    set inner [expr {$line(outer_um) - 2 * $line(turns) * $line(width_um) \
        - 2 * ($line(turns) - 1) * $line(space_um)}]
    load $model -silent
    erase *
    spiral::abstract [format "w=%su s=%su d=%su nr_r=%s" $line(width_um) \
        $line(space_um) $inner $line(turns)] {*}$sizes
    save $model.mag

    # EXTRACTION VIEW
    # The shield and its substrate tie are drawn as in the drawn view, so
    # that what they add is extracted here and not in the model
    load line_spiral -silent
    select top cell
    erase *
    box values 0 0 0 0
    getcell $model
    set half [spiral::outline {*}$sizes]
    spiral::shield $half $line(shield_width_um) $line(shield_slot_um)
    spiral::tie $half $line(shield_width_um)
    save line_spiral.mag

    extract all
    ext2spice lvs
    ext2spice cthresh 1
    ext2spice -o line_spiral.spice
} message]} {
    puts stderr "line_spiral_extract.tcl: $message"
    exit 1
}
quit -noprompt
