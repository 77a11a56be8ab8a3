* PUF bias OTA gain at the loop's operating point

.include $ROOT/ip/puf_bias_mirrors.spice

* supply, reference and power-down
Vdd vdd 0 {vdd}
Vref vref 0 0.4
Vpd pd 0 0

* OTA with a feedback path that holds out at the level set below, at DC alone
* Through 1 GH and 1 F the path rolls off at 5 uHz, so at 10 Hz vr carries only the test signal.
xota vref vr out pd pd_b vdd 0 puf_bias_ota

* the loop driver's gate as the OTA's load, through the mirror half's schematic
xload out vr_load ref_p ref_n tail 0 0 0 0 pd pd_b vdd 0 puf_bias_mirrors
Lhold out held 1G
Chold held 0 1
Vlevel level 0 {out_level}
Ehold vr test held level 1
Vtest test vref dc 0 ac 1

.control
set num_threads=1
let base = @vlevel[dc]
set least = 1000

* sweep out over 50 mV either side of the level
foreach step -0.05 0 0.05
  let level = base + $step
  alter vlevel dc = $&level
  op
  let out_mv = 1000 * v(out)
  set held = "$&out_mv"
  ac lin 1 10 10
  let gain = -real(v(out) / v(vr))
  let gain_db = db(mag(v(out) / v(vr)))
  if gain < 0
    echo "out does not fall as vr rises at $held mV"
    let gain_db = -100
  end
  echo "gain with out at $held mV: $&gain_db dB"
  if gain_db < $least
    set least = "$&gain_db"
  end
end

echo "ota_gain_db = $least"
.endc
.end
