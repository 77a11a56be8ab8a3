* PUF block supply current in power-down

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice
.include $ROOT/ip/puf_block.spice

* supplies and reference
* The buffers have their own supply, so i(Vdd) is the block's current alone.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_source 0 0.4
Rref vref_source vref 1k

* idle block, powered for 1 us and then powered down
* The sequencer holds pre_n low while idle, so the sense nodes sit at the supply, and the
* row and column of the last read stay selected.
Vpd pd_a 0 pwl(0 0 1u 0 1.0001u {vdd})
xb_pd pd_a 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2
xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2

* output receiver
xb_dout dout 0 0 vdd_logic vdd_logic dout_sampled sky130_fd_sc_hd__buf_2

* PUF block
xblock vdd 0 vref high low low low low low low low low low low low
+ high low low low low low low low low low low pd dout
+ puf_block

.control
set num_threads=1
tran 5n 4u

* current while idle and powered, and after 2 us of power-down
meas tran idle_a avg i(vdd) from=0.5u to=1u
meas tran pd_a avg i(vdd) from=3u to=4u
let idle_ua = -1e6 * idle_a
let pd_current_ua = -1e6 * pd_a
print idle_ua pd_current_ua

* nodes of the bias generator and the array in power-down, none of them left floating
meas tran tail_v find v(xblock.tail) at=4u
meas tran ref_p_v find v(xblock.ref_p) at=4u
meas tran gate_p_v find v(xblock.xbias.xmirrors.gate_p) at=4u
meas tran drive_v find v(xblock.xbias.out) at=4u
.endc

.end
