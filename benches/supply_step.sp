* PUF block reads through supply steps

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice
.include $ROOT/ip/puf_block.spice

* supply steps
* The supply moves between the ends of its range whatever the corner's own supply. Read k
* triggers at 120 + 100 k ns. The rise spans the amplify phase of read 14 and the fall that of
* read 31, each ending 2 ns before the trigger, so every trigger sees one end of the range.
.param supply_low=1.62 supply_high=1.98
Vdd vdd 0 pwl(0 {supply_low} 1438n {supply_low} 1518n {supply_high}
+ 3138n {supply_high} 3218n {supply_low})

* reference
Vref vref_source 0 0.4
Rref vref_source vref 1k

* read sequence
* These are the read sequencer's outputs for 36 back-to-back reads, edge for edge. Read k is
* accepted at 30 + 100 k ns, precharge ends 10 ns later, trig is high from 120 + 100 k ns for
* 10 ns and capture for the first 5 ns of it. Every edge lags its clock edge by 70 ps, as the
* sequencer's outputs do through the bridges. A logic high is the low end of the supply range,
* so that it never lies above the buffers' rail.
.param first_read=30.07n period=100n ramp=100p
Vpre pre_n_a 0 pulse(0 {supply_low} {first_read + 10n} {ramp} {ramp} {90n - ramp} {period})
Vtrig trig_a 0 pulse(0 {supply_low} {first_read + 90n} {ramp} {ramp} {10n - ramp} {period})
Vcapture capture_a 0 pulse(0 {supply_low} {first_read + 90n} {ramp} {ramp} {5n - ramp} {period})

* codes +7, -7, +1, -1 in turn, so reads 14 and 31, which span the steps, force +1 and -1
Vsign psel_sign_a 0 pulse(0 {supply_low} {first_read} {ramp} {ramp} {period - ramp} {2 * period})
Vmag0 psel_mag0_a 0 pwl(0 0 {first_read} 0 {first_read + ramp} {supply_low})
Vmag12 psel_mag12_a 0 pulse(0 {supply_low} {first_read} {ramp} {ramp} {2 * period - ramp} {4 * period})

* address 7 k modulo 48 for read k, so every row and column is read
* Column c holds the reads k with 3 k = c modulo 4.
Vcol0 col0_a 0 pulse(0 {supply_low} {first_read + 0 * period} {ramp} {ramp} {period - ramp} {4 * period})
Vcol1 col1_a 0 pulse(0 {supply_low} {first_read + 3 * period} {ramp} {ramp} {period - ramp} {4 * period})
Vcol2 col2_a 0 pulse(0 {supply_low} {first_read + 2 * period} {ramp} {ramp} {period - ramp} {4 * period})
Vcol3 col3_a 0 pulse(0 {supply_low} {first_read + 1 * period} {ramp} {ramp} {period - ramp} {4 * period})
Vrow0 row0_a 0 pwl(0 0 30.07n 0 30.17n {supply_low} 130.07n {supply_low} 130.17n 0 730.07n 0
+ 730.17n {supply_low} 830.07n {supply_low} 830.17n 0 1430.07n 0 1430.17n {supply_low} 1530.07n
+ {supply_low} 1530.17n 0 2130.07n 0 2130.17n {supply_low} 2230.07n {supply_low} 2230.17n 0)
Vrow1 row1_a 0 pwl(0 0 130.07n 0 130.17n {supply_low} 230.07n {supply_low} 230.17n 0 2830.07n 0
+ 2830.17n {supply_low} 2930.07n {supply_low} 2930.17n 0 3530.07n 0 3530.17n {supply_low})
Vrow2 row2_a 0 pwl(0 0 830.07n 0 830.17n {supply_low} 930.07n {supply_low} 930.17n 0 1530.07n 0
+ 1530.17n {supply_low} 1630.07n {supply_low} 1630.17n 0 2230.07n 0 2230.17n {supply_low} 2330.07n
+ {supply_low} 2330.17n 0 2930.07n 0 2930.17n {supply_low} 3030.07n {supply_low} 3030.17n 0)
Vrow3 row3_a 0 pwl(0 0 230.07n 0 230.17n {supply_low} 330.07n {supply_low} 330.17n 0 930.07n 0
+ 930.17n {supply_low} 1030.07n {supply_low} 1030.17n 0)
Vrow4 row4_a 0 pwl(0 0 1630.07n 0 1630.17n {supply_low} 1730.07n {supply_low} 1730.17n 0 2330.07n
+ 0 2330.17n {supply_low} 2430.07n {supply_low} 2430.17n 0 3030.07n 0 3030.17n {supply_low}
+ 3130.07n {supply_low} 3130.17n 0)
Vrow5 row5_a 0 pwl(0 0 330.07n 0 330.17n {supply_low} 430.07n {supply_low} 430.17n 0 1030.07n 0
+ 1030.17n {supply_low} 1130.07n {supply_low} 1130.17n 0 1730.07n 0 1730.17n {supply_low} 1830.07n
+ {supply_low} 1830.17n 0)
Vrow6 row6_a 0 pwl(0 0 2430.07n 0 2430.17n {supply_low} 2530.07n {supply_low} 2530.17n 0 3130.07n
+ 0 3130.17n {supply_low} 3230.07n {supply_low} 3230.17n 0)
Vrow7 row7_a 0 pwl(0 0 430.07n 0 430.17n {supply_low} 530.07n {supply_low} 530.17n 0 1130.07n 0
+ 1130.17n {supply_low} 1230.07n {supply_low} 1230.17n 0 1830.07n 0 1830.17n {supply_low} 1930.07n
+ {supply_low} 1930.17n 0 2530.07n 0 2530.17n {supply_low} 2630.07n {supply_low} 2630.17n 0)
Vrow8 row8_a 0 pwl(0 0 530.07n 0 530.17n {supply_low} 630.07n {supply_low} 630.17n 0 3230.07n 0
+ 3230.17n {supply_low} 3330.07n {supply_low} 3330.17n 0)
Vrow9 row9_a 0 pwl(0 0 1230.07n 0 1230.17n {supply_low} 1330.07n {supply_low} 1330.17n 0 1930.07n
+ 0 1930.17n {supply_low} 2030.07n {supply_low} 2030.17n 0 2630.07n 0 2630.17n {supply_low}
+ 2730.07n {supply_low} 2730.17n 0 3330.07n 0 3330.17n {supply_low} 3430.07n {supply_low} 3430.17n
+ 0)
Vrow10 row10_a 0 pwl(0 0 630.07n 0 630.17n {supply_low} 730.07n {supply_low} 730.17n 0 1330.07n 0
+ 1330.17n {supply_low} 1430.07n {supply_low} 1430.17n 0)
Vrow11 row11_a 0 pwl(0 0 2030.07n 0 2030.17n {supply_low} 2130.07n {supply_low} 2130.17n 0
+ 2730.07n 0 2730.17n {supply_low} 2830.07n {supply_low} 2830.17n 0 3430.07n 0 3430.17n
+ {supply_low} 3530.07n {supply_low} 3530.17n 0)

