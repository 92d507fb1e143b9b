
[cell]
drain_current_ma = 15.0             # per stage, class A

[cell.common_source]
device = "sg13_lv_nmos"
width_um = 360.0                    # total over all fingers
length_um = 0.13
fingers = 72

[cell.cascode]
device = "sg13_hv_nmos"
width_um = 120.0
length_um = 0.45
fingers = 24

[cell.gate_resistor]
device = "rsil"
width_um = 5.0
length_um = 1.0

[cell.cascode_decoupling]
device = "cap_cmim"
width_um = 40.0
length_um = 40.0

[cell.replica]
common_source_fingers = 24
cascode_fingers = 8

[spiral.line]
shape = "square"
turns = 3
width_um = 8.0
space_um = 2.5
outer_um = 110.0
lead_um = 10.0
shield_width_um = 2.0
shield_slot_um = 1.0

[spiral.feed]
shape = "square"
turns = 6
width_um = 11.0
space_um = 2.0
outer_um = 260.0
lead_um = 10.0
shield_width_um = 2.0
shield_slot_um = 1.0

# TERMINATIONS AND DC BLOCKS
[termination.gate.resistor]
device = "rppd"
ohm = 50.0
width_um = 19.0
length_um = 3.39
bar = 0                             # contact rows at the heads (CntB.h1)
peak_current_ma = 16.0

[termination.gate.return_cap]
device = "cap_cmim"
pf = 10.0
width_um = 57.7                     # of one plate
length_um = 57.7
plates = 2

[termination.drain.resistor]
device = "rppd"
ohm = 50.0
width_um = 35.0
length_um = 6.46
bar = 0
peak_current_ma = 30.0

[termination.drain.return_cap]
device = "cap_cmim"
pf = 10.0
width_um = 57.7
length_um = 57.7
plates = 2

[block.input]
device = "cap_cmim"
pf = 10.0
width_um = 57.7
length_um = 57.7
plates = 2

[block.output]
device = "cap_cmim"
pf = 10.0
width_um = 57.7
length_um = 57.7
plates = 2
