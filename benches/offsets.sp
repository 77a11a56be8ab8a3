* PUF cell and sense amplifier offsets

* supplies and reference
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* read phases
Vpre pre_n_in 0 pwl(0 0 10n 0 10.1n {vdd})
Vtrig trig_in 0 pwl(0 0 90n 0 90.1n {vdd})
Vcapture capture_in 0 pwl(0 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0)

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
xbias vref ref_p_bias ref_n tail low low low low vdd 0 puf_bias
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
save v(sens_p) v(sens_n) v(dout) v(vdd)
echo > offsets_trace.txt

* Bisect on complete triggered reads, straight switch first. The NMOS latch
* pair is off at DC, so a DC balance point would leave its offset out.
* The search state is kept in shell variables because every tran opens a new plot.
* The cell dominates both balance points, so the crossed search covers 32 mV
* either side of the straight one, in 9 steps of the same 0.125 mV resolution.
set pass = 0
while $pass < 2
  if $pass = 0
    set switch = straight
    let polarity = 1
    set low = -0.128
    set high = 0.128
    set steps = 11
  end
  if $pass = 1
    set switch = crossed
    let polarity = -1
    alter Vstraight dc = 0
    alter Vcrossed dc = $supply
    let bound = ($low + $high) / 2 - 0.032
    set low = "$&bound"
    let bound = bound + 0.064
    set high = "$&bound"
    set steps = 9
  end
  set polarity = "$&polarity"
  let step = 0
  while step < $steps
    set step = "$&step"
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter Vin dc = $middle
    tran 0.5n 100n
    let output = v(sens_n) - v(sens_p)
    meas tran bit find v(dout) at=98n
    meas tran out90 find output at=90n
    meas tran level find v(vdd) at=98n
    set supply = "$&level"
    echo "$switch $middle $&bit $&out90" >> offsets_trace.txt

    * Move the bound on the side that the bit names
    let above = $polarity * (bit - level / 2)
    if above > 0
      set high = $middle
    else
      set low = $middle
    end
    let step = $step + 1
  end

  let pass = $pass + 1
  set pass = "$&pass"
end
.endc

.end
