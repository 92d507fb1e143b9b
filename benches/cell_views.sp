* gain cell Y parameters and cascode gate impedance at its bias current

.include $ROOT/build/record/twa_record.param
.param drain_current = {cell_drain_current_ma * 1m}
.csparam drain_current = drain_current

* DUT
Xdut g d vg2 0 gain_cell

* PORTS
* Ideal sources at every port, so a unit drive on one port with the others
* shorted gives one column of the Y matrix.
Vg g 0 dc 0.6 ac 1
Vd d 0 dc {vdd} ac 0
Vg2 vg2 0 dc 2.0 ac 0

.control
* The gate bias is found by bisection on the drain current, in a fixed 40 steps.
let low = 0.2
let high = 1.2
let step = 0
while step < 40
  let middle = (low + high) / 2
  alter vg dc = middle
  op
  if -vd#branch > drain_current
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
op
let id_ma = -vd#branch * 1e3
echo id_ma = $&id_ma

* Y11 AND Y21
ac lin 12 1e9 12e9
let y11 = -vg#branch * 1e3
let y21 = -vd#branch * 1e3
foreach index 0 6 11
  let f_ghz = frequency[$index] / 1e9
  let re11 = real(y11[$index])
  let im11 = imag(y11[$index])
  let re21 = real(y21[$index])
  let im21 = imag(y21[$index])
  echo y11_ms $&f_ghz $&re11 $&im11
  echo y21_ms $&f_ghz $&re21 $&im21
end

* Y12 AND Y22
alter @vg[acmag] = 0
alter @vd[acmag] = 1
ac lin 12 1e9 12e9
let y12 = -vg#branch * 1e3
let y22 = -vd#branch * 1e3
foreach index 0 6 11
  let f_ghz = frequency[$index] / 1e9
  let re12 = real(y12[$index])
  let im12 = imag(y12[$index])
  let re22 = real(y22[$index])
  let im22 = imag(y22[$index])
  echo y12_ms $&f_ghz $&re12 $&im12
  echo y22_ms $&f_ghz $&re22 $&im22
end

* CASCODE GATE TO VSS
alter @vd[acmag] = 0
alter @vg2[acmag] = 1
ac lin 12 1e9 12e9
let z = -1 / vg2#branch
let re_z = real(z[6])
let im_z = imag(z[6])
echo z_vg2_ohm 7 $&re_z $&im_z
.endc
.end
