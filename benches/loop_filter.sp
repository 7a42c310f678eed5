Loop filter: ripple pole against the proportional crossover, pump at code 10
* The bench driver puts the corner header and the charge_pump netlist after the title.
* Kvp and N are the design point, not measured.
.param vrest=0.35 rloop=7.5k cripple=90f cvaractor=30f

vsupply vdd 0 {vdd}
vrest_src vrest 0 {vrest}

* pump into vrest, for Icp
vup_a up_a 0 {vdd}
vout_a out_a 0 {vrest}
Xpump_a up_a 0 vdd 0 vdd 0 vdd 0 0 out_a vdd 0 charge_pump

* pump idle on the filter, varactor stand-in as a fixed capacitor
Xpump_b 0 0 vdd 0 vdd 0 vdd 0 0 vctrl vdd 0 charge_pump
Rloop vctrl vrest {rloop*rscale}
Cripple vctrl 0 {cripple*cscale}
Cvaractor vctrl 0 {cvaractor}
iprobe 0 vctrl dc 0 ac 1

.control
let kvp = 0.75e9
let divide = 16
set icp_text = -1

op
let icp_a = i(vout_a)
set icp_text = $&icp_a

ac dec 50 1k 10g
let z_low = -1
let pole_hz = -1
meas ac z_low find vm(vctrl) at=1k
let corner_level = z_low / sqrt(2)
meas ac pole_hz when vm(vctrl)=$&corner_level

let icp = $icp_text
if icp <= 0
  let z_low = -1
end
if z_low > 0
  if pole_hz > 0
    let icp_r = icp * z_low
    let crossover_mhz = kvp * icp_r / (2 * pi * divide) / 1e6
    let ripple_pole_mhz = pole_hz / 1e6
    let ratio = ripple_pole_mhz / crossover_mhz
    let icp_ua = icp * 1e6
    let r_kohm = z_low / 1e3
    echo "icp_ua = $&icp_ua"
    echo "r_kohm = $&r_kohm"
    echo "icp_r_v = $&icp_r"
    echo "crossover_mhz = $&crossover_mhz"
    echo "ripple_pole_mhz = $&ripple_pole_mhz"
    echo "pole_over_crossover = $&ratio"
  else
    echo "loop_filter_bench = fail (no ripple pole)"
  end
else
  echo "loop_filter_bench = fail (no pump current or no low-frequency impedance)"
end
.endc
.end
