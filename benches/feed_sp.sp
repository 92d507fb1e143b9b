feed spiral bench: series inductance, resistance and Q, the one port's self-resonance and its DC resistance

Xdut la lb 0 feed_spiral
Xdc dc 0 0 feed_spiral

* PORTS
Vp1 la 0 dc 0 ac 1 portnum 1 z0 50
Vp2 lb 0 dc 0 ac 0 portnum 2 z0 50
Idc 0 dc dc 1m

.control
op
let r_dc_ohm = v(dc) / 1e-3
echo r_dc_ohm = $&r_dc_ohm
sp lin 400 0.05e9 20e9
let z0 = 50
let den = (1 + s_1_1) * (1 + s_2_2) - s_1_2 * s_2_1
let y12 = -2 * s_1_2 / den / z0
let y11 = ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1) / den / z0
let series = -1 / y12
let omega = 2 * pi * frequency
let inductance_nh = imag(series) / omega * 1e9
let resistance_ohm = real(series)
let input = 1 / y11
let reactance = imag(input)
let magnitude = abs(input)

* points 19 and 99 lie at 1 and 5 GHz
let l_1ghz_nh = inductance_nh[19]
let r_1ghz_ohm = resistance_ohm[19]
let q_1ghz = imag(series[19]) / real(series[19])
let l_5ghz_nh = inductance_nh[99]
let r_5ghz_ohm = resistance_ohm[99]
let q_5ghz = imag(series[99]) / real(series[99])

* first fall of the one port's reactance through zero, LB grounded
let srf_ghz = -1
let k = 1
while k < length(frequency)
  if reactance[k - 1] > 0
    if reactance[k] <= 0
      let srf_ghz = (real(frequency[k - 1]) + (real(frequency[k]) - real(frequency[k - 1])) * reactance[k - 1] / (reactance[k - 1] - reactance[k])) / 1e9
      break
    end
  end
  let k = k + 1
end

* lowest abs(Z) of the one port from 1 to 8 GHz, points 19 to 159
let z_band_min_ohm = 1e12
let k = 19
while k <= 159
  if magnitude[k] < z_band_min_ohm
    let z_band_min_ohm = magnitude[k]
  end
  let k = k + 1
end

echo l_1ghz_nh = $&l_1ghz_nh
echo r_1ghz_ohm = $&r_1ghz_ohm
echo q_1ghz = $&q_1ghz
echo l_5ghz_nh = $&l_5ghz_nh
echo r_5ghz_ohm = $&r_5ghz_ohm
echo q_5ghz = $&q_5ghz
echo srf_ghz = $&srf_ghz
echo z_band_min_ohm = $&z_band_min_ohm
.endc
.end
