* PUF block read of all 48 cells

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_block.spice

* read sequencer and its driver in Icarus
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/read_bench.vvp"]
+ delay=10p queue_size=256

.include $ROOT/benches/read_harness.inc

* pins and sense nodes
.save v(trig) v(xblock.xcore.sens_p) v(xblock.xcore.sens_n) v(xblock.tail) i(vdd)

* drain nodes of every pair
* Each pair's drains are compared with the tail 5 ns before every trigger. Only
* the addressed pair's drains reach the sense nodes and sit well above the tail,
* since every other pair pulls its own drains down to it. The bit alone cannot
* show a wrong or double selection, because every cell is mismatch-free. Nets
* are saved in place of device currents so that an extracted slice keeps them.
.save v(xblock.xcore.xslice.xr0c0.drain_p) v(xblock.xcore.xslice.xr0c0.drain_n) v(xblock.xcore.xslice.xr0c1.drain_p) v(xblock.xcore.xslice.xr0c1.drain_n) v(xblock.xcore.xslice.xr0c2.drain_p) v(xblock.xcore.xslice.xr0c2.drain_n) v(xblock.xcore.xslice.xr0c3.drain_p) v(xblock.xcore.xslice.xr0c3.drain_n)
.save v(xblock.xcore.xslice.xr1c0.drain_p) v(xblock.xcore.xslice.xr1c0.drain_n) v(xblock.xcore.xslice.xr1c1.drain_p) v(xblock.xcore.xslice.xr1c1.drain_n) v(xblock.xcore.xslice.xr1c2.drain_p) v(xblock.xcore.xslice.xr1c2.drain_n) v(xblock.xcore.xslice.xr1c3.drain_p) v(xblock.xcore.xslice.xr1c3.drain_n)
.save v(xblock.xcore.xslice.xr2c0.drain_p) v(xblock.xcore.xslice.xr2c0.drain_n) v(xblock.xcore.xslice.xr2c1.drain_p) v(xblock.xcore.xslice.xr2c1.drain_n) v(xblock.xcore.xslice.xr2c2.drain_p) v(xblock.xcore.xslice.xr2c2.drain_n) v(xblock.xcore.xslice.xr2c3.drain_p) v(xblock.xcore.xslice.xr2c3.drain_n)
.save v(xblock.xcore.xslice.xr3c0.drain_p) v(xblock.xcore.xslice.xr3c0.drain_n) v(xblock.xcore.xslice.xr3c1.drain_p) v(xblock.xcore.xslice.xr3c1.drain_n) v(xblock.xcore.xslice.xr3c2.drain_p) v(xblock.xcore.xslice.xr3c2.drain_n) v(xblock.xcore.xslice.xr3c3.drain_p) v(xblock.xcore.xslice.xr3c3.drain_n)
.save v(xblock.xcore.xrows.xr4c0.drain_p) v(xblock.xcore.xrows.xr4c0.drain_n) v(xblock.xcore.xrows.xr4c1.drain_p) v(xblock.xcore.xrows.xr4c1.drain_n) v(xblock.xcore.xrows.xr4c2.drain_p) v(xblock.xcore.xrows.xr4c2.drain_n) v(xblock.xcore.xrows.xr4c3.drain_p) v(xblock.xcore.xrows.xr4c3.drain_n)
.save v(xblock.xcore.xrows.xr5c0.drain_p) v(xblock.xcore.xrows.xr5c0.drain_n) v(xblock.xcore.xrows.xr5c1.drain_p) v(xblock.xcore.xrows.xr5c1.drain_n) v(xblock.xcore.xrows.xr5c2.drain_p) v(xblock.xcore.xrows.xr5c2.drain_n) v(xblock.xcore.xrows.xr5c3.drain_p) v(xblock.xcore.xrows.xr5c3.drain_n)
.save v(xblock.xcore.xrows.xr6c0.drain_p) v(xblock.xcore.xrows.xr6c0.drain_n) v(xblock.xcore.xrows.xr6c1.drain_p) v(xblock.xcore.xrows.xr6c1.drain_n) v(xblock.xcore.xrows.xr6c2.drain_p) v(xblock.xcore.xrows.xr6c2.drain_n) v(xblock.xcore.xrows.xr6c3.drain_p) v(xblock.xcore.xrows.xr6c3.drain_n)
.save v(xblock.xcore.xrows.xr7c0.drain_p) v(xblock.xcore.xrows.xr7c0.drain_n) v(xblock.xcore.xrows.xr7c1.drain_p) v(xblock.xcore.xrows.xr7c1.drain_n) v(xblock.xcore.xrows.xr7c2.drain_p) v(xblock.xcore.xrows.xr7c2.drain_n) v(xblock.xcore.xrows.xr7c3.drain_p) v(xblock.xcore.xrows.xr7c3.drain_n)
.save v(xblock.xcore.xrows.xr8c0.drain_p) v(xblock.xcore.xrows.xr8c0.drain_n) v(xblock.xcore.xrows.xr8c1.drain_p) v(xblock.xcore.xrows.xr8c1.drain_n) v(xblock.xcore.xrows.xr8c2.drain_p) v(xblock.xcore.xrows.xr8c2.drain_n) v(xblock.xcore.xrows.xr8c3.drain_p) v(xblock.xcore.xrows.xr8c3.drain_n)
.save v(xblock.xcore.xrows.xr9c0.drain_p) v(xblock.xcore.xrows.xr9c0.drain_n) v(xblock.xcore.xrows.xr9c1.drain_p) v(xblock.xcore.xrows.xr9c1.drain_n) v(xblock.xcore.xrows.xr9c2.drain_p) v(xblock.xcore.xrows.xr9c2.drain_n) v(xblock.xcore.xrows.xr9c3.drain_p) v(xblock.xcore.xrows.xr9c3.drain_n)
.save v(xblock.xcore.xrows.xr10c0.drain_p) v(xblock.xcore.xrows.xr10c0.drain_n) v(xblock.xcore.xrows.xr10c1.drain_p) v(xblock.xcore.xrows.xr10c1.drain_n) v(xblock.xcore.xrows.xr10c2.drain_p) v(xblock.xcore.xrows.xr10c2.drain_n) v(xblock.xcore.xrows.xr10c3.drain_p) v(xblock.xcore.xrows.xr10c3.drain_n)
.save v(xblock.xcore.xrows.xr11c0.drain_p) v(xblock.xcore.xrows.xr11c0.drain_n) v(xblock.xcore.xrows.xr11c1.drain_p) v(xblock.xcore.xrows.xr11c1.drain_n) v(xblock.xcore.xrows.xr11c2.drain_p) v(xblock.xcore.xrows.xr11c2.drain_n) v(xblock.xcore.xrows.xr11c3.drain_p) v(xblock.xcore.xrows.xr11c3.drain_n)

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
+ v(xblock.xcore.xslice.xr0c0.drain_p) v(xblock.xcore.xslice.xr0c0.drain_n) v(xblock.xcore.xslice.xr0c1.drain_p) v(xblock.xcore.xslice.xr0c1.drain_n)
+ v(xblock.xcore.xslice.xr0c2.drain_p) v(xblock.xcore.xslice.xr0c2.drain_n) v(xblock.xcore.xslice.xr0c3.drain_p) v(xblock.xcore.xslice.xr0c3.drain_n)
+ v(xblock.xcore.xslice.xr1c0.drain_p) v(xblock.xcore.xslice.xr1c0.drain_n) v(xblock.xcore.xslice.xr1c1.drain_p) v(xblock.xcore.xslice.xr1c1.drain_n)
+ v(xblock.xcore.xslice.xr1c2.drain_p) v(xblock.xcore.xslice.xr1c2.drain_n) v(xblock.xcore.xslice.xr1c3.drain_p) v(xblock.xcore.xslice.xr1c3.drain_n)
+ v(xblock.xcore.xslice.xr2c0.drain_p) v(xblock.xcore.xslice.xr2c0.drain_n) v(xblock.xcore.xslice.xr2c1.drain_p) v(xblock.xcore.xslice.xr2c1.drain_n)
+ v(xblock.xcore.xslice.xr2c2.drain_p) v(xblock.xcore.xslice.xr2c2.drain_n) v(xblock.xcore.xslice.xr2c3.drain_p) v(xblock.xcore.xslice.xr2c3.drain_n)
+ v(xblock.xcore.xslice.xr3c0.drain_p) v(xblock.xcore.xslice.xr3c0.drain_n) v(xblock.xcore.xslice.xr3c1.drain_p) v(xblock.xcore.xslice.xr3c1.drain_n)
+ v(xblock.xcore.xslice.xr3c2.drain_p) v(xblock.xcore.xslice.xr3c2.drain_n) v(xblock.xcore.xslice.xr3c3.drain_p) v(xblock.xcore.xslice.xr3c3.drain_n)
+ v(xblock.xcore.xrows.xr4c0.drain_p) v(xblock.xcore.xrows.xr4c0.drain_n) v(xblock.xcore.xrows.xr4c1.drain_p) v(xblock.xcore.xrows.xr4c1.drain_n)
+ v(xblock.xcore.xrows.xr4c2.drain_p) v(xblock.xcore.xrows.xr4c2.drain_n) v(xblock.xcore.xrows.xr4c3.drain_p) v(xblock.xcore.xrows.xr4c3.drain_n)
+ v(xblock.xcore.xrows.xr5c0.drain_p) v(xblock.xcore.xrows.xr5c0.drain_n) v(xblock.xcore.xrows.xr5c1.drain_p) v(xblock.xcore.xrows.xr5c1.drain_n)
+ v(xblock.xcore.xrows.xr5c2.drain_p) v(xblock.xcore.xrows.xr5c2.drain_n) v(xblock.xcore.xrows.xr5c3.drain_p) v(xblock.xcore.xrows.xr5c3.drain_n)
+ v(xblock.xcore.xrows.xr6c0.drain_p) v(xblock.xcore.xrows.xr6c0.drain_n) v(xblock.xcore.xrows.xr6c1.drain_p) v(xblock.xcore.xrows.xr6c1.drain_n)
+ v(xblock.xcore.xrows.xr6c2.drain_p) v(xblock.xcore.xrows.xr6c2.drain_n) v(xblock.xcore.xrows.xr6c3.drain_p) v(xblock.xcore.xrows.xr6c3.drain_n)
+ v(xblock.xcore.xrows.xr7c0.drain_p) v(xblock.xcore.xrows.xr7c0.drain_n) v(xblock.xcore.xrows.xr7c1.drain_p) v(xblock.xcore.xrows.xr7c1.drain_n)
+ v(xblock.xcore.xrows.xr7c2.drain_p) v(xblock.xcore.xrows.xr7c2.drain_n) v(xblock.xcore.xrows.xr7c3.drain_p) v(xblock.xcore.xrows.xr7c3.drain_n)
+ v(xblock.xcore.xrows.xr8c0.drain_p) v(xblock.xcore.xrows.xr8c0.drain_n) v(xblock.xcore.xrows.xr8c1.drain_p) v(xblock.xcore.xrows.xr8c1.drain_n)
+ v(xblock.xcore.xrows.xr8c2.drain_p) v(xblock.xcore.xrows.xr8c2.drain_n) v(xblock.xcore.xrows.xr8c3.drain_p) v(xblock.xcore.xrows.xr8c3.drain_n)
+ v(xblock.xcore.xrows.xr9c0.drain_p) v(xblock.xcore.xrows.xr9c0.drain_n) v(xblock.xcore.xrows.xr9c1.drain_p) v(xblock.xcore.xrows.xr9c1.drain_n)
+ v(xblock.xcore.xrows.xr9c2.drain_p) v(xblock.xcore.xrows.xr9c2.drain_n) v(xblock.xcore.xrows.xr9c3.drain_p) v(xblock.xcore.xrows.xr9c3.drain_n)
+ v(xblock.xcore.xrows.xr10c0.drain_p) v(xblock.xcore.xrows.xr10c0.drain_n) v(xblock.xcore.xrows.xr10c1.drain_p) v(xblock.xcore.xrows.xr10c1.drain_n)
+ v(xblock.xcore.xrows.xr10c2.drain_p) v(xblock.xcore.xrows.xr10c2.drain_n) v(xblock.xcore.xrows.xr10c3.drain_p) v(xblock.xcore.xrows.xr10c3.drain_n)
+ v(xblock.xcore.xrows.xr11c0.drain_p) v(xblock.xcore.xrows.xr11c0.drain_n) v(xblock.xcore.xrows.xr11c1.drain_p) v(xblock.xcore.xrows.xr11c1.drain_n)
+ v(xblock.xcore.xrows.xr11c2.drain_p) v(xblock.xcore.xrows.xr11c2.drain_n) v(xblock.xcore.xrows.xr11c3.drain_p) v(xblock.xcore.xrows.xr11c3.drain_n)
.endc

.end
