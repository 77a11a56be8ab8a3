* PUF resolution of a 2 mV forced offset

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* read phases, 100 ns a read
Vpre pre_n_in 0 pulse(0 {vdd} 10n 100p 100p 89.8n 100n)
Vtrig trig_in 0 pulse(0 {vdd} 90n 100p 100p 9.8n 100n)
Vcapture capture_in 0 pulse(0 {vdd} 90n 100p 100p 4.8n 100n)

* cells r0c0, r0c3, r11c0 and r11c3, four reads each
Vrow0 row0_in 0 pwl(0 {vdd} 800n {vdd} 800.1n 0)
Vrow11 row11_in 0 pwl(0 0 800n 0 800.1n {vdd})
Vcol0 col0_in 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 800n 0 800.1n {vdd} 1200n {vdd} 1200.1n 0)
Vcol3 col3_in 0 pwl(0 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0 1200n 0 1200.1n {vdd})

* codes +2 and -2, then code 0 with +2.0 mV and -2.0 mV from the series source
Vsign sign_in 0 pulse({vdd} 0 100n 100p 100p 299.8n 400n)
Vmag1 mag1_in 0 pulse({vdd} 0 200n 100p 100p 199.8n 400n)
Vin ref_p ref_p_bias pwl(0 0 200n 0 200.1n 2m 300n 2m 300.1n -2m 400n -2m 400.1n 0
+ 600n 0 600.1n 2m 700n 2m 700.1n -2m 800n -2m 800.1n 0
+ 1000n 0 1000.1n 2m 1100n 2m 1100.1n -2m 1200n -2m 1200.1n 0
+ 1400n 0 1400.1n 2m 1500n 2m 1500.1n -2m)

* logic drivers
Xb_pre pre_n_in 0 0 vdd_logic vdd_logic pre_n sky130_fd_sc_hd__buf_2
Xb_trig trig_in 0 0 vdd_logic vdd_logic trig sky130_fd_sc_hd__buf_2
Xb_capture capture_in 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__buf_2
Xb_row0 row0_in 0 0 vdd_logic vdd_logic row0 sky130_fd_sc_hd__buf_2
Xb_row11 row11_in 0 0 vdd_logic vdd_logic row11 sky130_fd_sc_hd__buf_2
Xb_col0 col0_in 0 0 vdd_logic vdd_logic col0 sky130_fd_sc_hd__buf_2
Xb_col3 col3_in 0 0 vdd_logic vdd_logic col3 sky130_fd_sc_hd__buf_2
Xb_sign sign_in 0 0 vdd_logic vdd_logic psel_sign sky130_fd_sc_hd__buf_2
Xb_mag1 mag1_in 0 0 vdd_logic vdd_logic psel_mag1 sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2

* block with the series source between bias and array
xbias vref ref_p_bias ref_n tail psel_sign low psel_mag1 low low vdd 0 puf_bias
xcore ref_p ref_n tail
+ row0 low low low low low low low low low low row11
+ col0 low low col3 pre_n trig capture dout vdd 0 puf_core

* output receiver
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(xcore.sens_p) v(xcore.sens_n) v(dout)
tran 0.5n 1600n

* write waves for the post script
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata resolve_wave.txt v(xcore.sens_p) v(xcore.sens_n) v(dout)
.endc

.end
