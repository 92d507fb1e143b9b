# Three stages over grounded shields, the feed's supply end at AC ground, a skin-effect Rs and a coupled group of three coils.
title = "network reference case, shielded ends"

[frequency]
start_ghz = 0.5
stop_ghz = 20
points = 79

[gate]
ls_nh = 1.1
rs_ohm = { f_ghz = [0, 5, 20], value = [1.2, 1.6, 3.0] }
cgs_pf = 0.40
ggs_ms = 0.5

[gate.left]
cox_ff = 15.5

[gate.right]
cox_ff = 15.5

[drain]
ls_nh = 1.0
rs_ohm = { f_ghz = [0, 5, 20], value = [0.5, 0.7, 1.4] }
cds_pf = 0.16
gds_ms = 0.3
cx_pf = 0.22

[drain.left]
cox_ff = 16

[drain.right]
cox_ff = 16

[cell]
gm_ms = 83
cgd_ff = 12
gm_phase_deg = { f_ghz = [0, 20], value = [0, -50] }
stages = 3

[network]
input_block_pf = 8
output_block_pf = 8
gate_termination_ohm = 45
drain_termination_ohm = 55
gate_termination_block_pf = 12
drain_termination_block_pf = 12
reference_ohm = 50

[network.feed]
ls_nh = 8
rs_ohm = 4

[[network.coupling]]
first = "g1"
second = "g2"
mutual_ph = -18

[[network.coupling]]
first = "g2"
second = "g3"
mutual_ph = -18

[[network.coupling]]
first = "g1"
second = "g3"
mutual_ph = 3

[[network.coupling]]
first = "d4"
second = "feed"
mutual_ph = -25
