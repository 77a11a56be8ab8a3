* Read harness for the PUF block

* supplies and reference
* The buffers have their own supply, so i(Vdd) is the block's current alone.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_source 0 0.4
Rref vref_source vref 1k

* bridges
* Every bridge delay is set explicitly because XSPICE defaults to 1 ns.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0
+ input_load=1f t_rise=100p t_fall=100p

alogic_in [dout_sampled] [dout_d] to_logic

asequencer [dout_d]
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
xb_sign psel_sign_a 0 0 vdd_logic vdd_logic psel_sign sky130_fd_sc_hd__buf_2
xb_mag0 psel_mag0_a 0 0 vdd_logic vdd_logic psel_mag0 sky130_fd_sc_hd__buf_2
xb_mag1 psel_mag1_a 0 0 vdd_logic vdd_logic psel_mag1 sky130_fd_sc_hd__buf_2
xb_mag2 psel_mag2_a 0 0 vdd_logic vdd_logic psel_mag2 sky130_fd_sc_hd__buf_2

* power-down held low
xb_pd 0 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2

* output receiver
xb_dout dout 0 0 vdd_logic vdd_logic dout_sampled sky130_fd_sc_hd__buf_2
cdout_sampled dout_sampled 0 2f

* PUF block
xblock vdd 0 vref row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11
+ col0 col1 col2 col3 pre_n trig capture psel_sign psel_mag0 psel_mag1 psel_mag2 pd dout
+ puf_block
