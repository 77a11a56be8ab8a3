* PUF block read of all 48 cells

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice
.include $ROOT/ip/puf_block.spice

* read sequencer and its driver in Icarus
* The driver makes its own clock and reset, 1.09 ns ahead of the analog side,
* and its outputs are delayed by as much. The delay must stay above the 1 ns
* step limit. A shorter one puts outputs inside steps that ngspice has already
* taken, each such step is cut back to first order and often rejected, and the
* Icarus shim then stops the run with a time reversal.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/read_bench.vvp"]
+ delay=1.09n queue_size=256

.include $ROOT/benches/read_harness.inc

* pins and sense nodes
.save v(trig) v(xblock.xcore.sens_p) v(xblock.xcore.sens_n) v(xblock.tail) i(vdd)

* drain nodes of every pair
* Each pair's drains are compared with the tail 5 ns before every trigger. Only
* the addressed pair's drains reach the sense nodes and sit well above the tail,
* since every other pair pulls its own drains down to it. The bit alone cannot
* show a wrong or double selection, because every cell is mismatch-free. Nets
* are saved in place of device currents so that an extracted slice keeps them.
.save v(xblock.xcore.xslice.r0c0_drain_p) v(xblock.xcore.xslice.r0c0_drain_n) v(xblock.xcore.xslice.r0c1_drain_p) v(xblock.xcore.xslice.r0c1_drain_n) v(xblock.xcore.xslice.r0c2_drain_p) v(xblock.xcore.xslice.r0c2_drain_n) v(xblock.xcore.xslice.r0c3_drain_p) v(xblock.xcore.xslice.r0c3_drain_n)
.save v(xblock.xcore.xslice.r1c0_drain_p) v(xblock.xcore.xslice.r1c0_drain_n) v(xblock.xcore.xslice.r1c1_drain_p) v(xblock.xcore.xslice.r1c1_drain_n) v(xblock.xcore.xslice.r1c2_drain_p) v(xblock.xcore.xslice.r1c2_drain_n) v(xblock.xcore.xslice.r1c3_drain_p) v(xblock.xcore.xslice.r1c3_drain_n)
.save v(xblock.xcore.xslice.r2c0_drain_p) v(xblock.xcore.xslice.r2c0_drain_n) v(xblock.xcore.xslice.r2c1_drain_p) v(xblock.xcore.xslice.r2c1_drain_n) v(xblock.xcore.xslice.r2c2_drain_p) v(xblock.xcore.xslice.r2c2_drain_n) v(xblock.xcore.xslice.r2c3_drain_p) v(xblock.xcore.xslice.r2c3_drain_n)
.save v(xblock.xcore.xslice.r3c0_drain_p) v(xblock.xcore.xslice.r3c0_drain_n) v(xblock.xcore.xslice.r3c1_drain_p) v(xblock.xcore.xslice.r3c1_drain_n) v(xblock.xcore.xslice.r3c2_drain_p) v(xblock.xcore.xslice.r3c2_drain_n) v(xblock.xcore.xslice.r3c3_drain_p) v(xblock.xcore.xslice.r3c3_drain_n)
.save v(xblock.xcore.xrows.r4c0_drain_p) v(xblock.xcore.xrows.r4c0_drain_n) v(xblock.xcore.xrows.r4c1_drain_p) v(xblock.xcore.xrows.r4c1_drain_n) v(xblock.xcore.xrows.r4c2_drain_p) v(xblock.xcore.xrows.r4c2_drain_n) v(xblock.xcore.xrows.r4c3_drain_p) v(xblock.xcore.xrows.r4c3_drain_n)
.save v(xblock.xcore.xrows.r5c0_drain_p) v(xblock.xcore.xrows.r5c0_drain_n) v(xblock.xcore.xrows.r5c1_drain_p) v(xblock.xcore.xrows.r5c1_drain_n) v(xblock.xcore.xrows.r5c2_drain_p) v(xblock.xcore.xrows.r5c2_drain_n) v(xblock.xcore.xrows.r5c3_drain_p) v(xblock.xcore.xrows.r5c3_drain_n)
.save v(xblock.xcore.xrows.r6c0_drain_p) v(xblock.xcore.xrows.r6c0_drain_n) v(xblock.xcore.xrows.r6c1_drain_p) v(xblock.xcore.xrows.r6c1_drain_n) v(xblock.xcore.xrows.r6c2_drain_p) v(xblock.xcore.xrows.r6c2_drain_n) v(xblock.xcore.xrows.r6c3_drain_p) v(xblock.xcore.xrows.r6c3_drain_n)
.save v(xblock.xcore.xrows.r7c0_drain_p) v(xblock.xcore.xrows.r7c0_drain_n) v(xblock.xcore.xrows.r7c1_drain_p) v(xblock.xcore.xrows.r7c1_drain_n) v(xblock.xcore.xrows.r7c2_drain_p) v(xblock.xcore.xrows.r7c2_drain_n) v(xblock.xcore.xrows.r7c3_drain_p) v(xblock.xcore.xrows.r7c3_drain_n)
.save v(xblock.xcore.xrows.r8c0_drain_p) v(xblock.xcore.xrows.r8c0_drain_n) v(xblock.xcore.xrows.r8c1_drain_p) v(xblock.xcore.xrows.r8c1_drain_n) v(xblock.xcore.xrows.r8c2_drain_p) v(xblock.xcore.xrows.r8c2_drain_n) v(xblock.xcore.xrows.r8c3_drain_p) v(xblock.xcore.xrows.r8c3_drain_n)
.save v(xblock.xcore.xrows.r9c0_drain_p) v(xblock.xcore.xrows.r9c0_drain_n) v(xblock.xcore.xrows.r9c1_drain_p) v(xblock.xcore.xrows.r9c1_drain_n) v(xblock.xcore.xrows.r9c2_drain_p) v(xblock.xcore.xrows.r9c2_drain_n) v(xblock.xcore.xrows.r9c3_drain_p) v(xblock.xcore.xrows.r9c3_drain_n)
.save v(xblock.xcore.xrows.r10c0_drain_p) v(xblock.xcore.xrows.r10c0_drain_n) v(xblock.xcore.xrows.r10c1_drain_p) v(xblock.xcore.xrows.r10c1_drain_n) v(xblock.xcore.xrows.r10c2_drain_p) v(xblock.xcore.xrows.r10c2_drain_n) v(xblock.xcore.xrows.r10c3_drain_p) v(xblock.xcore.xrows.r10c3_drain_n)
.save v(xblock.xcore.xrows.r11c0_drain_p) v(xblock.xcore.xrows.r11c0_drain_n) v(xblock.xcore.xrows.r11c1_drain_p) v(xblock.xcore.xrows.r11c1_drain_n) v(xblock.xcore.xrows.r11c2_drain_p) v(xblock.xcore.xrows.r11c2_drain_n) v(xblock.xcore.xrows.r11c3_drain_p) v(xblock.xcore.xrows.r11c3_drain_n)

