* PUF reference loop gain

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice

* supply and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* logic levels through kit buffers
Vhigh high_in 0 {vdd}
Xbh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
Xbl 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* closed-loop copy for the DC check
xclosed vref cref_p cref_n ctail low low low low low vdd 0 puf_bias

* loop broken at the OTA output
xota vref vr out low pd_b vdd 0 puf_bias_ota
Lbreak out drive 1G
Cinject inject drive 1
Vinject inject 0 dc 0 ac 1
xmirrors drive vr ref_p ref_n tail low low low low low pd_b vdd 0 puf_bias_mirrors

* array in the amplify state, row 0 and column 0 selected
xcore ref_p ref_n tail
+ high low low low low low low low low low low low
+ high low low low high low low dout vdd 0 puf_core

.control
set num_threads=1

* check the operating point against the closed loop
op
let loop_vr_mv = 1000 * v(vr)
let closed_vr_mv = 1000 * v(xclosed.vr)
echo "loop_vr_mv = $&loop_vr_mv"
echo "closed_vr_mv = $&closed_vr_mv"

* sweep the loop gain
ac dec 40 10 1g
let loop = -v(out)/v(drive)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.dat loop_re loop_im
echo "loop gain written"
.endc
.end
