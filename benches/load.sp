* PUF sense amplifier load conductance

* supply and phases, amplify state
Vdd vdd 0 {vdd}
Vpre pre_n 0 {vdd}
Vtrig trig 0 0

* sense amplifier alone
* Two equal DC sinks stand in for the selected pair, so the net conductance that
* remains is the load's own, without the pair's output conductance.
xsa sens_p sens_n pre_n trig vdd 0 puf_sa
Isink_p sens_p 0 dc 10u ac 0.5
Isink_n sens_n 0 dc 10u ac -0.5

.control
set num_threads=1

* sweep the half-tail current over its range at the corners
let worst = 1e9
foreach current 8u 10u 12u
  alter Isink_p dc = $current
  alter Isink_n dc = $current
  op
  let sense = v(sens_p)
  set sense = "$&sense"
  ac dec 10 1k 10k
  let output = v(sens_n) - v(sens_p)
  meas ac low find vr(output) at=1k
  let g_us = 1e6 / low
  echo "load at $current: sense node $sense V, net conductance $&g_us uS"
  if g_us < worst
    let worst = g_us
  end
end
let load_g_us = worst
print load_g_us
.endc

.end
