* PUF block reads through supply steps

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_block.spice

* read sequencer and its driver in Icarus
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/supply_step_bench.vvp"]
+ delay=10p queue_size=256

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

* clock and reset
Vclk clk 0 pulse(0 {supply_low} 10n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 25n 0 25.1n {supply_low})

* bridges
* Every bridge delay is set explicitly because XSPICE defaults to 1 ns. A logic high is
* the low end of the supply range, so that it never lies above the buffers' rail.
.model to_logic adc_bridge in_low={supply_low/2} in_high={supply_low/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={supply_low} out_undef=0
+ input_load=1f t_rise=100p t_fall=100p

alogic_in [dout_sampled rst_n clk] [dout_d rst_n_d clk_d] to_logic

asequencer [dout_d rst_n_d clk_d]
+ [psel_mag2_d psel_mag1_d psel_mag0_d psel_sign_d capture_d trig_d pre_n_d
+ col3_d col2_d col1_d col0_d
+ row11_d row10_d row9_d row8_d row7_d row6_d row5_d row4_d row3_d row2_d row1_d row0_d]
+ sequencer

alogic_out [psel_mag2_d psel_mag1_d psel_mag0_d psel_sign_d capture_d trig_d pre_n_d
+ col3_d col2_d col1_d col0_d
+ row11_d row10_d row9_d row8_d row7_d row6_d row5_d row4_d row3_d row2_d row1_d row0_d]
+ [psel_mag2_a psel_mag1_a psel_mag0_a psel_sign_a capture_a trig_a pre_n_a
+ col3_a col2_a col1_a col0_a
+ row11_a row10_a row9_a row8_a row7_a row6_a row5_a row4_a row3_a row2_a row1_a row0_a]
+ to_analog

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
xb_mag1 psel_mag1_a 0 0 vdd vdd psel_mag1 sky130_fd_sc_hd__buf_2
xb_mag2 psel_mag2_a 0 0 vdd vdd psel_mag2 sky130_fd_sc_hd__buf_2

* output receiver
xb_dout dout 0 0 vdd vdd dout_sampled sky130_fd_sc_hd__buf_2
cdout_sampled dout_sampled 0 2f

* PUF block
xblock vdd 0 vref row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11
+ col0 col1 col2 col3 pre_n trig capture psel_sign psel_mag0 psel_mag1 psel_mag2 dout
+ puf_block

.save v(vdd) v(trig) v(xblock.ref_p) v(xblock.ref_n) v(xblock.xcore.sens_p) v(xblock.xcore.sens_n)
+ v(xblock.tail) v(xblock.xbias.out)

.tran 1n 3.7u

.control
set num_threads=1
run

* write the waves at full resolution
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata supply_step_wave.txt v(vdd) v(trig) v(xblock.ref_p) v(xblock.ref_n)
+ v(xblock.xcore.sens_p) v(xblock.xcore.sens_n) v(xblock.tail) v(xblock.xbias.out)
.endc

.end
