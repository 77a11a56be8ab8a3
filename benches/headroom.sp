* PUF sensing path headroom in the amplify state

.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* amplify state, cell r4c0, code 0
Xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2
xbias vref ref_p_bias ref_n tail low low low low low vdd 0 puf_bias
Vin ref_p ref_p_bias dc 0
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

* Go straight to gmin stepping, which every operating point of this deck needs
option noopiter

* balance the sense nodes
* A mismatched cell drives its sense nodes apart at DC, where the amplify state's gain is high,
* and leaves one side of the pair in triode. The margins are taken with the input that balances
* the sense nodes, the state of a cell near its decision. The output rises with the input and
* has one zero. Bisection brings it within 200 mV, and secant steps inside the bracket then end
* within 0.1 mV. A DC sweep needs gmin stepping at almost every point when hot on the slow corners.
set lower = -0.15
set upper = 0.15
set probe = 0
set have_last = 0
set points = 0
set found = 0
while $found = 0
  alter Vin dc = $probe
  op
  let output = v(xcore.sens_n) - v(xcore.sens_p)
  set output = "$&output"
  let points = $points + 1
  set points = "$&points"

  * Stop within 0.1 mV of balance
  let near = abs($output) - 1e-4
  if near < 0
    set found = 1
  else
    * Move the bound on the side of the output
    let above = $output
    if above > 0
      set upper = $probe
    else
      set lower = $probe
    end

    * Take a secant step once both points are within 200 mV and it stays inside the bracket
    let next = ($lower + $upper) / 2
    if $have_last = 1
      let outside = abs($output) + abs($last_output) - 0.4
      if outside < 0
        let next = $probe - $output * ($probe - $last) / ($output - $last_output)
      end
    end
    let inside = (next - $lower) * ($upper - next)
    if inside <= 0
      let next = ($lower + $upper) / 2
    end
    set last = $probe
    set last_output = $output
    set have_last = 1

    * End at a bracket narrower than 10 uV, which the check below judges
    let width = $upper - $lower - 1e-5
    if width < 0
      set found = 1
    else
      set probe = "$&next"
    end
  end
  if $points > 24
    echo "error: no balance of the sense nodes in 24 operating points"
    set found = 1
  end
end
let balance_mv = 1000 * $probe
print balance_mv
echo "balance search: $points operating points"

* Fail a balance that the search could not reach inside its span
let residual = abs(v(xcore.sens_n) - v(xcore.sens_p)) - 10m
if residual > 0
  echo "error: the sense nodes stay apart at the end of the balance search"
end

* pair and switches
let vds_p = v(xcore.xrows.r4c0_drain_p) - v(tail)
let vds_n = v(xcore.xrows.r4c0_drain_n) - v(tail)
let margin_p = vds_p - @{pair_p}[vdsat]
let margin_n = vds_n - @{pair_n}[vdsat]
let pair_margin_mv = 1000 * min(margin_p, margin_n)
let switch_drop_mv = 1000 * max(v(xcore.sens_p) - v(xcore.xrows.r4c0_drain_p), v(xcore.sens_n) - v(xcore.xrows.r4c0_drain_n))
let sense_cm_mv = 500 * (v(xcore.sens_p) + v(xcore.sens_n))
let tail_vds_mv = 1000 * v(tail)
let pair_gm_us = 1e6 * @{pair_p}[gm]
print pair_margin_mv switch_drop_mv sense_cm_mv tail_vds_mv pair_gm_us

* saturation margins of the bias generator
* Every device that must run saturated is listed, the upper device of each stacked unit
* among them. The lower one runs in triode by design, as the source half of one long device.
let bias_margin_mv = 1e9
set drain = "[vds]"
set saturation = "[vdsat]"
set bias_margin_device = none
foreach device {bias_devices}
  let margin = 1000 * (abs(@$device$drain) - abs(@$device$saturation))
  if margin < bias_margin_mv
    let bias_margin_mv = margin
    set bias_margin_device = $device
  end
end
echo "least saturation margin in the bias generator: $bias_margin_device"
print bias_margin_mv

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
