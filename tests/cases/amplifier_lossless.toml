# Four stages whose lines, cells and feed have no loss, so that only the terminations and ports damp the network.
title = "network reference case, lossless lines"

[frequency]
start_ghz = 0.1
stop_ghz = 30
points = 137

[gate]
ls_nh = 1.1
rs_ohm = 0
cgs_pf = 0.42

[drain]
ls_nh = 1.0
rs_ohm = 0
cds_pf = 0.16
cx_pf = 0.22

[cell]
gm_ms = 83
cgd_ff = 10
stages = 4

[network]
input_block_pf = 10
output_block_pf = 10
gate_termination_ohm = 50
drain_termination_ohm = 50
gate_termination_block_pf = 10
drain_termination_block_pf = 10
decoupling_pf = 20

[network.feed]
ls_nh = 10
rs_ohm = 0
winding_ff = 30

[[network.coupling]]
first = "g2"
second = "g3"
mutual_ph = -20

[[network.coupling]]
first = "d1"
second = "d2"
mutual_ph = -20
