Charge pump: current per code at out = vrest, up/dn mismatch, output capacitance
* The bench driver puts the corner header and the charge_pump netlist after the title.
.param vrest=0.35

vsupply vdd 0 {vdd}
vup up 0 0
vdn dn 0 0
ven en 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 0
vicp4 icp4 0 0
vout out 0 dc {vrest} ac 1
Xpump up dn en icp0 icp1 icp2 icp3 icp4 out vdd 0 charge_pump

.control
let supply = @vsupply[dc]
let rest = @vout[dc]

* current per code, up alone then dn alone
echo "code  up_ua  dn_ua  mismatch_pct"
let code = 0
let worst = 0
while code < 32
  let rest_bits = code
  let bit = 0
  while bit < 5
    let level = supply * (rest_bits - 2 * floor(rest_bits / 2))
    let rest_bits = floor(rest_bits / 2)
    alter vicp$&bit dc = $&level
    let bit = bit + 1
  end
  alter vup dc = $&supply
  alter vdn dc = 0
  op
  let up_ua = i(vout) * 1e6
  set up_text = $&up_ua
  alter vup dc = 0
  alter vdn dc = $&supply
  op
  let dn_ua = -i(vout) * 1e6
  let up_ua = $up_text
  let mismatch = 0
  if code > 0
    let mismatch = 200 * (up_ua - dn_ua) / (up_ua + dn_ua)
    if abs(mismatch) > worst
      let worst = abs(mismatch)
    end
  end
  echo "$&code  $&up_ua  $&dn_ua  $&mismatch"
  let code = code + 1
end
echo "worst_mismatch_pct = $&worst"

* up/dn match against the output voltage at code 6
alter vicp0 dc = 0
alter vicp1 dc = $&supply
alter vicp2 dc = $&supply
alter vicp3 dc = 0
alter vicp4 dc = 0
alter vup dc = $&supply
alter vdn dc = 0
dc vout 0.15 0.55 0.01
set up_plot = $curplot
alter vup dc = 0
alter vdn dc = $&supply
dc vout 0.15 0.55 0.01
let up_sweep = {$up_plot}.i(vout)
let dn_sweep = -i(vout)
let match_pct = 200 * (up_sweep - dn_sweep) / (up_sweep + dn_sweep)
let sweep_v = v(out)
let last = length(sweep_v) - 1
let centre = floor((rest - 0.15) / 0.01 + 0.5)
if abs(match_pct[centre]) > 5
  echo "match_low_v = fail"
  echo "match_high_v = fail"
else
  let low = centre
  while low > 0
    if abs(match_pct[low - 1]) > 5
      break
    end
    let low = low - 1
  end
  let high = centre
  while high < last
    if abs(match_pct[high + 1]) > 5
      break
    end
    let high = high + 1
  end
  let low_v = sweep_v[low]
  let high_v = sweep_v[high]
  echo "match_low_v = $&low_v"
  echo "match_high_v = $&high_v"
end
let step = 0
while step <= last
  let sweep_out = sweep_v[step]
  let sweep_up = up_sweep[step] * 1e6
  let sweep_dn = dn_sweep[step] * 1e6
  let sweep_match = match_pct[step]
  echo "out $&sweep_out  up_ua $&sweep_up  dn_ua $&sweep_dn  match_pct $&sweep_match"
  let step = step + 5
end

* output capacitance with both switches off
alter vup dc = 0
alter vdn dc = 0
ac lin 1 100meg 100meg
let out_cap_ff = -imag(i(vout)) / (2 * pi * 100e6) * 1e15
echo "out_cap_ff = $&out_cap_ff"

* pump disabled, up and dn both held high
alter ven dc = 0
alter vup dc = $&supply
alter vdn dc = $&supply
op
let off_na = i(vout) * 1e9
echo "off_current_na = $&off_na"
.endc
.end
