* PUF bias mirrors, pre-selection steps

.include $ROOT/ip/puf_bias_ota.spice
.include $ROOT/ip/puf_cell.spice

* supply and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k

* code as a swept voltage, decoded to sign and magnitude bits
Vcode code 0 0
Bsign sign_in 0 v = v(code) > -0.5 ? {vdd} : 0
Bmag0 mag0_in 0 v = {vdd} * (floor(abs(v(code)) + 0.25) - 2 * floor((abs(v(code)) + 0.25) / 2))
Bmag1 mag1_in 0 v = {vdd} * (floor((abs(v(code)) + 0.25) / 2) - 2 * floor((abs(v(code)) + 0.25) / 4))
Bmag2 mag2_in 0 v = {vdd} * floor((abs(v(code)) + 0.25) / 4)

* logic levels through kit buffers
Xbs sign_in 0 0 vdd vdd psel_sign sky130_fd_sc_hd__buf_2
Xbm0 mag0_in 0 0 vdd vdd psel_mag0 sky130_fd_sc_hd__buf_2
Xbm1 mag1_in 0 0 vdd vdd psel_mag1 sky130_fd_sc_hd__buf_2
Xbm2 mag2_in 0 0 vdd vdd psel_mag2 sky130_fd_sc_hd__buf_2
Xbh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
Xbl 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* the drawn mirror half in its loop with the OTA's schematic
xota vref vr out low pd_b vdd 0 puf_bias_ota
xdut out vr ref_p ref_n tail psel_sign psel_mag0 psel_mag1 psel_mag2 low pd_b vdd 0 puf_bias_mirrors

* one selected cell as the tail's load, its columns at the supply
xcell vdd vdd ref_p ref_n tail high 0 cell_drain_p cell_drain_n puf_cell

.control
set num_threads=1

* Go straight to gmin stepping, which these operating points need
option noopiter

* one operating point per code
* Vectors do not outlive their plot, so the running figures are kept as variables.
set previous = 0
set step_min = 1e9
set step_max = -1e9
set reversals = 0
let code = -7
while code < 8
  alter Vcode dc = $&code
  op
  let offset = 1000 * (v(ref_p) - v(ref_n))
  echo "code $&code forced $&offset mV, vr $&v(vr) V"
  if code > -7
    let step = offset - $previous
    let low = ($step_min + step - abs($step_min - step)) / 2
    let high = ($step_max + step + abs($step_max - step)) / 2
    let back = $reversals + (step lt 0)
    set step_min = "$&low"
    set step_max = "$&high"
    set reversals = "$&back"
  end
  set previous = "$&offset"
  let code = code + 1
end
echo "step_min_mv = $step_min"
echo "step_max_mv = $step_max"
echo "reversals = $reversals"
.endc
.end
