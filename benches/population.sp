* PUF block population read at code 0

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice
.include $ROOT/ip/puf_block.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_source 0 0.4
Rref vref_source vref 1k

* read sequence
* These are the read sequencer's outputs for addresses 0 to 47 in order at code 0, edge for
* edge. Read k is accepted at 30 + 100 k ns, precharge ends 10 ns later, trig is high from
* 120 + 100 k ns for 10 ns and capture for the first 5 ns of it. Every edge lags its clock
* edge by 70 ps, as the sequencer's outputs do through the bridges.
.param first_read=30.07n period=100n ramp=100p
Vpre pre_n_a 0 pulse(0 {vdd} {first_read + 10n} {ramp} {ramp} {90n - ramp} {period})
Vtrig trig_a 0 pulse(0 {vdd} {first_read + 90n} {ramp} {ramp} {10n - ramp} {period})
Vcapture capture_a 0 pulse(0 {vdd} {first_read + 90n} {ramp} {ramp} {5n - ramp} {period})

* row r holds reads 4 r to 4 r + 3, and the last row stays selected
Vrow0 row0_a 0 pulse(0 {vdd} {first_read + 0 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow1 row1_a 0 pulse(0 {vdd} {first_read + 1 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow2 row2_a 0 pulse(0 {vdd} {first_read + 2 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow3 row3_a 0 pulse(0 {vdd} {first_read + 3 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow4 row4_a 0 pulse(0 {vdd} {first_read + 4 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow5 row5_a 0 pulse(0 {vdd} {first_read + 5 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow6 row6_a 0 pulse(0 {vdd} {first_read + 6 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow7 row7_a 0 pulse(0 {vdd} {first_read + 7 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow8 row8_a 0 pulse(0 {vdd} {first_read + 8 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow9 row9_a 0 pulse(0 {vdd} {first_read + 9 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow10 row10_a 0 pulse(0 {vdd} {first_read + 10 * 4 * period} {ramp} {ramp} {4 * period - ramp} 1)
Vrow11 row11_a 0 pulse(0 {vdd} {first_read + 11 * 4 * period} {ramp} {ramp} 1 2)

* column c holds every fourth read from read c
Vcol0 col0_a 0 pulse(0 {vdd} {first_read + 0 * period} {ramp} {ramp} {period - ramp} {4 * period})
Vcol1 col1_a 0 pulse(0 {vdd} {first_read + 1 * period} {ramp} {ramp} {period - ramp} {4 * period})
Vcol2 col2_a 0 pulse(0 {vdd} {first_read + 2 * period} {ramp} {ramp} {period - ramp} {4 * period})
Vcol3 col3_a 0 pulse(0 {vdd} {first_read + 3 * period} {ramp} {ramp} {period - ramp} {4 * period})

* logic drivers
* The buffers have their own supply, so i(Vdd) is the block's current alone.
xb_row0 row0_a 0 0 vdd_logic vdd_logic row0 sky130_fd_sc_hd__buf_2
xb_row1 row1_a 0 0 vdd_logic vdd_logic row1 sky130_fd_sc_hd__buf_2
xb_row2 row2_a 0 0 vdd_logic vdd_logic row2 sky130_fd_sc_hd__buf_2
xb_row3 row3_a 0 0 vdd_logic vdd_logic row3 sky130_fd_sc_hd__buf_2
xb_row4 row4_a 0 0 vdd_logic vdd_logic row4 sky130_fd_sc_hd__buf_2
xb_row5 row5_a 0 0 vdd_logic vdd_logic row5 sky130_fd_sc_hd__buf_2
xb_row6 row6_a 0 0 vdd_logic vdd_logic row6 sky130_fd_sc_hd__buf_2
xb_row7 row7_a 0 0 vdd_logic vdd_logic row7 sky130_fd_sc_hd__buf_2
xb_row8 row8_a 0 0 vdd_logic vdd_logic row8 sky130_fd_sc_hd__buf_2
xb_row9 row9_a 0 0 vdd_logic vdd_logic row9 sky130_fd_sc_hd__buf_2
xb_row10 row10_a 0 0 vdd_logic vdd_logic row10 sky130_fd_sc_hd__buf_2
xb_row11 row11_a 0 0 vdd_logic vdd_logic row11 sky130_fd_sc_hd__buf_2
xb_col0 col0_a 0 0 vdd_logic vdd_logic col0 sky130_fd_sc_hd__buf_2
xb_col1 col1_a 0 0 vdd_logic vdd_logic col1 sky130_fd_sc_hd__buf_2
xb_col2 col2_a 0 0 vdd_logic vdd_logic col2 sky130_fd_sc_hd__buf_2
xb_col3 col3_a 0 0 vdd_logic vdd_logic col3 sky130_fd_sc_hd__buf_2
xb_pre pre_n_a 0 0 vdd_logic vdd_logic pre_n sky130_fd_sc_hd__buf_2
xb_trig trig_a 0 0 vdd_logic vdd_logic trig sky130_fd_sc_hd__buf_2
xb_capture capture_a 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__buf_2
xb_sign 0 0 0 vdd_logic vdd_logic psel_sign sky130_fd_sc_hd__buf_2
xb_mag0 0 0 0 vdd_logic vdd_logic psel_mag0 sky130_fd_sc_hd__buf_2
xb_mag1 0 0 0 vdd_logic vdd_logic psel_mag1 sky130_fd_sc_hd__buf_2
xb_mag2 0 0 0 vdd_logic vdd_logic psel_mag2 sky130_fd_sc_hd__buf_2

* power-down held low
xb_pd 0 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2

* output receiver
xb_dout dout 0 0 vdd_logic vdd_logic dout_sampled sky130_fd_sc_hd__buf_2
cdout_sampled dout_sampled 0 2f

* PUF block
xblock vdd 0 vref row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11
+ col0 col1 col2 col3 pre_n trig capture psel_sign psel_mag0 psel_mag1 psel_mag2 pd dout
+ puf_block

.control
set num_threads=1
save v(vdd_logic) v(trig) v(dout_sampled)

* stop just after the last read's trig falls at 4830 ns
tran 2n 4835n
rusage time

* write the waves for the post script
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata population_wave.txt v(vdd_logic) v(trig) v(dout_sampled)
.endc

.end
