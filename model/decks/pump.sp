Charge pump current of every code and of the probe leg, output compliance and output capacitance
@HEADER@
@NETLISTS@

vsupply vdd 0 {vdd}
vground vss 0 0
vup up 0 0
vdn dn 0 0
ven en 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 0
vicp4 icp4 0 0
vprobe probe 0 0
vout out 0 dc @VREST@ ac 1
xpump @PUMP_PORTS@ charge_pump

.control
let supply = @vsupply[dc]
* A vector made after an op is lost with that op's plot at the next op, so the code loop's are made here.
let code = 0
let rest_bits = 0
let bit = 0
let level = 0

* probe leg alone with out at vrest, every code bit low, up alone then dn alone
alter vprobe dc = $&supply
alter vup dc = $&supply
alter vdn dc = 0
op
let probe_up_ua = i(vout) * 1e6
echo "probe_up_ua = $&probe_up_ua"
alter vup dc = 0
alter vdn dc = $&supply
op
let probe_dn_ua = -i(vout) * 1e6
echo "probe_dn_ua = $&probe_dn_ua"
alter vprobe dc = 0

* every code with out at vrest, up alone then dn alone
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
  alter vup dc = $&supply
  alter vdn dc = 0
  op
  let up_ua = i(vout) * 1e6
  echo "icp_up_$&code = $&up_ua"
  alter vup dc = 0
  alter vdn dc = $&supply
  op
  let dn_ua = -i(vout) * 1e6
  echo "icp_dn_$&code = $&dn_ua"
  let code = code + 1
end

* compliance at the top code
alter vup dc = $&supply
alter vdn dc = 0
dc vout 0 @VDD@ 0.005
let up_ua = i(vout) * 1e6
wrdata @UP_DATA@ up_ua
alter vup dc = 0
alter vdn dc = $&supply
dc vout 0 @VDD@ 0.005
let dn_ua = -i(vout) * 1e6
wrdata @DN_DATA@ dn_ua

* output capacitance with both switches off
alter vup dc = 0
alter vdn dc = 0
ac lin 1 100meg 100meg
let out_cap_ff = -imag(i(vout)) / (2 * pi * 100e6) * 1e15
echo "out_cap_ff = $&out_cap_ff"
.endc
.end
