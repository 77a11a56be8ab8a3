* PUF bias generator through supply steps

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice
.include $ROOT/ip/puf_block.spice

* supply steps
* The supply moves between the ends of its range whatever the corner's own supply. Sample k
* is taken at 120 + 100 k ns. The rise spans the 80 ns before sample 15 and the fall those
* before sample 31, each ending 2 ns before the sample. Each end is held 1.5 us, so that
* a loop that recovers slowly still gives settled values 1 us after a step.
.param supply_low=1.62 supply_high=1.98
Vdd vdd 0 pwl(0 {supply_low} 1538n {supply_low} 1618n {supply_high}
+ 3138n {supply_high} 3218n {supply_low})

* reference
Vref vref_source 0 0.4
Rref vref_source vref 1k

* code sequence
* Codes +1, -1 and +7 in turn, each held 100 ns from 30 ns on, as the read sequencer sets them
* at the start of each read. A logic high is the low end of the supply range, so that it
* never lies above the buffers' rail.
.param first_read=30.07n period=100n ramp=100p
Vsign sign_in 0 pulse({supply_low} 0 {first_read + period} {ramp} {ramp} {period - ramp} {3 * period})
Vmag0 mag0_in 0 pwl(0 0 {first_read} 0 {first_read + ramp} {supply_low})
Vmag12 mag12_in 0 pulse(0 {supply_low} {first_read + 2 * period} {ramp} {ramp} {period - ramp} {3 * period})

* amplify state of cell r4c0
* Precharge ends 10 ns after the first code is set and the core then stays in amplify.
Vpre pre_in 0 pwl(0 0 {first_read + 10n} 0 {first_read + 10n + ramp} {supply_low})
Vselect select_in 0 {supply_low}

* logic drivers
* The buffers share the block's supply, so each step reaches the block's digital inputs too.
xb_sign sign_in 0 0 vdd vdd psel_sign sky130_fd_sc_hd__buf_2
xb_mag0 mag0_in 0 0 vdd vdd psel_mag0 sky130_fd_sc_hd__buf_2
xb_mag1 mag12_in 0 0 vdd vdd psel_mag1 sky130_fd_sc_hd__buf_2
xb_mag2 mag12_in 0 0 vdd vdd psel_mag2 sky130_fd_sc_hd__buf_2
xb_pre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xb_row select_in 0 0 vdd vdd row4 sky130_fd_sc_hd__buf_2
xb_col select_in 0 0 vdd vdd col0 sky130_fd_sc_hd__buf_2
xb_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* PUF block
xblock vdd 0 vref low low low low row4 low low low low low low low
+ col0 low low low pre_n low low psel_sign psel_mag0 psel_mag1 psel_mag2 low dout
+ puf_block

.control
set num_threads=1
save v(vdd) v(psel_sign) v(psel_mag0) v(psel_mag1) v(psel_mag2) v(xblock.ref_p) v(xblock.ref_n)

* stop 10 ns after sample 36
tran 1n 3730n
rusage time

* write the waves at full resolution
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bias_step_wave.txt v(vdd) v(psel_sign) v(psel_mag0) v(psel_mag1) v(psel_mag2)
+ v(xblock.ref_p) v(xblock.ref_n)
.endc

.end
