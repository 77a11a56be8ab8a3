* PUF block wake-up from power-down and its first reads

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

* power-down, then the first two reads
* pd falls at 1 us, and the controller starts the first read 300 cycles later, a read
* of cell r4c0 at code +1 and one at code -1, each 100 ns with its phase edges lagging
* the clock by 70 ps as the sequencer's do.
.param wake_start=1u first_read={1u + 3u + 0.07n} ramp=100p
Vpd pd_a 0 pwl(0 {vdd} {wake_start} {vdd} {wake_start + ramp} 0)
Vpre pre_n_a 0 pwl(0 0 {first_read + 10n} 0 {first_read + 10n + ramp} {vdd}
+ {first_read + 100n} {vdd} {first_read + 100n + ramp} 0 {first_read + 110n} 0 {first_read + 110n + ramp} {vdd}
+ {first_read + 200n} {vdd} {first_read + 200n + ramp} 0)
Vtrig trig_a 0 pwl(0 0 {first_read + 90n} 0 {first_read + 90n + ramp} {vdd}
+ {first_read + 100n} {vdd} {first_read + 100n + ramp} 0 {first_read + 190n} 0 {first_read + 190n + ramp} {vdd}
+ {first_read + 200n} {vdd} {first_read + 200n + ramp} 0)
Vcapture capture_a 0 pwl(0 0 {first_read + 90n} 0 {first_read + 90n + ramp} {vdd}
+ {first_read + 95n} {vdd} {first_read + 95n + ramp} 0 {first_read + 190n} 0 {first_read + 190n + ramp} {vdd}
+ {first_read + 195n} {vdd} {first_read + 195n + ramp} 0)
Vsign sign_a 0 pwl(0 {vdd} {first_read + 100n} {vdd} {first_read + 100n + ramp} 0)

* logic drivers
* The buffers have their own supply, so i(Vdd) is the block's current alone.
xb_pd pd_a 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
xb_pre pre_n_a 0 0 vdd_logic vdd_logic pre_n sky130_fd_sc_hd__buf_2
xb_trig trig_a 0 0 vdd_logic vdd_logic trig sky130_fd_sc_hd__buf_2
xb_capture capture_a 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__buf_2
xb_sign sign_a 0 0 vdd_logic vdd_logic psel_sign sky130_fd_sc_hd__buf_2
xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2

* output receiver
xb_dout dout 0 0 vdd_logic vdd_logic dout_sampled sky130_fd_sc_hd__buf_2
cdout_sampled dout_sampled 0 2f

* PUF block, cell r4c0 selected
xblock vdd 0 vref low low low low high low low low low low low low
+ high low low low pre_n trig capture psel_sign high low low pd dout
+ puf_block

.control
set num_threads=1
save v(xblock.xbias.vr) v(dout_sampled) v(vdd_logic) v(pd) v(trig)

* one microsecond of power-down, the wake-up and the reads, then a hold to judge settling
tran 2n 5.3u

* count wrong bits 8 ns after each trigger, with the output latch closed
meas tran first_bit find v(dout_sampled) at=4.0981u
meas tran second_bit find v(dout_sampled) at=4.1981u
meas tran logic_v find v(vdd_logic) at=4.1981u
let first_read_errors = (first_bit lt logic_v / 2) + (second_bit gt logic_v / 2)
print first_read_errors

option numdgt=7
wrdata wake_up.dat v(xblock.xbias.vr) v(pd) v(trig)
.endc

.end
