* PUF pre-selection forced offset

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice

* supply
Vdd vdd 0 {vdd}

* reference
Vref vref_src 0 0.4
Rref vref_src vref 1k

* code as a swept voltage, decoded to sign and magnitude bits
Vcode code 0 0
Bsign sign_in 0 v = v(code) > -0.5 ? {vdd} : 0
Bmag0 mag0_in 0 v = {vdd} * (floor(abs(v(code)) + 0.25) - 2 * floor((abs(v(code)) + 0.25) / 2))
Bmag1 mag1_in 0 v = {vdd} * (floor((abs(v(code)) + 0.25) / 2) - 2 * floor((abs(v(code)) + 0.25) / 4))
Bmag2 mag2_in 0 v = {vdd} * floor((abs(v(code)) + 0.25) / 4)

* logic levels through kit buffers
Xbs sign_in 0 0 vdd vdd psel_sign sky130_fd_sc_hd__buf_2
Xbm0 mag0_in 0 0 vdd vdd psel_mag0 sky130_fd_sc_hd__buf_2
Xbm1 mag1_in 0 0 vdd vdd psel_mag1 sky130_fd_sc_hd__buf_2
Xbm2 mag2_in 0 0 vdd vdd psel_mag2 sky130_fd_sc_hd__buf_2
Xbh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
Xbl 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

xbias vref ref_p ref_n tail_sink psel_sign psel_mag0 psel_mag1 psel_mag2 low vdd 0 puf_bias

* tail current meter
Vtail tail tail_sink dc 0

* array in the amplify state, row 0 and column 0 selected
xcore ref_p ref_n tail
+ high low low low low low low low low low low low
+ high low low low high low low dout vdd 0 puf_core

.control
set num_threads=1

* Go straight to gmin stepping, which every operating point of this deck needs
option noopiter
echo "# code offset_mv ref_common_v diode_v tail_v tail_ua vr_v" > preselect.dat

* one operating point per code
set sink_low = 10
let code = -7
while code < 8
  alter Vcode dc = $&code
  op
  let offset_mv = 1000 * (v(ref_p) - v(ref_n))
  let ref_common = (v(ref_p) + v(ref_n)) / 2
  let diode = v(xbias.xmirrors.cm)
  let tail_v = v(tail)
  let tail_ua = 1e6 * i(Vtail)
  let vr = v(xbias.vr)
  echo "$&code $&offset_mv $&ref_common $&diode $&tail_v $&tail_ua $&vr" >> preselect.dat
  echo "code $&code forced $&offset_mv mV"

  * Keep the least Vds of the three DAC sinks
  let sink_a = v(xbias.xmirrors.sink0)
  let sink_b = v(xbias.xmirrors.sink1)
  let sink_c = v(xbias.xmirrors.sink2)
  let sink_ab = (sink_a + sink_b - abs(sink_a - sink_b)) / 2
  let sink_abc = (sink_ab + sink_c - abs(sink_ab - sink_c)) / 2
  let sink_low = ($sink_low + sink_abc - abs($sink_low - sink_abc)) / 2
  set sink_low = "$&sink_low"
  let code = code + 1
end
echo "pre-selection sweep written"
echo "dac_sink_vds_min_v = $sink_low"
.endc
.end
