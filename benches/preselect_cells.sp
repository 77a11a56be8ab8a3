* PUF pre-selection codes read on offset cells

.include $ROOT/ip/puf_slice.spice
.include $ROOT/ip/puf_rows.spice
.include $ROOT/ip/puf_core.spice
.include $ROOT/ip/puf_bias.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* read phases, 100 ns a read, held in the amplify state for operating points
Vpre pre_n_in 0 dc {vdd} pulse(0 {vdd} 10n 100p 100p 89.8n 100n)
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
xbias vref ref_p_bias ref_n tail psel_sign psel_mag0 psel_mag1 psel_mag2 low vdd 0 puf_bias
Vin ref_p ref_p_bias dc 0
xcore ref_p ref_n tail
+ row0 low low low low row5 low low low low low low
+ col0 low col2 low pre_n trig capture dout vdd 0 puf_core

* output receiver
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* Go straight to gmin stepping, which most operating points of this deck need
option noopiter
save v(dout) v(vdd) v(xcore.sens_p) v(xcore.sens_n)
echo > preselect_cells_trace.txt

* Each cell is found at code 0 by a search of complete triggered reads, started from the
* DC balance point of the amplify state. The reads lie on the grid of a bisection over
* 128 mV either side of zero, so a search ends on the same pair of reads.
set resolution = 125e-6
set span = 0.128

* On 8 samples at ss_cold the triggered point of both cells lay 0.15 mV below the DC
* point on average and within 0.75 mV of it, so the first read is at the DC point.
set shift = 0
set first_step = 500e-6

* Operating points end within 1 mV of output, by bisection and then by Newton steps
* once the output is within 200 mV of balance
set linear = 0.2
set close = 1e-3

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

  * Find the DC balance point of the amplify state at code 0
  alter Venable dc = 0
  set probe = 0
  set slope = 0
  let low = -$span
  set low = "$&low"
  set high = $span
  set have_last = 0
  set points = 0
  set found = 0
  while $found = 0
    alter Vin dc = $probe
    op
    let output = v(xcore.sens_n) - v(xcore.sens_p)
    set output = "$&output"
    let level = v(vdd)
    set supply = "$&level"
    let points = $points + 1
    set points = "$&points"
    let above = $output
    if above > 0
      set high = $probe
    else
      set low = $probe
    end
    let outside = abs($output) - $linear
    if $have_last = 1
      if outside < 0
        let slope = ($output - $last_output) / ($probe - $last)
        set slope = "$&slope"
      end
    end
    set last = $probe
    set last_output = $output
    set have_last = 1
    let next = ($low + $high) / 2
    let rising = $slope
    if outside < 0
      if rising > 0
        let next = $probe - $output / $slope
      end
    end
    let inside = (next - $low) * ($high - next)
    if inside <= 0
      let next = ($low + $high) / 2
    end
    set probe = "$&next"
    * Accept a point near balance only once a slope has been measured, so that a
    * search whose first point lands there takes another before it ends
    let near = abs($output) - $close
    if near < 0
      let rising = $slope
      if rising > 0
        set found = 1
      end
    end
    let width = $high - $low - 1e-4
    if width < 0
      set found = 1
    end
    if $points > 24
      echo "error: no DC balance point of $name in 24 operating points"
      set found = 1
    end
  end
  let rising = $slope
  if rising <= 0
    echo "error: the output of $name does not rise through its DC balance point"
    set slope = 1
  end
  let dc_point = $last - $last_output / $slope
  echo "cell $name DC balance point $&dc_point V after $points operating points"

  * Read at the grid point nearest the predicted point, step away from it, doubling
  * the step until the bit changes, then bisect down to the resolution.
  * Phases: 0 start, 1 widen, 2 bisect, 3 done.
  let probe = $resolution * floor((dc_point + $shift) / $resolution + 0.5)
  set probe = "$&probe"
  set step = $first_step
  set phase = 0
  set reads = 0
  while $phase < 3
    alter Vin dc = $probe
    tran 2n 100n
    meas tran bit find v(dout) at=98n
    echo "search $name $probe 0 $&bit" >> preselect_cells_trace.txt
    let reads = $reads + 1
    set reads = "$&reads"
    let above = bit - $supply / 2
    if above > 0
      set high = $probe
    else
      set low = $probe
    end
    if $phase = 0
      if above > 0
        set direction = -1
      else
        set direction = 1
      end
      let probe = $probe + $direction * $step
      set probe = "$&probe"
      set phase = 1
    else
      if $phase = 1
        let beyond = $direction * above
        if beyond < 0
          let step = 2 * $step
          set step = "$&step"
          let probe = $probe + $direction * $step
          set probe = "$&probe"
        else
          set phase = 2
        end
      end
      if $phase = 2
        let width = $high - $low - 1.5 * $resolution
        if width < 0
          set phase = 3
        else
          let probe = ($low + $high) / 2
          set probe = "$&probe"
        end
      end
    end
    let outside = abs($probe) - $span
    if outside > 0
      echo "error: no balance point of $name within $span V of zero"
      set phase = 3
    end
  end
  echo "cell $name searched in $reads reads"

  * Read every code with the residual offset left on the cell
  let offset = ($low + $high) / 2 + $residual
  set offset = "$&offset"
  alter Vin dc = $offset
  alter Venable dc = 1
  tran 2n 1500n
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
