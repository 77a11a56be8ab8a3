* PUF input-referred noise in the amplify state

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* amplify state, cell r0c0, code 0
Xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2

* block with the noise input in series with ref_p
xbias vref ref_p_bias ref_n tail low low low low low vdd 0 puf_bias
Vin ref_p ref_p_bias dc 0 ac 1
xcore ref_p ref_n tail
+ high low low low low low low low low low low low
+ high low low low high low low dout vdd 0 puf_core

* output receiver
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2

* Hold the output latch in one state, because a balanced latch is a valid but noisy operating point.
.nodeset v(xcore.xlatch.q)=0 v(xcore.xlatch.qb)={vdd}

.control
set num_threads=1
op
print v(xcore.sens_p) v(xcore.sens_n) v(ref_p) v(tail)

* Sweep past 6.25 MHz, the noise bandwidth of the 80 ns window, which the post script integrates to.
noise v(xcore.sens_n, xcore.sens_p) Vin dec 50 1 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise_input.txt inoise_spectrum
.endc

.end
