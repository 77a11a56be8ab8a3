* PUF bias mirrors, pre-selection steps

* supply
Vdd vdd 0 {vdd}

* ideal error amplifier in place of the OTA
* A gain of 10^4 holds vr within 0.1 mV of 0.4 V, and the tanh keeps out within the rails.
Bamp out 0 v = {vdd} / 2 * (1 + tanh(2e4 * (0.4 - v(vr)) / {vdd}))

* tail held where the array's pairs hold it
Vtail tail 0 0.28

* code as a swept voltage, decoded to sign and magnitude bits
Vcode code 0 0
Bsign psel_sign 0 v = v(code) > -0.5 ? {vdd} : 0
Bmag0 psel_mag0 0 v = {vdd} * (floor(abs(v(code)) + 0.25) - 2 * floor((abs(v(code)) + 0.25) / 2))
Bmag1 psel_mag1 0 v = {vdd} * (floor((abs(v(code)) + 0.25) / 2) - 2 * floor((abs(v(code)) + 0.25) / 4))
Bmag2 psel_mag2 0 v = {vdd} * floor((abs(v(code)) + 0.25) / 4)

* awake
Vpd pd 0 0
Vpd_b pd_b 0 {vdd}

xdut out vr ref_p ref_n tail psel_sign psel_mag0 psel_mag1 psel_mag2 pd pd_b vdd 0 puf_bias_mirrors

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
