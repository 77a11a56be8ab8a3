* PUF output latch capture delay

* supplies
* The buffers have their own supply, as in the block.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* sense nodes of three reads
* The sense amplifier resolves the reads as 0, 1 and 0, so reads 2 and 3 each follow a
* read of the other sign. Hold both nodes at the precharge level until the trigger at
* 90 ns, above the common mode of every corner, so that both stacks conduct fully when
* capture rises. The loser then falls to ground in 2 ns and the winner stays at the supply.
Vsens_p sa_p 0 pwl(0 {vdd} 190n {vdd} 192n 0 200n 0 201n {vdd})
Vsens_n sa_n 0 pwl(0 {vdd} 90n {vdd} 92n 0 100n 0 101n {vdd} 290n {vdd} 292n 0 300n 0 301n {vdd})

* sense amplifier's drive and sense node capacitance
* About 2 kOhm of a regenerating side and the 136 fF that the headroom bench finds on a side at tt
Rsa_p sa_p sens_p 2k
Rsa_n sa_n sens_n 2k
Csens_p sens_p 0 136f
Csens_n sens_n 0 136f

* capture from the sequencer, high from 90 to 95 ns of each read
Vcapture capture_a 0 pulse(0 {vdd} 90n 100p 100p 4.9n 100n)
xb_capture capture_a 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__buf_2

* lines to the latch, as the core's estimated wire loads
cw_capture capture 0 4f
cw_dout dout 0 5f

* latch and its receiver
xlatch sens_p sens_n capture dout vdd 0 puf_latch
xb_dout dout 0 0 vdd_logic vdd_logic dout_sampled sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(capture) v(dout) v(vdd)
tran 10p 300n

* time each read from capture rising to dout at half supply
* Both stacks conduct until the loser falls, so q and qb both drop and dout rises at once
* in either read. The read that ends at 0 waits for the keeper to lift qb and sets the figure.
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran delay_one trig v(capture) val=$&half rise=1 td=189n targ v(dout) val=$&half cross=1 td=189n
meas tran delay_zero trig v(capture) val=$&half rise=1 td=289n targ v(dout) val=$&half cross=1 td=289n
let delay_one_ns = 1e9 * delay_one
let delay_zero_ns = 1e9 * delay_zero
let latch_capture_delay_ns = (delay_one gt delay_zero) * delay_one_ns + (delay_one le delay_zero) * delay_zero_ns
print delay_one_ns delay_zero_ns latch_capture_delay_ns

* count wrong bits 3 ns after capture falls
meas tran level_one find v(dout) at=198n
meas tran level_zero find v(dout) at=298n
let latch_wrong_bits = (level_one lt half) + (level_zero gt half)
print latch_wrong_bits
.endc

.end
