* terminations and DC blocks: impedance of each termination, series reactance of each DC block

* TERMINATIONS
* Each termination is fed 1 A of AC current at its line end, so that its node
* voltage is its impedance. The bias and supply reach it through 1 mH, as
* the gate bias and the drain feed do in the amplifier.
Xgate g vg1 0 gate_termination
Vbias bias 0 0.6
Lbias bias vg1 1m
Igate 0 g dc 0 ac 1

Xdrain d 0 drain_termination
Vdd vdd 0 {vdd}
Lfeed vdd d 1m
Idrain 0 d dc 0 ac 1

* DC BLOCKS
* Driven at the pad side with the line side shorted, so that the current in
* the short gives the series impedance alone.
Xin rfin gin dc_block_in
Vin rfin 0 dc 0 ac 1
Vgin gin 0 0

Xout rfout dout dc_block_out
Vout rfout 0 dc 0 ac 1
Vdout dout 0 0

.control
ac lin 8 1e9 8e9
let gate_re_1ghz_ohm = real(v(g)[0])
let gate_im_1ghz_ohm = imag(v(g)[0])
let gate_re_8ghz_ohm = real(v(g)[7])
let gate_im_8ghz_ohm = imag(v(g)[7])
let drain_re_1ghz_ohm = real(v(d)[0])
let drain_im_1ghz_ohm = imag(v(d)[0])
let drain_re_8ghz_ohm = real(v(d)[7])
let drain_im_8ghz_ohm = imag(v(d)[7])
let in_series = 1 / i(vgin)
let out_series = 1 / i(vdout)
let in_x_1ghz_ohm = imag(in_series[0])
let out_x_1ghz_ohm = imag(out_series[0])
echo gate_re_1ghz_ohm = $&gate_re_1ghz_ohm
echo gate_im_1ghz_ohm = $&gate_im_1ghz_ohm
echo gate_re_8ghz_ohm = $&gate_re_8ghz_ohm
echo gate_im_8ghz_ohm = $&gate_im_8ghz_ohm
echo drain_re_1ghz_ohm = $&drain_re_1ghz_ohm
echo drain_im_1ghz_ohm = $&drain_im_1ghz_ohm
echo drain_re_8ghz_ohm = $&drain_re_8ghz_ohm
echo drain_im_8ghz_ohm = $&drain_im_8ghz_ohm
echo in_x_1ghz_ohm = $&in_x_1ghz_ohm
echo out_x_1ghz_ohm = $&out_x_1ghz_ohm
.endc
.end
