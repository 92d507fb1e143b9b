* line spiral two-port bench: series inductance, resistance and Q

Xdut la lb 0 line_spiral

* PORTS
Vp1 la 0 dc 0 ac 1 portnum 1 z0 50
Vp2 lb 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 20 1e9 20e9
let z0 = 50
let den = (1 + s_1_1) * (1 + s_2_2) - s_1_2 * s_2_1
let y12 = -2 * s_1_2 / den / z0
let y11 = ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1) / den / z0
let series = -1 / y12
let omega = 2 * pi * frequency
let inductance_nh = imag(series) / omega * 1e9
let resistance_ohm = real(series)
let input = 1 / y11
let quality = imag(input) / real(input)
let l_1ghz_nh = inductance_nh[0]
let r_1ghz_ohm = resistance_ohm[0]
let r_7ghz_ohm = resistance_ohm[6]
let q_5ghz = quality[4]
echo l_1ghz_nh = $&l_1ghz_nh
echo r_1ghz_ohm = $&r_1ghz_ohm
echo r_7ghz_ohm = $&r_7ghz_ohm
echo q_5ghz = $&q_5ghz
.endc
.end
