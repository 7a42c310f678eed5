Charge pump: current of every code at vrest and at vrest +-100 mV, up/dn mismatch, output capacitance

vsupply vdd 0 {vdd}

* vrest from ring_bias in its top range with its filter bypassed, as in the pump offset bench
Xbias vbn vbp vrest vdd vdd vdd vdd 0 ring_bias

vup up 0 0
vdn dn 0 0
ven en 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 0
vicp4 icp4 0 0
vprobe probe 0 0
vout out 0 dc 0.35 ac 1
Xpump up dn en icp0 icp1 icp2 icp3 icp4 probe out vdd 0 charge_pump

* Each op goes straight to gmin stepping. Started from the previous op, one at code 10 at tt settled
* with the first up inverter's output above vdd and its input high, and gave no current.
.options noopiter

.control
* Vectors made before the first analysis stay visible after every op, so every one is made here.
let supply = @vsupply[dc]
let outs = vector(3)
let up_ua = vector(96)
let dn_ua = vector(96)
let rest = 0
let code = 0
let bit = 0
let rest_bits = 0
let level = 0
let point = 0
let out_v = 0
let measured = 0
let suspect_points = 0
let worst_mismatch = 0
let worst_compliance = 0
op
let rest = v(vrest)
let outs[0] = rest - 0.1
let outs[1] = rest
let outs[2] = rest + 0.1
echo "vrest_v = $&rest"

* up alone then dn alone, every code at the three output voltages
let code = 0
while code < 32
  let rest_bits = code
  let bit = 0
  while bit < 5
    let level = supply * (rest_bits - 2 * floor(rest_bits / 2))
    let rest_bits = floor(rest_bits / 2)
    alter vicp$&bit dc = $&level
    let bit = bit + 1
  end
  let point = 0
  while point < 3
    let out_v = outs[point]
    alter vout dc = $&out_v
    alter vup dc = $&supply
    alter vdn dc = 0
    op
    let measured = i(vout) * 1e6
    if code > 0
      if measured < 5 * code
        echo "code $&code up at $&out_v V gives $&measured uA"
        let suspect_points = suspect_points + 1
      end
    end
    let up_ua[3 * code + point] = measured
    alter vup dc = 0
    alter vdn dc = $&supply
    op
    let measured = -i(vout) * 1e6
    if code > 0
      if measured < 5 * code
        echo "code $&code dn at $&out_v V gives $&measured uA"
        let suspect_points = suspect_points + 1
      end
    end
    let dn_ua[3 * code + point] = measured
    let point = point + 1
  end
  let code = code + 1
end

* figures
echo "code  up_ua at -100, 0, +100 mV  dn_ua at -100, 0, +100 mV"
let code = 0
while code < 32
  let up_low = up_ua[3 * code]
  let up_mid = up_ua[3 * code + 1]
  let up_high = up_ua[3 * code + 2]
  let dn_low = dn_ua[3 * code]
  let dn_mid = dn_ua[3 * code + 1]
  let dn_high = dn_ua[3 * code + 2]
  let mean = (up_mid + dn_mid) / 2
  set code_text = $&code
  echo "icp_code_{$code_text}_ua = $&mean"
  echo "code $&code  $&up_low $&up_mid $&up_high  $&dn_low $&dn_mid $&dn_high"
  if code > 0
    let mismatch = 100 * abs(up_mid - dn_mid) / mean
    if mismatch > worst_mismatch
      let worst_mismatch = mismatch
    end
    let moves = vector(4)
    let moves[0] = abs(up_low - up_mid)
    let moves[1] = abs(up_high - up_mid)
    let moves[2] = abs(dn_low - dn_mid)
    let moves[3] = abs(dn_high - dn_mid)
    let compliance = 100 * vecmax(moves) / mean
    if compliance > worst_compliance
      let worst_compliance = compliance
    end
  end
  let code = code + 1
end
let full_scale = (up_ua[94] + dn_ua[94]) / 2
let unit = (up_ua[4] + dn_ua[4]) / 2
let linearity = full_scale / (31 * unit)
echo "full_scale_ua = $&full_scale"
echo "full_scale_per_unit = $&linearity"
echo "worst_mismatch_pct = $&worst_mismatch"
echo "worst_compliance_pct = $&worst_compliance"
echo "suspect_points = $&suspect_points"

* output capacitance at code 6 with both switches off
alter vicp0 dc = 0
alter vicp1 dc = $&supply
alter vicp2 dc = $&supply
alter vicp3 dc = 0
alter vicp4 dc = 0
alter vout dc = $&rest
alter vup dc = 0
alter vdn dc = 0
ac lin 1 100meg 100meg
let out_cap_ff = -imag(i(vout)) / (2 * pi * 100e6) * 1e15
echo "out_cap_ff = $&out_cap_ff"

* pump disabled, up and dn both high
alter ven dc = 0
alter vup dc = $&supply
alter vdn dc = $&supply
op
let off_na = abs(i(vout)) * 1e9
echo "off_current_na = $&off_na"
.endc
.end
