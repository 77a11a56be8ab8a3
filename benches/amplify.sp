* PUF sense amplifier output for a 5 mV forced offset

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice
.include $ROOT/ip/puf_bias_ota.spice
.include $ROOT/ip/puf_bias_mirrors.spice
.include $ROOT/ip/puf_latch.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* phase and code waveforms
* Two reads of cell r0c0, code +5 from 0 to 100 ns and code -5 from 100 to 200 ns.
Vpre pre_n_in 0 pwl(0 0 10n 0 10.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd})
Vtrig trig_in 0 pwl(0 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 190n 0 190.1n {vdd})
Vcapture capture_in 0 pwl(0 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 190n 0 190.1n {vdd} 195n {vdd} 195.1n 0)
Vsign sign_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vmag mag_in 0 {vdd}

* logic drivers
Xb_pre pre_n_in 0 0 vdd_logic vdd_logic pre_n sky130_fd_sc_hd__buf_2
Xb_trig trig_in 0 0 vdd_logic vdd_logic trig sky130_fd_sc_hd__buf_2
Xb_capture capture_in 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__buf_2
Xb_sign sign_in 0 0 vdd_logic vdd_logic psel_sign sky130_fd_sc_hd__buf_2
Xb_mag0 mag_in 0 0 vdd_logic vdd_logic psel_mag0 sky130_fd_sc_hd__buf_2
Xb_mag1 0 0 0 vdd_logic vdd_logic psel_mag1 sky130_fd_sc_hd__buf_2
Xb_mag2 mag_in 0 0 vdd_logic vdd_logic psel_mag2 sky130_fd_sc_hd__buf_2
Xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2

* block
xbias vref ref_p_bias ref_n_bias tail psel_sign psel_mag0 psel_mag1 psel_mag2 low vdd 0 puf_bias

* common shift of both references, a pair whose threshold is low by that much
.param ref_shift=0
Vshift_p ref_p ref_p_bias {ref_shift}
Vshift_n ref_n ref_n_bias {ref_shift}

xcore ref_p ref_n tail
+ high low low low low low low low low low low low
+ high low low low pre_n trig capture dout vdd 0 puf_core

* output receiver
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(xcore.sens_p) v(xcore.sens_n) v(ref_p) v(ref_n) v(dout)
tran 0.5n 200n

* write waves for the post script
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata amplify_wave.txt v(xcore.sens_p) v(xcore.sens_n) v(ref_p) v(ref_n) v(dout)
.endc

.end
