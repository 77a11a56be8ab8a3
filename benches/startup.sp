* PUF bias start-up from a supply ramp

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice

* supply ramp through the source resistance
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 10

* reference
Vref vref_src 0 0.4
Rref vref_src vref 1k

* logic levels through kit buffers on the ramping supply
Xbh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
Xbl 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* bias at code 0
xbias vref ref_p ref_n tail low low low low low vdd 0 puf_bias

* array in the amplify state, row 0 and column 0 selected
xcore ref_p ref_n tail
+ high low low low low low low low low low low low
+ high low low low high low low dout vdd 0 puf_core

.control
set num_threads=1
save v(xbias.vr) v(vref) v(vdd)

* ramp and hold
tran 5n 12u 0 5n
wrdata startup.dat v(xbias.vr) v(vref) v(vdd)
echo "start-up waveform written"
.endc
.end
