source [file join [file dirname [info script]] draw.tcl]

# The replica's fingers have the cell's width and length.
set cs_l    [rec cell.common_source.length_um]
set cs_wf   [expr {[rec cell.common_source.width_um] / [rec cell.common_source.fingers]}]
set cs_nf   [rec cell.replica.common_source_fingers]
set cc_l    [rec cell.cascode.length_um]
set cc_wf   [expr {[rec cell.cascode.width_um] / [rec cell.cascode.fingers]}]
set cc_nf   [rec cell.replica.cascode_fingers]

want cell.common_source sg13_lv_nmos
want cell.cascode sg13_hv_nmos
if {$cs_nf % 2 || $cc_nf % 2} {
    puts stderr "replica_bias.tcl: finger counts must be even (the outer strips of both rows are alike)"
    quit -noprompt
}

# DEVICES

set top replica_bias
load $top
units microns
snap internal
box 0 0 0 0

# The generator's drain strips are the even ones. They are VSS in the
# common-source row, where they carry Via1 and Metal2 for the VSS plane, and
# VG2 in the cascode row. The odd strips of both rows are VG1.
# Common-source: gate contacts at the bottom only.
magic::gencell sg13g2::sg13_lv_nmos xm1 w $cs_wf l $cs_l nf $cs_nf m 1 \
    topc 0 botc 1 conn_gates 1 guard 0 full_metal 1 \
    viasrc 0 viadrn 100 viagate 0 doports 0
# Cascode: gate contacts at the top only.
box 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos xm2 w $cc_wf l $cc_l nf $cc_nf m 1 \
    topc 1 botc 0 conn_gates 1 guard 0 full_metal 1 \
    viasrc 0 viadrn 0 viagate 0 doports 0

# Stable names for the generated cells.
rename_children {xm1 replica_bias_cs xm2 replica_bias_cc}

# FLOOR PLAN

set ringw  2.0     ;# ring metal band (Metal1..Metal3)
set psdw   0.50    ;# ring diffusion
set margin 1.0     ;# ring inner edge to devices

set m1 [measure $top xm1 {nmos ndiffc polycont}]
set m2 [measure $top xm2 {hvnmos hvndiffc polycont}]
set cs_bb [dict get $m1 bbox]
set cc_bb [dict get $m2 bbox]

# The wider row starts at the ring's inner edge plus margin, the other is centred on it.
set x_in [expr {$ringw + $margin}]
set wide [expr {max([W $cs_bb], [W $cc_bb])}]
set cx [expr {$x_in + $wide / 2.0}]
set cs_x0 [expr {$cx - [W $cs_bb] / 2.0}]
set cc_x0 [expr {$cx - [W $cc_bb] / 2.0}]

# Common-source row: its bounding box starts at the ring's inner edge plus margin.
set cs_y0 $x_in
place xm1 $cs_x0 $cs_y0
set m1 [measure $top xm1 {nmos ndiffc polycont}]

# Cascode row: its diffusion 2.0 um above the common-source diffusion.
set m2 [place_cascode_row $top $m1 $m2 $cc_x0]
set rows [row_geometry $m1 $m2 $cs_nf $cc_nf]
dict with rows {}
set pc_lo [lindex $cs_pc 1] ; set pc_hi [lindex $cs_pc 3]
set cc_pc_lo [lindex $cc_pc 1] ; set cc_pc_hi [lindex $cc_pc 3]

# VG1: BUS, COMMON-SOURCE DIODE

# Metal1 and Metal2 bus between the rows, with the common-source drains and
# the cascode sources (the odd strips of both rows) joined to it in Metal1.
lassign [row_bus $rows $cs_nf $cc_nf] bus_x0 bus_y0 bus_x1 bus_y1
# Gate rail under the common-source row, and the drains down into it.
R metal1 $cs_sx0 $pc_lo $cs_sx1 $pc_hi
for {set k 1} {$k < $cs_nf} {incr k 2} {
    set x [expr {$cs_s0 + $k * $cs_pitch}]
    R metal1 [expr {$x - 0.15}] $pc_hi [expr {$x + 0.15}] $cs_lo
}

# VG2: RAIL, CASCODE DIODE

set rail_y1 [expr {$cc_pc_hi + 0.80}]
R metal1 $cc_sx0 $cc_pc_lo $cc_sx1 $rail_y1
R metal2 $cc_sx0 $cc_pc_lo $cc_sx1 $rail_y1
R via1 [expr {$cc_sx0 + 0.06}] [expr {$cc_pc_hi + 0.06}] [expr {$cc_sx1 - 0.06}] [expr {$rail_y1 - 0.06}]
# Cascode drains (even strips) up into the rail.
for {set k 0} {$k <= $cc_nf} {incr k 2} {
    set x [expr {$cc_s0 + $k * $cc_pitch}]
    R metal1 [expr {$x - 0.15}] $cc_hi [expr {$x + 0.15}] $cc_pc_lo
}

# RING AND OUTLINE

set X1 [expr {$x_in + $wide + $margin + $ringw}]
set Y1 [expr {$rail_y1 + $margin + $ringw}]
set rw $ringw

# Diffusion ring with contacts, on the outer edge.
ptap_ring 0 0 $X1 $Y1 $psdw

# Metal1 to Metal3 band, with Via1 and Via2 all round.
foreach side [list [list 0 0 $X1 $rw] [list 0 [expr {$Y1 - $rw}] $X1 $Y1] \
                   [list 0 0 $rw $Y1] [list [expr {$X1 - $rw}] 0 $X1 $Y1]] {
    band {*}$side {metal1 metal2 metal3}
}
set vi0 0.60 ; set vi1 [expr {$rw - 0.12}]
foreach v {via1 via2} {
    R $v $vi0 $vi0 [expr {$X1 - $vi0}] $vi1
    R $v $vi0 [expr {$Y1 - $vi1}] [expr {$X1 - $vi0}] [expr {$Y1 - $vi0}]
    R $v $vi0 $vi1 $vi1 [expr {$Y1 - $vi1}]
    R $v [expr {$X1 - $vi1}] $vi1 [expr {$X1 - $vi0}] [expr {$Y1 - $vi1}]
}

# VSS plane (Metal3) from the ring's bottom side over the common-source row,
# with Via2 on every source strip (even strips).
set pl_y1 [expr {$cs_hi + 0.10}]
R metal3 0 0 $X1 $pl_y1
for {set k 0} {$k <= $cs_nf} {incr k 2} {
    set x [expr {$cs_s0 + $k * $cs_pitch}]
    R via2 [expr {$x - 0.10}] [expr {$cs_lo + 0.01}] [expr {$x + 0.10}] [expr {$cs_hi - 0.01}]
}

# PINS

pin VG2 metal2 $cc_sx0 $cc_pc_hi $cc_sx1 $rail_y1
pin VG1 metal2 $bus_x0 $bus_y0 $bus_x1 $bus_y1
pin VSS metal1 0 0 $X1 $rw

# WRITE

select top cell
puts "replica_bias: width [g $X1] um, height [g $Y1] um"
puts "replica_bias: common-source $cs_nf fingers of [g $cs_wf] um at pitch [g $cs_pitch] um, gate contacts at the bottom"
puts "replica_bias: cascode $cc_nf fingers of [g $cc_wf] um at pitch [g $cc_pitch] um, gate contacts at the top"
select clear
save $top
foreach c {replica_bias_cs replica_bias_cc} { load $c ; save $c }
load $top
gds write $top
quit -noprompt
