* gain cell small-signal bench at its bias current

.include $ROOT/build/record/twa_record.param
.param drain_current = {cell_drain_current_ma * 1m}
.csparam drain_current = drain_current

* Finger resistance of the common-source gate, estimated by hand from the finger
* layout (poly contacted at one end, one contact a finger) with the GatPoly sheet
* resistance and the Cont resistance of the kit's ITF.
.param poly_sheet = 7.0
.param poly_contact = 15.0
.param finger_width = {cell_common_source_width_um / cell_common_source_fingers}
.param finger_resistance = {(poly_sheet * finger_width / cell_common_source_length_um / 3
+ + poly_contact) / cell_common_source_fingers}
.csparam finger_resistance = finger_resistance

* DUT
Xdut g d vg2 0 gain_cell

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vsense vdd feed 0
Lfeed feed d 1m
Vg2 vg2 0 2.0
Vg1 bias 0 0.6
Lgate bias g 1m

* PORTS
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cin p1 g 1
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cout d p2 1

.control
* The gate bias is found by bisection on the drain current, in a fixed 40 steps,
* so that the cell is measured at exactly the record's current. The bench
* bias_op runs it on the replica bias.
let low = 0.2
let high = 1.2
let step = 0
while step < 40
  let middle = (low + high) / 2
  alter vg1 dc = middle
  op
  if vsense#branch > drain_current
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
op
let id_ma = vsense#branch * 1e3
let vgs_v = v(g)
let vmid_v = v(xdut.mid)
echo id_ma = $&id_ma
echo vgs_v = $&vgs_v
echo vmid_v = $&vmid_v

* Y PARAMETERS AT 1 TO 12 GHZ
sp lin 12 1e9 12e9
let z0 = 50
let den = (1 + s_1_1) * (1 + s_2_2) - s_1_2 * s_2_1
let y11 = ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1) / den / z0
let y12 = -2 * s_1_2 / den / z0
let y21 = -2 * s_2_1 / den / z0
let omega = 2 * pi * frequency
let gm_ms = real(y21) * 1e3
let gm_abs_ms = mag(y21) * 1e3
let cin_ff = imag(y11) / omega * 1e15
let gm_1ghz_ms = gm_ms[0]
let gm_7ghz_ms = gm_abs_ms[6]
let cin_1ghz_ff = cin_ff[0]
let cin_7ghz_ff = cin_ff[6]
echo gm_1ghz_ms = $&gm_1ghz_ms
echo gm_7ghz_ms = $&gm_7ghz_ms
echo cin_1ghz_ff = $&cin_1ghz_ff
echo cin_7ghz_ff = $&cin_7ghz_ff
let y12_12ghz_ms = mag(y12[11]) * 1e3
echo y12_12ghz_ms = $&y12_12ghz_ms
let y22 = ((1 + s_1_1) * (1 - s_2_2) + s_1_2 * s_2_1) / den / z0
let re_y22_7ghz_ms = real(y22[6]) * 1e3
echo re_y22_7ghz_ms = $&re_y22_7ghz_ms

* GATE LINE LOSS PER SECTION
* A shunt admittance Y on a line of Z0 costs Re(Y) Z0 / 2 nepers. The second
* figure adds the estimated finger resistance in series with the input.
let yin = (1 - s_1_1) / (1 + s_1_1) / z0
let yin_fingers = 1 / (1 / yin + finger_resistance)
let loss = real(yin) * z0 / 2 * 1e3
let loss_fingers = real(yin_fingers) * z0 / 2 * 1e3
let gate_loss_7ghz_mnp = loss[6]
let gate_loss_fingers_7ghz_mnp = loss_fingers[6]
let finger_resistance_ohm = finger_resistance
echo finger_resistance_ohm = $&finger_resistance_ohm
echo gate_loss_7ghz_mnp = $&gate_loss_7ghz_mnp
echo gate_loss_fingers_7ghz_mnp = $&gate_loss_fingers_7ghz_mnp
.endc
.end
