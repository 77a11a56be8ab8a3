* PUF pre-selection codes read on offset cells

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* read phases, 100 ns a read
Vpre pre_n_in 0 pulse(0 {vdd} 10n 100p 100p 89.8n 100n)
Vtrig trig_in 0 pulse(0 {vdd} 90n 100p 100p 9.8n 100n)
Vcapture capture_in 0 pulse(0 {vdd} 90n 100p 100p 4.8n 100n)

* cell select, 0 for r0c0 in the slice and 1 for r5c2 in rows 4 to 11
Vselect select 0 dc 0
Brow0 row0_in 0 v = v(select) < 0.5 ? {vdd} : 0
Bcol0 col0_in 0 v = v(select) < 0.5 ? {vdd} : 0
Brow5 row5_in 0 v = v(select) > 0.5 ? {vdd} : 0
Bcol2 col2_in 0 v = v(select) > 0.5 ? {vdd} : 0

* code schedule, -7 to +7 one read each, enabled for the code sweep and 0 for the search
Vschedule schedule 0 pwl(0 -7 100n -7 100.1n -6 200n -6 200.1n -5 300n -5 300.1n -4 400n
+ -4 400.1n -3 500n -3 500.1n -2 600n -2 600.1n -1 700n -1 700.1n 0 800n 0 800.1n 1 900n
+ 1 900.1n 2 1000n 2 1000.1n 3 1100n 3 1100.1n 4 1200n 4 1200.1n 5 1300n 5 1300.1n 6
+ 1400n 6 1400.1n 7)
Venable enable 0 dc 0
Bcode code 0 v = v(schedule) * v(enable)

* code decoded to sign and magnitude bits
* Every bit follows one rounded magnitude, so a code change moves all bits at one instant.
Bsign sign_in 0 v = v(code) > -0.5 ? {vdd} : 0
Bmag0 mag0_in 0 v = {vdd} * (floor(abs(v(code)) + 0.25) - 2 * floor((abs(v(code)) + 0.25) / 2))
Bmag1 mag1_in 0 v = {vdd} * (floor((abs(v(code)) + 0.25) / 2) - 2 * floor((abs(v(code)) + 0.25) / 4))
Bmag2 mag2_in 0 v = {vdd} * floor((abs(v(code)) + 0.25) / 4)

* logic drivers
Xb_pre pre_n_in 0 0 vdd_logic vdd_logic pre_n sky130_fd_sc_hd__buf_2
Xb_trig trig_in 0 0 vdd_logic vdd_logic trig sky130_fd_sc_hd__buf_2
Xb_capture capture_in 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__buf_2
Xb_row0 row0_in 0 0 vdd_logic vdd_logic row0 sky130_fd_sc_hd__buf_2
Xb_row5 row5_in 0 0 vdd_logic vdd_logic row5 sky130_fd_sc_hd__buf_2
Xb_col0 col0_in 0 0 vdd_logic vdd_logic col0 sky130_fd_sc_hd__buf_2
Xb_col2 col2_in 0 0 vdd_logic vdd_logic col2 sky130_fd_sc_hd__buf_2
Xb_sign sign_in 0 0 vdd_logic vdd_logic psel_sign sky130_fd_sc_hd__buf_2
Xb_mag0 mag0_in 0 0 vdd_logic vdd_logic psel_mag0 sky130_fd_sc_hd__buf_2
Xb_mag1 mag1_in 0 0 vdd_logic vdd_logic psel_mag1 sky130_fd_sc_hd__buf_2
Xb_mag2 mag2_in 0 0 vdd_logic vdd_logic psel_mag2 sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2

* block with the series source between bias and array
xbias vref ref_p_bias ref_n tail psel_sign psel_mag0 psel_mag1 psel_mag2 vdd 0 puf_bias
Vin ref_p ref_p_bias dc 0
xcore ref_p ref_n tail
+ row0 low low low low row5 low low low low low low
+ col0 low col2 low pre_n trig capture dout vdd 0 puf_core

* output receiver
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(dout) v(vdd)
echo > preselect_cells_trace.txt

* The residuals sit 0.4 mV from the nearest code boundary, with opposite signs so that
* both forcing resistors are crossed. The +3.4 mV one steps over the carry from code -4
* to -3, the step that the most DAC units share.
set cell = 0
while $cell < 2
  if $cell = 0
    set name = r0c0
    set residual = 0.0034
  end
  if $cell = 1
    set name = r5c2
    set residual = -0.0046
    alter Vselect dc = 1
  end

  * Bisect on complete triggered reads at code 0, 128 mV either side to 0.125 mV
  alter Venable dc = 0
  set low = -0.128
  set high = 0.128
  let step = 0
  while step < 11
    set step = "$&step"
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter Vin dc = $middle
    tran 0.5n 100n
    meas tran bit find v(dout) at=98n
    meas tran level find v(vdd) at=98n
    echo "search $name $middle 0 $&bit" >> preselect_cells_trace.txt

    * Move the bound on the side that the bit names
    let above = bit - level / 2
    if above > 0
      set high = $middle
    else
      set low = $middle
    end
    let step = $step + 1
  end

  * Read every code with the residual offset left on the cell
  let offset = ($low + $high) / 2 + $residual
  set offset = "$&offset"
  alter Vin dc = $offset
  alter Venable dc = 1
  tran 0.5n 1500n
  let read = 0
  while read < 15
    set read = "$&read"
    let at = $read * 100e-9 + 98e-9
    set at = "$&at"
    let code = $read - 7
    set code = "$&code"
    meas tran bit find v(dout) at=$at
    echo "code $name $offset $code $&bit" >> preselect_cells_trace.txt
    let read = $read + 1
  end
  echo "cell $name read at 15 codes"

  let cell = $cell + 1
  set cell = "$&cell"
end
.endc

.end
