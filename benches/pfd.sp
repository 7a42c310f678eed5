PFD: up and dn pulse widths against phase error, reset delay, dead zone, hold in reset
* The bench driver puts the corner header, the pfd, bb_flop and charge_pump netlists and INVx2_ASAP7_75t_R after the title.
.param period=3.333n edge=20p lead=0 hold=0 release=5.5n

vsupply vdd 0 {vdd}

* clocks, inverted pulses through 500 ohm into kit inverters
vref_src ref_src 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
vfb_src fb_src 0 pulse({vdd} 0 {1n+lead} {edge} {edge} {period/2-edge} {period})
Rref_src ref_src ref_in 500
Rfb_src fb_src fb_in 500
Xref_buf 0 vdd ref_in ref INVx2_ASAP7_75t_R
Xfb_buf 0 vdd fb_in fb INVx2_ASAP7_75t_R

* reset from the logic, released at 5.5 ns while both clocks are still high from edges they made in reset
vrst_src rst_src 0 pwl(0 {vdd*(1-hold)} {release} {vdd*(1-hold)} {release+edge} {vdd})
Rrst_src rst_src rst_in 500
Xrst_buf 0 vdd rst_in rst INVx2_ASAP7_75t_R

* detector with its real loads, pump at code 6 into vrest
Xpfd ref fb rst up dn vdd 0 pfd
Xflop up dn early vdd 0 bb_flop
Xpump up dn vdd 0 vdd vdd 0 0 0 out vdd 0 charge_pump
vout out 0 0.35

.options method=trap
.control
let supply = @vsupply[dc]
let half = supply / 2
let widest_zero = 0
let narrowest = 1e6
let failed = 0
echo "error_ps  up_ps  dn_ps  difference_ps"
foreach error 50 10 0 -10 -50
  let start = 1e-9 + $error * 1e-12
  alter @vfb_src[pulse] = [ $&supply 0 $&start 20e-12 20e-12 1.6465e-9 3.333e-9 ]
  tran 0.5p 11n uic
  let up_ps = -1
  let dn_ps = -1
  meas tran up_ps trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
  meas tran dn_ps trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
  if up_ps <= 0
    let failed = 1
  end
  if dn_ps <= 0
    let failed = 1
  end
  let up_ps = up_ps * 1e12
  let dn_ps = dn_ps * 1e12
  let difference_ps = up_ps - dn_ps
  echo "$error  $&up_ps  $&dn_ps  $&difference_ps"
  if up_ps < narrowest
    let narrowest = up_ps
  end
  if dn_ps < narrowest
    let narrowest = dn_ps
  end
  if narrowest <= 0
    let failed = 1
  end
end

* held in reset with the feedback 400 ps ahead, then released
alterparam hold=1
alterparam lead=-400p
reset
tran 0.5p 9n uic
let held_mv = -1
let first_up_ps = -1
let first_dn_ps = -1
meas tran held_mv max v(up) from=1n to=5.5n
meas tran held_dn max v(dn) from=1n to=5.5n
meas tran first_up_ps trig v(up) val=$&half rise=1 td=5.5n targ v(up) val=$&half fall=1 td=5.5n
meas tran first_dn_ps trig v(dn) val=$&half rise=1 td=5.5n targ v(dn) val=$&half fall=1 td=5.5n
meas tran first_up_at when v(up)=$&half rise=1 td=1n
if held_dn > held_mv
  let held_mv = held_dn
end
let held_mv = held_mv * 1000
let first_up_ps = first_up_ps * 1e12
let first_dn_ps = first_dn_ps * 1e12
if first_up_ps <= 0
  let failed = 1
end
if first_dn_ps <= 0
  let failed = 1
end
if first_up_at < 5.5e-9
  let failed = 1
end

if failed > 0
  echo "pfd_bench = fail (a width was not measured)"
else
  echo "min_pulse_ps = $&narrowest"
  echo "reset_held_mv = $&held_mv"
  echo "reset_first_up_ps = $&first_up_ps"
  echo "reset_first_dn_ps = $&first_dn_ps"
end
.endc
.end
