* PUF cell and sense amplifier offsets

.include $ROOT/ip/puf_bias.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* read phases, held in the amplify state for operating points
Vpre pre_n_in 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
Vtrig trig_in 0 dc 0 pwl(0 0 90n 0 90.1n {vdd})
Vcapture capture_in 0 dc 0 pwl(0 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0)

* switch selects, changed between searches
Vstraight straight_in 0 {vdd}
Vcrossed crossed_in 0 0

* logic drivers
Xb_pre pre_n_in 0 0 vdd_logic vdd_logic pre_n sky130_fd_sc_hd__buf_2
Xb_trig trig_in 0 0 vdd_logic vdd_logic trig sky130_fd_sc_hd__buf_2
Xb_capture capture_in 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__buf_2
Xb_straight straight_in 0 0 vdd_logic vdd_logic select_straight sky130_fd_sc_hd__buf_2
Xb_crossed crossed_in 0 0 vdd_logic vdd_logic select_crossed sky130_fd_sc_hd__buf_2
Xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2

* bias at code 0 and the searched input in series with ref_p
xbias vref ref_p_bias ref_n tail low low low low low vdd 0 puf_bias
Vin ref_p ref_p_bias dc 0

* cell under test and the rest of its column
xcell col_p col_n ref_p ref_n tail high 0 cell_drain_p cell_drain_n puf_cell
xr1 col_p col_n ref_p ref_n tail low 0 r1_drain_p r1_drain_n puf_cell
xr2 col_p col_n ref_p ref_n tail low 0 r2_drain_p r2_drain_n puf_cell
xr3 col_p col_n ref_p ref_n tail low 0 r3_drain_p r3_drain_n puf_cell
xr4 col_p col_n ref_p ref_n tail low 0 r4_drain_p r4_drain_n puf_cell
xr5 col_p col_n ref_p ref_n tail low 0 r5_drain_p r5_drain_n puf_cell
xr6 col_p col_n ref_p ref_n tail low 0 r6_drain_p r6_drain_n puf_cell
xr7 col_p col_n ref_p ref_n tail low 0 r7_drain_p r7_drain_n puf_cell
xr8 col_p col_n ref_p ref_n tail low 0 r8_drain_p r8_drain_n puf_cell
xr9 col_p col_n ref_p ref_n tail low 0 r9_drain_p r9_drain_n puf_cell
xr10 col_p col_n ref_p ref_n tail low 0 r10_drain_p r10_drain_n puf_cell
xr11 col_p col_n ref_p ref_n tail low 0 r11_drain_p r11_drain_n puf_cell

* straight and crossed column switches
* The crossed switch exists only in this bench, so the cell, the switches and the sense
* amplifier are placed here as schematic blocks, not through the drawn slice.
xstraight col_p col_n sens_p sens_n select_straight 0 puf_colsw
xcrossed col_n col_p sens_p sens_n select_crossed 0 puf_colsw

* two idle switches, so the sense nodes carry four as in the slice
xidle1 tail tail sens_p sens_n low 0 puf_colsw
xidle2 tail tail sens_p sens_n low 0 puf_colsw

* sense amplifier, output latch and receiver
xsa sens_p sens_n pre_n trig vdd 0 puf_sa
xlatch sens_p sens_n capture dout vdd 0 puf_latch
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2

* estimated wire loads, as in the core
Cw_col_p col_p 0 3f
Cw_col_n col_n 0 3f
Cw_sens_p sens_p 0 3f
Cw_sens_n sens_n 0 3f
Cw_ref_p ref_p 0 15f
Cw_ref_n ref_n 0 15f
Cw_tail tail 0 15f
Cw_dout dout 0 5f

.control
set num_threads=1

* Go straight to gmin stepping, which every operating point of this deck needs
option noopiter
save v(sens_p) v(sens_n) v(dout) v(vdd)
echo > offsets_trace.txt

