* PUF sensing path headroom in the amplify state

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* amplify state, cell r4c0, code 0
* Row 4 lies outside the drawn slice, so its devices keep their names for the probes below.
Xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2
xbias vref ref_p ref_n tail low low low low vdd 0 puf_bias
xcore ref_p ref_n tail
+ low low low low high low low low low low low low
+ high low low low high low low dout vdd 0 puf_core

* differential test current for the impedance of the sense nodes
Itest_n 0 xcore.sens_n dc 0 ac 0.5
Itest_p xcore.sens_p 0 dc 0 ac 0.5

* output receiver
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2

* Hold the output latch in one state, because a balanced latch is a valid but noisy operating point.
.nodeset v(xcore.xlatch.q)=0 v(xcore.xlatch.qb)={vdd}

.control
set num_threads=1
op

* pair and switches
let vds_p = v(xcore.xrows.r4c0_drain_p) - v(tail)
let vds_n = v(xcore.xrows.r4c0_drain_n) - v(tail)
let margin_p = vds_p - @m.xcore.xrows.xr4c0.xmp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = vds_n - @m.xcore.xrows.xr4c0.xmn.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin_mv = 1000 * min(margin_p, margin_n)
let switch_drop_mv = 1000 * max(v(xcore.sens_p) - v(xcore.xrows.r4c0_drain_p), v(xcore.sens_n) - v(xcore.xrows.r4c0_drain_n))
let sense_cm_mv = 500 * (v(xcore.sens_p) + v(xcore.sens_n))
let tail_vds_mv = 1000 * v(tail)
let pair_gm_us = 1e6 * @m.xcore.xrows.xr4c0.xmp.msky130_fd_pr__nfet_01v8[gm]
print pair_margin_mv switch_drop_mv sense_cm_mv tail_vds_mv pair_gm_us

* net conductance and capacitance of one side
* Half an ampere into one side and out of the other gives 1/G volts at low frequency
* and 1/(2 pi f C) high up.
ac dec 10 1k 100meg
let output = v(xcore.sens_n) - v(xcore.sens_p)
meas ac low find vr(output) at=1k
meas ac high find vm(output) at=100meg
let net_g_us = 1e6 / low
let side_c_ff = 1e15 / (2 * 3.14159265 * 1e8 * high)
print net_g_us side_c_ff
.endc

.end
