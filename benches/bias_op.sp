* gain cell on the replica bias, operating point at the record's drain current

.include $ROOT/build/record/twa_record.param
.param density = {cell_drain_current_ma * 1m / cell_common_source_fingers}
.param bias_current = {density * cell_replica_common_source_fingers}

* DUT
Xbias vg2 vg1 0 replica_bias
Xdut vg1 d vg2 0 gain_cell

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vsense vdd d 0
Ibias vdd vg2 {bias_current}

.control
op
let id_ma = vsense#branch * 1e3
let vmid_v = v(xdut.mid)
let vg1_v = v(vg1)
let vg2_v = v(vg2)
let ibias_ma = @ibias[dc] * 1e3
echo id_ma = $&id_ma
echo vmid_v = $&vmid_v
echo vg1_v = $&vg1_v
echo vg2_v = $&vg2_v
echo ibias_ma = $&ibias_ma
.endc
.end
