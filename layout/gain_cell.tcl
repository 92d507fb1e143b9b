source [file join [file dirname [info script]] draw.tcl]

set cs_w    [rec cell.common_source.width_um]
set cs_l    [rec cell.common_source.length_um]
set cs_nf   [rec cell.common_source.fingers]
set cc_w    [rec cell.cascode.width_um]
set cc_l    [rec cell.cascode.length_um]
set cc_nf   [rec cell.cascode.fingers]
set rg_w    [rec cell.gate_resistor.width_um]
set rg_l    [rec cell.gate_resistor.length_um]
set cd_w    [rec cell.cascode_decoupling.width_um]
set cd_l    [rec cell.cascode_decoupling.length_um]

foreach {key device} {cell.common_source sg13_lv_nmos cell.cascode sg13_hv_nmos cell.gate_resistor rsil
                      cell.cascode_decoupling cap_cmim} {
    want $key $device
}
if {$cs_nf % 2 || $cc_nf % 2} {
    puts stderr "gain_cell.tcl: finger counts must be even (sources on both outer strips)"
    quit -noprompt
}

# HELPERS

# Contact (via) region with metal painted around it by a margin on both sides.
proc V {via below above x1 y1 x2 y2 {m 0.06}} {
    R $below [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    R $above [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    R $via $x1 $y1 $x2 $y2
}

# DEVICES

set top gain_cell
load $top
units microns
snap internal
box 0 0 0 0

# Finger widths (the generators take w per finger, nf fingers in one row).
set cs_wf [expr {$cs_w / $cs_nf}]
set cc_wf [expr {$cc_w / $cc_nf}]

# The generator's drain strips are the even ones (VSS in the common-source row, D
# in the cascode row) and carry Via1 and Metal2. The odd strips are the cascode
# node and stay in Metal1, so that no Metal2 of the cascode node runs beside the
# drain's Metal2 or under its Metal3.
# Common-source: gate contacts at the bottom only.
magic::gencell sg13g2::sg13_lv_nmos xm1 w $cs_wf l $cs_l nf $cs_nf m 1 \
    topc 0 botc 1 conn_gates 1 guard 0 full_metal 1 \
    viasrc 0 viadrn 100 viagate 0 doports 0
# Cascode: gate contacts at the top only.
box 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos xm2 w $cc_wf l $cc_l nf $cc_nf m 1 \
    topc 1 botc 0 conn_gates 1 guard 0 full_metal 1 \
    viasrc 0 viadrn 100 viagate 0 doports 0
box 0 0 0 0
magic::gencell sg13g2::rsil xr1 w $rg_w l $rg_l m 1 bar 0 guard 0 doports 0
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xc1 w $cd_w l $cd_l wmax $cd_w lmax $cd_l doports 0

# Stable names for the generated cells.
rename_children {xm1 gain_cell_cs xm2 gain_cell_cc xr1 gain_cell_rg xc1 gain_cell_cd}

# FLOOR PLAN

set ringw  2.0     ;# ring metal band (Metal1..Metal4)
set psdw   0.50    ;# ring diffusion
set margin 1.0     ;# ring inner edge to devices

set m1 [measure $top xm1 {nmos ndiffc polycont}]
set m2 [measure $top xm2 {hvnmos hvndiffc polycont}]
set mr [measure $top xr1 {npolyres}]
set mc [measure $top xc1 {mimcc}]

set cs_bb [dict get $m1 bbox]
set cc_bb [dict get $m2 bbox]
set rg_bb [dict get $mr bbox]
set cd_bb [dict get $mc bbox]

# Device x: the cascode (the wider row) starts at the ring's inner edge plus margin;
# the common-source row and the resistor are centred under it.
set x_in [expr {$ringw + $margin}]
set cc_x0 $x_in
set cc_cx [expr {$cc_x0 + [W $cc_bb] / 2.0}]
set cs_x0 [expr {$cc_cx - [W $cs_bb] / 2.0}]
if {$cs_x0 < $x_in} {
    set shift [expr {$x_in - $cs_x0}]
    set cs_x0 $x_in
    set cc_x0 [expr {$cc_x0 + $shift}]
    set cc_cx [expr {$cc_cx + $shift}]
}
set cs_cx [expr {$cs_x0 + [W $cs_bb] / 2.0}]

# Resistor: centre 3.3 um up (clear of the ring), gate rail's poly contacts 1.8 um above it.
set rg_cy 3.3
set rg_x0 [expr {$cs_cx - [W $rg_bb] / 2.0}]
set rg_y0 [expr {$rg_cy - [H $rg_bb] / 2.0}]
place xr1 $rg_x0 $rg_y0

# Common-source row: bottom of its poly contacts at rg_cy + 1.8.
set off [dict get $m1 polycont]
set cs_pc_lo [expr {$rg_cy + 1.8}]
set cs_y0 [expr {$cs_pc_lo - ([lindex $off 1] - [lindex $cs_bb 1])}]
place xm1 $cs_x0 $cs_y0
set m1 [measure $top xm1 {nmos ndiffc polycont}]

# Cascode row: its diffusion 2.0 um above the common-source diffusion.
set m2 [place_cascode_row $top $m1 $m2 $cc_x0]
set rows [row_geometry $m1 $m2 $cs_nf $cc_nf]
dict with rows {}

# GATE PATH (G, RSIL, GATE RAIL)

set rg_bb [dict get [measure $top xr1 {npolyres}] bbox]
set rg_x0 [lindex $rg_bb 0] ; set rg_x1 [lindex $rg_bb 2]
set rg_y0 [lindex $rg_bb 1] ; set rg_y1 [lindex $rg_bb 3]
# The generator's terminal metal: Metal1 and Metal2 strips 0.29 um tall at both heads.
set pc_lo [lindex $cs_pc 1] ; set pc_hi [lindex $cs_pc 3]
# Gate rail: Metal1 from the resistor's upper head to the poly contact row, Metal2 over it.
R metal1 $cs_sx0 [expr {$rg_cy + 0.70}] $cs_sx1 $pc_hi
R metal2 $cs_sx0 [expr {$rg_cy + 0.56}] $cs_sx1 [expr {$pc_lo + 0.02}]
R via1 [expr {$cs_sx0 + 0.06}] [expr {$pc_lo - 0.70}] [expr {$cs_sx1 - 0.06}] [expr {$pc_lo - 0.06}]
# G strap: Metal2 from the bottom edge to the resistor's lower head.
set g_x0 [expr {$rg_x0 + 0.07}] ; set g_x1 [expr {$rg_x1 - 0.07}]
R metal2 $g_x0 0 $g_x1 [expr {$rg_cy - 0.60}]

# MID NODE

# Metal1 and Metal2 bus between the rows, with the common-source drains and
# the cascode sources (the odd strips of both rows) joined to it in Metal1.
lassign [row_bus $rows $cs_nf $cc_nf] mid_x0 mid_y0 mid_x1 mid_y1

# VSS: SOURCES, PLANE, RING

# Via2 on every common-source source strip (even strips) to the Metal3 plane.
for {set k 0} {$k <= $cs_nf} {incr k 2} {
    set x [expr {$cs_s0 + $k * $cs_pitch}]
    R via2 [expr {$x - 0.10}] [expr {$cs_lo + 0.01}] [expr {$x + 0.10}] [expr {$cs_hi - 0.01}]
}

# DRAIN: STRIPS, PLANE, STRAP

for {set k 0} {$k <= $cc_nf} {incr k 2} {
    set x [expr {$cc_s0 + $k * $cc_pitch}]
    R via2 [expr {$x - 0.10}] [expr {$cc_lo + 0.42}] [expr {$x + 0.10}] [expr {$cc_hi - 0.01}]
}
# The drain plane stops 0.3 um inside the diffusion's lower edge, clear of the cascode node's bus.
set d_x0 $cc_sx0 ; set d_x1 $cc_sx1
set d_y0 [expr {$cc_lo + 0.30}] ; set d_y1 [expr {$cc_hi + 0.10}]
foreach l {metal3 metal4 metal5} { R $l $d_x0 $d_y0 $d_x1 $d_y1 }
R via3 [expr {$d_x0 + 0.12}] [expr {$d_y0 + 0.12}] [expr {$d_x1 - 0.12}] [expr {$d_y1 - 0.12}]
R via4 [expr {$d_x0 + 0.12}] [expr {$d_y0 + 0.12}] [expr {$d_x1 - 0.12}] [expr {$d_y1 - 0.12}]
# Via2 regions were painted before the plane; repaint them so the plane keeps them.
for {set k 0} {$k <= $cc_nf} {incr k 2} {
    set x [expr {$cc_s0 + $k * $cc_pitch}]
    R via2 [expr {$x - 0.10}] [expr {$cc_lo + 0.42}] [expr {$x + 0.10}] [expr {$cc_hi - 0.01}]
}

# VG2: RAIL, STACK, CAP

set vg_y0 [expr {$pc_lo + 0.0}]
set cc_pc_lo [lindex $cc_pc 1] ; set cc_pc_hi [lindex $cc_pc 3]
set rail_m2_y0 [expr {$cc_hi + 0.045 + 0.35}]
set rail_y1 [expr {$cc_pc_hi + 0.80}]
R metal1 $cc_sx0 $cc_pc_lo $cc_sx1 $rail_y1
R metal2 $cc_sx0 $rail_m2_y0 $cc_sx1 $rail_y1
R via1 [expr {$cc_sx0 + 0.06}] [expr {$cc_pc_hi + 0.06}] [expr {$cc_sx1 - 0.06}] [expr {$rail_y1 - 0.06}]

# VG2 shield between the drain and the cascode node: a Metal1 strip over every
# cascode gate, between the two Metal1 strips beside it, and a Metal2 strip over
# every cascode-node strip, under the drain plane. Both join the rail. The
# drain's coupling to the cascode node turns Re Y22 negative at 7 GHz, and the
# shield takes it from 36 fF to 7 fF in the extracted cell, for about 145 fF
# more from D to VG2, which the drain line takes as output capacitance.
for {set k 0} {$k < $cc_nf} {incr k} {
    set x [expr {$cc_s0 + ($k + 0.5) * $cc_pitch}]
    R metal1 [expr {$x - 0.08}] [expr {$cc_lo - 0.05}] [expr {$x + 0.08}] [expr {$cc_pc_lo + 0.10}]
}
for {set k 1} {$k < $cc_nf} {incr k 2} {
    set x [expr {$cc_s0 + $k * $cc_pitch}]
    R metal2 [expr {$x - 0.15}] $cc_lo [expr {$x + 0.15}] $rail_m2_y0
}

# Stack Metal2..TopMetal1 at the left end, above the rail, then TopMetal1 to the cap's top plate.
set st_x0 $cc_sx0
set st_x1 [expr {$st_x0 + 3.0}]
set st_y0 [expr {$d_y1 + 2.0}]
set st_y1 [expr {$st_y0 + 3.0}]
R metal2 $st_x0 $rail_m2_y0 $st_x1 $st_y1
foreach l {metal3 metal4 metal5 metal6} { R $l $st_x0 $st_y0 $st_x1 $st_y1 }
R via2 [expr {$st_x0 + 0.12}] [expr {$st_y0 + 0.12}] [expr {$st_x1 - 0.12}] [expr {$st_y1 - 0.12}]
R via3 [expr {$st_x0 + 0.12}] [expr {$st_y0 + 0.12}] [expr {$st_x1 - 0.12}] [expr {$st_y1 - 0.12}]
R via4 [expr {$st_x0 + 0.12}] [expr {$st_y0 + 0.12}] [expr {$st_x1 - 0.12}] [expr {$st_y1 - 0.12}]
R via5 [expr {$st_x0 + 0.45}] [expr {$st_y0 + 0.45}] [expr {$st_x1 - 0.45}] [expr {$st_y1 - 0.45}]

# Cap: Metal5 plate 1.5 um right of the stack, bottom level with the stack.
set cd_bb [dict get $mc bbox]
set cd_x0 [expr {$st_x1 + 1.5}]
set cd_y0 $st_y0
place xc1 $cd_x0 $cd_y0
set mc [measure $top xc1 {mimcc}]
set cd_bb [dict get $mc bbox]
set cd_tm [dict get $mc mimcc]
R metal6 $st_x0 $st_y0 [expr {[lindex $cd_tm 0] + 1.0}] $st_y1

# VG2 rail in Metal3 and Metal4 as well, 4.9 um tall, which joins the stack.
# With Metal1 and Metal2 alone the far cascode gates sat some ohms from the
# cap, and the drain's coupling to VG2 turned that into reverse gain. Under
# 5 um the wide-metal spacing (M3.f, M4.f) to the drain plane does not apply.
set vr_y1 [expr {$rail_m2_y0 + 4.90}]
foreach l {metal3 metal4} { R $l $cc_sx0 $rail_m2_y0 $cc_sx1 $vr_y1 }
R via2 [expr {$cc_sx0 + 0.12}] [expr {$rail_m2_y0 + 0.12}] [expr {$cc_sx1 - 0.12}] [expr {$rail_y1 - 0.12}]
R via3 [expr {$cc_sx0 + 0.12}] [expr {$rail_m2_y0 + 0.12}] [expr {$cc_sx1 - 0.12}] [expr {$vr_y1 - 0.12}]

# RING AND OUTLINE

set cell_x1 [expr {max($mid_x1, $cc_sx1, [lindex $cd_bb 2]) + $margin + $ringw}]
set cell_y1 [expr {[lindex $cd_bb 3] + $margin + $ringw}]
set X1 $cell_x1 ; set Y1 $cell_y1
set rw $ringw

# Diffusion ring with contacts, on the outer edge.
ptap_ring 0 0 $X1 $Y1 $psdw
# Metal1 band.
R metal1 0 0 $X1 $rw
R metal1 0 [expr {$Y1 - $rw}] $X1 $Y1
R metal1 0 0 $rw $Y1
R metal1 [expr {$X1 - $rw}] 0 $X1 $Y1

# Metal2..Metal4 on the sides and the top; Metal2 leaves a gap for G on the bottom side.
set gap0 [expr {$g_x0 - 0.6}] ; set gap1 [expr {$g_x1 + 0.6}]
set vi0 0.60 ; set vi1 [expr {$rw - 0.12}]
band 0 [expr {$Y1 - $rw}] $X1 $Y1 {metal2 metal3 metal4}
band 0 0 $rw $Y1 {metal2 metal3 metal4}
band [expr {$X1 - $rw}] 0 $X1 $Y1 {metal2 metal3 metal4}
band 0 0 $gap0 $rw {metal2}
band $gap1 0 $X1 $rw {metal2}
# VSS plane (Metal3 to Metal5) over the ring's bottom side and the common-source
# row, so that every source strip's Via2 lands on it and the source current
# leaves the cell's bottom edge within a few microns.
set pl_y1 [expr {$cs_hi + 0.10}]
band 0 0 $X1 $pl_y1 {metal3 metal4 metal5}
# Vias in the ring band (Metal1-2-3-4): top side and both sides.
foreach v {via1 via2 via3} {
    R $v $vi0 [expr {$Y1 - $vi1}] [expr {$X1 - $vi0}] [expr {$Y1 - $vi0}]
    R $v $vi0 $vi0 $vi1 [expr {$Y1 - $vi0}]
    R $v [expr {$X1 - $vi1}] $vi0 [expr {$X1 - $vi0}] [expr {$Y1 - $vi0}]
}
# Bottom side: via1 and via2 beside the G gap, via3 along the whole plane.
foreach v {via1 via2} {
    R $v [expr {$vi1 + 0.3}] $vi0 [expr {$gap0 - 0.12}] $vi1
    R $v [expr {$gap1 + 0.12}] $vi0 [expr {$X1 - $vi1 - 0.3}] $vi1
}
R via3 [expr {$vi1 + 0.3}] [expr {$vi0}] [expr {$X1 - $vi1 - 0.3}] [expr {$pl_y1 - 0.12}]
R via4 [expr {$vi1 + 0.3}] [expr {$vi0}] [expr {$X1 - $vi1 - 0.3}] [expr {$pl_y1 - 0.12}]
# Common-source source vias to the plane (repaint after the plane).
for {set k 0} {$k <= $cs_nf} {incr k 2} {
    set x [expr {$cs_s0 + $k * $cs_pitch}]
    R via2 [expr {$x - 0.10}] [expr {$cs_lo + 0.01}] [expr {$x + 0.10}] [expr {$cs_hi - 0.01}]
}

# Cap bottom plate (Metal5) to the ring's top side by a tab with Via4.
R metal5 [lindex $cd_bb 0] [expr {[lindex $cd_bb 3] - 0.5}] [lindex $cd_bb 2] [expr {$Y1 - 0.1}]
R via4 [expr {[lindex $cd_bb 0] + 0.12}] [expr {$Y1 - $vi1}] [expr {[lindex $cd_bb 2] - 0.12}] [expr {$Y1 - $vi0}]

# Drain strap: TopMetal1 over the drain plane, and from the plane to the top edge beside the cap.
set dtm_x0 [expr {[lindex $cd_tm 2] + 2.0}]
if {$d_x1 - $dtm_x0 < 5.0} {
    puts stderr "gain_cell.tcl: the cascode row ([g [expr {$d_x1 - $d_x0}]] um) is too narrow to pass the drain strap beside the cap; this floor plan needs a new place for the cap"
    quit -noprompt
}
R metal6 $d_x0 $d_y0 $d_x1 $d_y1
R metal6 $dtm_x0 $d_y0 $d_x1 $Y1
R via5 [expr {$d_x0 + 0.45}] [expr {$d_y0 + 0.35}] [expr {$d_x1 - 0.45}] [expr {$d_y1 - 0.35}]

# PINS

pin G metal2 $g_x0 0 $g_x1 1.0
pin D metal6 $dtm_x0 [expr {$Y1 - 2.0}] $d_x1 $Y1
pin VG2 metal6 $st_x0 $st_y0 $st_x1 $st_y1
# VSS on the plane at the bottom edge, beside G, where the source current leaves the cell.
pin VSS metal4 [expr {$gap1 + 0.5}] 0 [expr {$gap1 + 5.5}] $rw

# WRITE

select top cell
puts "gain_cell: width [g $X1] um, height [g $Y1] um"
puts "gain_cell: common-source $cs_nf fingers of [g $cs_wf] um at pitch [g $cs_pitch] um, gate contacts at the bottom"
puts "gain_cell: cascode $cc_nf fingers of [g $cc_wf] um at pitch [g $cc_pitch] um, gate contacts at the top"
select clear
save $top
foreach c {gain_cell_cs gain_cell_cc gain_cell_rg gain_cell_cd} { load $c ; save $c }
load $top
gds write $top
quit -noprompt
