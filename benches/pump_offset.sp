Pump offset: net charge into out per comparison against phase error, at codes 6, 3 and 12
* The bench driver puts the corner header, the pfd, bb_flop and charge_pump netlists and INVx2_ASAP7_75t_R after the title.
.param period=3.333n edge=20p

vsupply vdd 0 {vdd}

* clocks, inverted pulses through 500 ohm into kit inverters
vref_src ref_src 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
vfb_src fb_src 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
Rref_src ref_src ref_in 500
Rfb_src fb_src fb_in 500
Xref_buf 0 vdd ref_in ref INVx2_ASAP7_75t_R
Xfb_buf 0 vdd fb_in fb INVx2_ASAP7_75t_R

* detector, flop and pump, out held at vrest
Xpfd ref fb up dn vdd 0 pfd
Xflop up dn early vdd 0 bb_flop
Cearly early 0 1f
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 0
vicp4 icp4 0 0
Xpump up dn vdd icp0 icp1 icp2 icp3 icp4 out vdd 0 charge_pump
vout out 0 0.376

.options method=trap
.control
let supply = @vsupply[dc]

* ring_bias gives a different vrest at each corner, and the header names only the supply, so the corner is read from it
let rest = 0.376
if supply < 0.69
  let rest = 0.359
end
if supply > 0.71
  let rest = 0.402
end
alter vout dc = $&rest
echo "vrest_v = $&rest"

let errors = vector(7)
let errors[0] = -40
let errors[1] = -20
let errors[2] = -10
let errors[3] = 0
let errors[4] = 10
let errors[5] = 20
let errors[6] = 40
let charges = vector(7)
let failed = 0

foreach code 6 3 12
  let rest_bits = $code
  let bit = 0
  while bit < 5
    let level = supply * (rest_bits - 2 * floor(rest_bits / 2))
    let rest_bits = floor(rest_bits / 2)
    alter vicp$&bit dc = $&level
    let bit = bit + 1
  end

  * charge over one period after two comparisons
  echo "code $code"
  echo "fb_late_ps  charge_fc"
  let missing = 0
  let point = 0
  while point < 7
    let error = errors[point]
    let start = 1e-9 + error * 1e-12
    alter @vfb_src[pulse] = [ $&supply 0 $&start 20e-12 20e-12 1.6465e-9 3.333e-9 ]
    tran 0.5p 11n uic
    let charge = 1
    meas tran charge integ i(vout) from=7.333n to=10.666n
    if charge = 1
      let missing = 1
    end
    let charges[point] = charge * 1e15
    let charge_fc = charges[point]
    echo "$&error  $&charge_fc"
    destroy
    let point = point + 1
  end

  * first sign change, linear between its two points
  let found = 0
  let point = 0
  while point < 6
    if found = 0
      if charges[point] * charges[point + 1] <= 0
        if charges[point] <> charges[point + 1]
          let zero = errors[point] - charges[point] * (errors[point + 1] - errors[point]) / (charges[point + 1] - charges[point])
          let found = 1
        end
      end
    end
    let point = point + 1
  end
  if missing > 0
    echo "code $code: a charge was not measured"
    let failed = 1
  else
    if found = 0
      echo "code $code: no zero crossing from -40 to 40 ps"
      let failed = 1
    else
      if $code = 6
        echo "zero_charge_offset_ps = $&zero"
      else
        echo "zero_charge_offset_ps_code$code = $&zero"
      end
    end
  end
end
if failed > 0
  echo "pump_offset_bench = fail"
end
.endc
.end