.tran 1n 4.9u

.control
set num_threads=1
run

* write pins at full resolution
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata read_wave.txt v(trig) v(xblock.xcore.sens_p) v(xblock.xcore.sens_n) v(xblock.tail) i(vdd)

* write drains and tail on the 1 ns grid
linearize
wrdata read_drains.txt v(xblock.tail)
+ v(xblock.xcore.xslice.r0c0_drain_p) v(xblock.xcore.xslice.r0c0_drain_n) v(xblock.xcore.xslice.r0c1_drain_p) v(xblock.xcore.xslice.r0c1_drain_n)
+ v(xblock.xcore.xslice.r0c2_drain_p) v(xblock.xcore.xslice.r0c2_drain_n) v(xblock.xcore.xslice.r0c3_drain_p) v(xblock.xcore.xslice.r0c3_drain_n)
+ v(xblock.xcore.xslice.r1c0_drain_p) v(xblock.xcore.xslice.r1c0_drain_n) v(xblock.xcore.xslice.r1c1_drain_p) v(xblock.xcore.xslice.r1c1_drain_n)
+ v(xblock.xcore.xslice.r1c2_drain_p) v(xblock.xcore.xslice.r1c2_drain_n) v(xblock.xcore.xslice.r1c3_drain_p) v(xblock.xcore.xslice.r1c3_drain_n)
+ v(xblock.xcore.xslice.r2c0_drain_p) v(xblock.xcore.xslice.r2c0_drain_n) v(xblock.xcore.xslice.r2c1_drain_p) v(xblock.xcore.xslice.r2c1_drain_n)
+ v(xblock.xcore.xslice.r2c2_drain_p) v(xblock.xcore.xslice.r2c2_drain_n) v(xblock.xcore.xslice.r2c3_drain_p) v(xblock.xcore.xslice.r2c3_drain_n)
+ v(xblock.xcore.xslice.r3c0_drain_p) v(xblock.xcore.xslice.r3c0_drain_n) v(xblock.xcore.xslice.r3c1_drain_p) v(xblock.xcore.xslice.r3c1_drain_n)
+ v(xblock.xcore.xslice.r3c2_drain_p) v(xblock.xcore.xslice.r3c2_drain_n) v(xblock.xcore.xslice.r3c3_drain_p) v(xblock.xcore.xslice.r3c3_drain_n)
+ v(xblock.xcore.xrows.r4c0_drain_p) v(xblock.xcore.xrows.r4c0_drain_n) v(xblock.xcore.xrows.r4c1_drain_p) v(xblock.xcore.xrows.r4c1_drain_n)
+ v(xblock.xcore.xrows.r4c2_drain_p) v(xblock.xcore.xrows.r4c2_drain_n) v(xblock.xcore.xrows.r4c3_drain_p) v(xblock.xcore.xrows.r4c3_drain_n)
+ v(xblock.xcore.xrows.r5c0_drain_p) v(xblock.xcore.xrows.r5c0_drain_n) v(xblock.xcore.xrows.r5c1_drain_p) v(xblock.xcore.xrows.r5c1_drain_n)
+ v(xblock.xcore.xrows.r5c2_drain_p) v(xblock.xcore.xrows.r5c2_drain_n) v(xblock.xcore.xrows.r5c3_drain_p) v(xblock.xcore.xrows.r5c3_drain_n)
+ v(xblock.xcore.xrows.r6c0_drain_p) v(xblock.xcore.xrows.r6c0_drain_n) v(xblock.xcore.xrows.r6c1_drain_p) v(xblock.xcore.xrows.r6c1_drain_n)
+ v(xblock.xcore.xrows.r6c2_drain_p) v(xblock.xcore.xrows.r6c2_drain_n) v(xblock.xcore.xrows.r6c3_drain_p) v(xblock.xcore.xrows.r6c3_drain_n)
+ v(xblock.xcore.xrows.r7c0_drain_p) v(xblock.xcore.xrows.r7c0_drain_n) v(xblock.xcore.xrows.r7c1_drain_p) v(xblock.xcore.xrows.r7c1_drain_n)
+ v(xblock.xcore.xrows.r7c2_drain_p) v(xblock.xcore.xrows.r7c2_drain_n) v(xblock.xcore.xrows.r7c3_drain_p) v(xblock.xcore.xrows.r7c3_drain_n)
+ v(xblock.xcore.xrows.r8c0_drain_p) v(xblock.xcore.xrows.r8c0_drain_n) v(xblock.xcore.xrows.r8c1_drain_p) v(xblock.xcore.xrows.r8c1_drain_n)
+ v(xblock.xcore.xrows.r8c2_drain_p) v(xblock.xcore.xrows.r8c2_drain_n) v(xblock.xcore.xrows.r8c3_drain_p) v(xblock.xcore.xrows.r8c3_drain_n)
+ v(xblock.xcore.xrows.r9c0_drain_p) v(xblock.xcore.xrows.r9c0_drain_n) v(xblock.xcore.xrows.r9c1_drain_p) v(xblock.xcore.xrows.r9c1_drain_n)
+ v(xblock.xcore.xrows.r9c2_drain_p) v(xblock.xcore.xrows.r9c2_drain_n) v(xblock.xcore.xrows.r9c3_drain_p) v(xblock.xcore.xrows.r9c3_drain_n)
+ v(xblock.xcore.xrows.r10c0_drain_p) v(xblock.xcore.xrows.r10c0_drain_n) v(xblock.xcore.xrows.r10c1_drain_p) v(xblock.xcore.xrows.r10c1_drain_n)
+ v(xblock.xcore.xrows.r10c2_drain_p) v(xblock.xcore.xrows.r10c2_drain_n) v(xblock.xcore.xrows.r10c3_drain_p) v(xblock.xcore.xrows.r10c3_drain_n)
+ v(xblock.xcore.xrows.r11c0_drain_p) v(xblock.xcore.xrows.r11c0_drain_n) v(xblock.xcore.xrows.r11c1_drain_p) v(xblock.xcore.xrows.r11c1_drain_n)
+ v(xblock.xcore.xrows.r11c2_drain_p) v(xblock.xcore.xrows.r11c2_drain_n) v(xblock.xcore.xrows.r11c3_drain_p) v(xblock.xcore.xrows.r11c3_drain_n)
.endc

.end