* Each balance point is the input at which a complete triggered read flips, since the
* NMOS latch pair is off in the amplify state. A search starts from the DC balance
* point of the amplify state, where the load's net conductance is positive, so the
* output has one zero. Inputs and points are referred to the sense amplifier input.
* The search state is kept in shell variables because every analysis opens a new plot.
set resolution = 125e-6
set span = 0.128

* On 16 samples at tt and ss_cold the straight point lay 0.25 mV below the DC point
* on average and within 0.9 mV of that, and the crossed point moved from its own DC
* point by the straight point's move within 0.35 mV.
* Reads lie on the grid of a bisection over the whole span, multiples of 0.125 mV
* straight and half a step off them crossed, so a search ends on the same pair of reads.
set straight_shift = -250e-6
set straight_step = 500e-6
set crossed_step = 125e-6

* Operating points end within 1 mV of output, found by bisection and then by Newton
* steps once the output is within 200 mV of balance
set linear = 0.2
set close = 1e-3

set pass = 0
while $pass < 2
  if $pass = 0
    set switch = straight
    set polarity = 1
    set grid = 0
    set step = $straight_step
    set probe = 0
    set slope = 0
  end
  if $pass = 1
    set switch = crossed
    set polarity = -1
    set grid = 0.5
    set step = $crossed_step
    alter Vstraight dc = 0
    alter Vcrossed dc = $supply

    * Start at the straight point negated, since the cell dominates both
    let probe = -$dc_straight
    set probe = "$&probe"
  end

  * Find the DC balance point
  let low = -$span
  set low = "$&low"
  set high = $span
  set have_last = 0
  set points = 0
  set found = 0
  while $found = 0
    let vin = $polarity * $probe
    set vin = "$&vin"
    alter Vin dc = $vin
    op
    let output = v(sens_n) - v(sens_p)
    set output = "$&output"
    let level = v(vdd)
    set supply = "$&level"
    let points = $points + 1
    set points = "$&points"

    * Move the bound on the side of the output and update the slope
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

    * Take a Newton step when it stays inside the bounds, else bisect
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
      echo "error: no DC balance point of the $switch switch in 24 operating points"
      set found = 1
    end
  end
  let rising = $slope
  if rising <= 0
    echo "error: the $switch output does not rise through its DC balance point"
    let slope = 1
    set slope = "$&slope"
  end
  let dc_point = $last - $last_output / $slope
  set dc_point = "$&dc_point"
  if $pass = 0
    set dc_straight = $dc_point
    let dc_straight_mv = 1e3 * $dc_point
    print dc_straight_mv
  else
    let dc_crossed_mv = 1e3 * $dc_point
    print dc_crossed_mv
  end

  * Start at the grid point nearest the predicted point
  if $pass = 0
    let predicted = $dc_point + $straight_shift
  else
    let predicted = $dc_point + $trigger_shift
  end
  let probe = $resolution * (floor(predicted / $resolution - $grid + 0.5) + $grid)
  set probe = "$&probe"

  * Read, then step away from the start, doubling the step until the bit changes,
  * then bisect down to the resolution. Phases: 0 start, 1 widen, 2 bisect, 3 done.
  set phase = 0
  set reads = 0
  while $phase < 3
    let vin = $polarity * $probe
    set vin = "$&vin"
    alter Vin dc = $vin
    tran 2n 100n
    let output = v(sens_n) - v(sens_p)
    meas tran bit find v(dout) at=98n
    meas tran out90 find output at=90n
    echo "$switch $vin $&bit $&out90" >> offsets_trace.txt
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

    * A point beyond the span is an error, and the post script finds no bracket
    let outside = abs($probe) - $span
    if outside > 0
      echo "error: no $switch balance point within $span V of zero"
      set phase = 3
    end
  end

  * Carry the straight point's move from DC over to the crossed search
  if $pass = 0
    let trigger_shift = ($low + $high) / 2 - $dc_point
    set trigger_shift = "$&trigger_shift"
  end
  echo "$switch search: $points operating points, $reads reads"

  let pass = $pass + 1
  set pass = "$&pass"
end
.endc

.end
