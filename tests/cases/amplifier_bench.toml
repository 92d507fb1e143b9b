# The four-stage amplifier of the network bench, with three couplings, at 1,001 points.
title = "network bench"

[frequency]
start_ghz = 0.1
stop_ghz = 20
points = 1001

[gate]
ls_nh = 1.08
rs_ohm = 1.6
cgs_pf = 0.42
ggs_ms = 1

[gate.left]
cox_ff = 30
csi_ff = 20
rsi_ohm = 500

[gate.right]
cox_ff = 31
csi_ff = 19
rsi_ohm = 520

[drain]
ls_nh = 1.08
rs_ohm = 1.6
cds_pf = 0.15
gds_ms = 0.3
cx_pf = 0.25

[drain.left]
cox_ff = 30
csi_ff = 20
rsi_ohm = 500

[drain.right]
cox_ff = 31
csi_ff = 19
rsi_ohm = 520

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
pad_ff = 50
gate_bias_kohm = 10

[network.feed]
ls_nh = 10
rs_ohm = 5
winding_ff = 30

[[network.coupling]]
first = "g1"
second = "g2"
mutual_ph = 20

[[network.coupling]]
first = "g1"
second = "d1"
mutual_ph = -15

[[network.coupling]]
first = "d5"
second = "feed"
mutual_ph = 30
