Sampling flop: early decision for the reference 20 ps ahead and 20 ps behind, through the PFD
* The bench driver puts the corner header, the pfd, bb_flop and charge_pump netlists and INVx2_ASAP7_75t_R after the title.
.param period=3.333n edge=20p lead=0

vsupply vdd 0 {vdd}

* clocks, inverted pulses through 500 ohm into kit inverters
vref_src ref_src 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
vfb_src fb_src 0 pulse({vdd} 0 {1n+lead} {edge} {edge} {period/2-edge} {period})
Rref_src ref_src ref_in 500
Rfb_src fb_src fb_in 500
Xref_buf 0 vdd ref_in ref INVx2_ASAP7_75t_R
Xfb_buf 0 vdd fb_in fb INVx2_ASAP7_75t_R

* detector and flop with their real loads, the logic input as 1 fF
Xpfd ref fb up dn vdd 0 pfd
Xflop up dn early vdd 0 bb_flop
Cearly early 0 1f
Xpump up dn vdd 0 vdd vdd 0 0 out vdd 0 charge_pump
vout out 0 0.35

.options method=trap
.control
let supply = @vsupply[dc]
let half = supply / 2
let failed = 0

* feedback 20 ps late, then 20 ps early
foreach offset 20 -20
  let start = 1e-9 + $offset * 1e-12
  if $offset > 0
    set case = lead
  else
    set case = lag
  end
  alter @vfb_src[pulse] = [ $&supply 0 $&start 20e-12 20e-12 1.6465e-9 3.333e-9 ]
  tran 0.5p 11n uic

  * the logic samples at the falling reference edge, and we check again just before the next rise
  let at_sample = -1
  let at_end = -1
  meas tran at_sample find v(early) at=9.32n
  meas tran at_end find v(early) at=10.95n
  if at_sample < 0
    let failed = 1
  end
  if at_end < 0
    let failed = 1
  end
  let decision = 0
  if at_sample > half
    let decision = 1
  end
  if at_end > half
    let held = 1
  else
    let held = 0
  end
  if held ne decision
    let failed = 1
  end
  echo "early_$case = $&decision  ($&at_sample V at the sample, $&at_end V before the next edge)"
end
if failed > 0
  echo "bb_flop_bench = fail"
end
.endc
.end