* logic drivers
* The buffers share the block's supply, as one domain of the SoC, so each step reaches the
* block's digital inputs too.
xb_row0 row0_a 0 0 vdd vdd row0 sky130_fd_sc_hd__buf_2
xb_row1 row1_a 0 0 vdd vdd row1 sky130_fd_sc_hd__buf_2
xb_row2 row2_a 0 0 vdd vdd row2 sky130_fd_sc_hd__buf_2
xb_row3 row3_a 0 0 vdd vdd row3 sky130_fd_sc_hd__buf_2
xb_row4 row4_a 0 0 vdd vdd row4 sky130_fd_sc_hd__buf_2
xb_row5 row5_a 0 0 vdd vdd row5 sky130_fd_sc_hd__buf_2
xb_row6 row6_a 0 0 vdd vdd row6 sky130_fd_sc_hd__buf_2
xb_row7 row7_a 0 0 vdd vdd row7 sky130_fd_sc_hd__buf_2
xb_row8 row8_a 0 0 vdd vdd row8 sky130_fd_sc_hd__buf_2
xb_row9 row9_a 0 0 vdd vdd row9 sky130_fd_sc_hd__buf_2
xb_row10 row10_a 0 0 vdd vdd row10 sky130_fd_sc_hd__buf_2
xb_row11 row11_a 0 0 vdd vdd row11 sky130_fd_sc_hd__buf_2
xb_col0 col0_a 0 0 vdd vdd col0 sky130_fd_sc_hd__buf_2
xb_col1 col1_a 0 0 vdd vdd col1 sky130_fd_sc_hd__buf_2
xb_col2 col2_a 0 0 vdd vdd col2 sky130_fd_sc_hd__buf_2
xb_col3 col3_a 0 0 vdd vdd col3 sky130_fd_sc_hd__buf_2
xb_pre pre_n_a 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xb_trig trig_a 0 0 vdd vdd trig sky130_fd_sc_hd__buf_2
xb_capture capture_a 0 0 vdd vdd capture sky130_fd_sc_hd__buf_2
xb_sign psel_sign_a 0 0 vdd vdd psel_sign sky130_fd_sc_hd__buf_2
xb_mag0 psel_mag0_a 0 0 vdd vdd psel_mag0 sky130_fd_sc_hd__buf_2
xb_mag1 psel_mag12_a 0 0 vdd vdd psel_mag1 sky130_fd_sc_hd__buf_2
xb_mag2 psel_mag12_a 0 0 vdd vdd psel_mag2 sky130_fd_sc_hd__buf_2

* power-down held low
xb_pd 0 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2

* output receiver
xb_dout dout 0 0 vdd vdd dout_sampled sky130_fd_sc_hd__buf_2
cdout_sampled dout_sampled 0 2f

* PUF block
xblock vdd 0 vref row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11
+ col0 col1 col2 col3 pre_n trig capture psel_sign psel_mag0 psel_mag1 psel_mag2 pd dout
+ puf_block

.control
set num_threads=1
save v(vdd) v(trig) v(psel_sign) v(psel_mag0) v(psel_mag1) v(psel_mag2) v(dout_sampled)
+ v(xblock.ref_p) v(xblock.ref_n) v(xblock.xcore.sens_p) v(xblock.xcore.sens_n) v(xblock.tail)
+ v(xblock.xbias.out)

* stop just after the last read's trig falls at 3630 ns
tran 1n 3635n
rusage time

* write the waves at full resolution
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata supply_step_wave.txt v(vdd) v(trig) v(psel_sign) v(psel_mag0) v(psel_mag1) v(psel_mag2)
+ v(dout_sampled) v(xblock.ref_p) v(xblock.ref_n) v(xblock.xcore.sens_p) v(xblock.xcore.sens_n)
+ v(xblock.tail) v(xblock.xbias.out)
.endc

.end
