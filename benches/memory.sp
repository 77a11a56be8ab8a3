* PUF sense amplifier memory of the previous bit

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* phase and code waveforms
* Four reads of cell r0c0 at codes +5, 0, -5 and 0, so each code-0 read follows a bit of known sign.
Vpre pre_n_in 0 pulse(0 {vdd} 10n 100p 100p 89.8n 100n)
Vtrig trig_in 0 pulse(0 {vdd} 90n 100p 100p 9.8n 100n)
Vcapture capture_in 0 pulse(0 {vdd} 90n 100p 100p 4.8n 100n)
Vsign sign_in 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
Vmag mag_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)

* logic drivers
Xb_pre pre_n_in 0 0 vdd_logic vdd_logic pre_n sky130_fd_sc_hd__buf_2
Xb_trig trig_in 0 0 vdd_logic vdd_logic trig sky130_fd_sc_hd__buf_2
Xb_capture capture_in 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__buf_2
Xb_sign sign_in 0 0 vdd_logic vdd_logic psel_sign sky130_fd_sc_hd__buf_2
Xb_mag0 mag_in 0 0 vdd_logic vdd_logic psel_mag0 sky130_fd_sc_hd__buf_2
Xb_mag2 mag_in 0 0 vdd_logic vdd_logic psel_mag2 sky130_fd_sc_hd__buf_2
Xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2

* block
xbias vref ref_p ref_n tail psel_sign psel_mag0 low psel_mag2 low vdd 0 puf_bias
xcore ref_p ref_n tail
+ high low low low low low low low low low low low
+ high low low low pre_n trig capture dout vdd 0 puf_core

* output receiver
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(xcore.sens_p) v(xcore.sens_n) v(ref_p) v(ref_n) v(dout)
tran 0.5n 400n

* write waves for the post script
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata memory_wave.txt v(xcore.sens_p) v(xcore.sens_n) v(ref_p) v(ref_n) v(dout)
.endc

.end
