Control logic co-simulated through d_cosim with kit inverters on its clock and fine code, typical corner

.include header.sp
.include kit.sp

.param period=3.3333n edge=20p rsource=200 cplate=1f cpin=0.5f
.param band=1 coarse=12 preset=40 ratio=12 icp=6 step=0.125 cycles=64 entry=14
.csparam period={period} band={band} coarse={coarse} preset={preset} ratio={ratio} icp={icp}
* The node vdd is also a vector of the transient, so the control block reads the threshold instead.
.csparam step={step} cycles={cycles} entry={entry} threshold={vdd/2}
.options method=trap

Vdd vdd 0 {vdd}
Vss vss 0 0

* Reference clock
* The source is inverted, so ref rises 0.5 ns after the start and then every period.
Vref ref_source 0 PULSE({vdd} 0 0.5n {edge} {edge} {period/2-edge} {period})
Rref ref_source ref_in {rsource}
Xref_buffer vss vdd ref_in ref INVx2_ASAP7_75t_R
Cref ref vss {cpin}

* Early sign held at 1 and feedback held low
Vearly early_source 0 0
Rearly early_source early_in {rsource}
Xearly_buffer vss vdd early_in early INVx2_ASAP7_75t_R
Cearly early vss {cpin}
Vfb fb_source 0 {vdd}
Rfb fb_source fb_in {rsource}
Xfb_buffer vss vdd fb_in fb INVx2_ASAP7_75t_R
Cfb fb vss {cpin}

* Reset and start
Vrst rst_n 0 PWL(0 0 1n 0 {1n+edge} {vdd})
Vstart start 0 0

* Co-simulated RTL
Ain [ref fb early rst_n start] [d_ref d_fb d_early d_rst_n d_start] to_logic
Actrl [d_ref d_fb d_early d_rst_n d_start] [d_range1 d_range0 d_coarse30 d_coarse29 d_coarse28
+ d_coarse27 d_coarse26 d_coarse25 d_coarse24 d_coarse23 d_coarse22 d_coarse21 d_coarse20 d_coarse19
+ d_coarse18 d_coarse17 d_coarse16 d_coarse15 d_coarse14 d_coarse13 d_coarse12 d_coarse11 d_coarse10
+ d_coarse9 d_coarse8 d_coarse7 d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1
+ d_coarse0 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dither d_icp4 d_icp3 d_icp2
+ d_icp1 d_icp0 d_pump_en d_div_rst d_pfd_rst d_bias_fast d_n4 d_n3 d_n2 d_n1 d_n0
+ d_probe_up d_probe_dn] ctrl
Aout [d_range1 d_range0 d_coarse30 d_coarse29 d_coarse28
+ d_coarse27 d_coarse26 d_coarse25 d_coarse24 d_coarse23 d_coarse22 d_coarse21 d_coarse20 d_coarse19
+ d_coarse18 d_coarse17 d_coarse16 d_coarse15 d_coarse14 d_coarse13 d_coarse12 d_coarse11 d_coarse10
+ d_coarse9 d_coarse8 d_coarse7 d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1
+ d_coarse0 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dither d_icp4 d_icp3 d_icp2
+ d_icp1 d_icp0 d_pump_en d_div_rst d_pfd_rst d_bias_fast d_n4 d_n3 d_n2 d_n1 d_n0
+ d_probe_up d_probe_dn]
+ [range1 range0 coarse30 coarse29 coarse28
+ coarse27 coarse26 coarse25 coarse24 coarse23 coarse22 coarse21 coarse20 coarse19
+ coarse18 coarse17 coarse16 coarse15 coarse14 coarse13 coarse12 coarse11 coarse10
+ coarse9 coarse8 coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1
+ coarse0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dither icp4 icp3 icp2
+ icp1 icp0 pump_en div_rst pfd_rst bias_fast n4 n3 n2 n1 n0 probe_up probe_dn] to_analog

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.model ctrl d_cosim simulation="ivlng" sim_args=["txpll_ctrl.vvp"] delay=10p

* Plate driver stand-ins
Xdither_driver vss vdd dither plate_dither INVx2_ASAP7_75t_R
Xfine6_driver vss vdd fine6 plate6 INVx2_ASAP7_75t_R
Xfine5_driver vss vdd fine5 plate5 INVx2_ASAP7_75t_R
Xfine4_driver vss vdd fine4 plate4 INVx2_ASAP7_75t_R
Xfine3_driver vss vdd fine3 plate3 INVx2_ASAP7_75t_R
Xfine2_driver vss vdd fine2 plate2 INVx2_ASAP7_75t_R
Xfine1_driver vss vdd fine1 plate1 INVx2_ASAP7_75t_R
Xfine0_driver vss vdd fine0 plate0 INVx2_ASAP7_75t_R
Cplate_dither plate_dither vss {cplate}
Cplate6 plate6 vss {cplate}
Cplate5 plate5 vss {cplate}
Cplate4 plate4 vss {cplate}
Cplate3 plate3 vss {cplate}
Cplate2 plate2 vss {cplate}
Cplate1 plate1 vss {cplate}
Cplate0 plate0 vss {cplate}

.control
* Rising edge E after the reset release is at 0.5 ns + E periods.
let entry_time = 0.5n + entry * period
let stop_time = entry_time + (cycles + 0.75) * period
tran 2p $&stop_time 0 10p

let weight = vector(8) * 0
let weight[0] = 1
let n = 1
while n lt 7
  let weight[n] = 2 * weight[n - 1]
  let n = n + 1
end
let unread = 0
let wrong = 0

* Codes in reset, before the first edge after the release
meas tran range1_level find v(range1) at=0.4n
meas tran range0_level find v(range0) at=0.4n
let band_read = 2 * (range1_level gt threshold) + (range0_level gt threshold)
let coarse_read = 0
let thermometer_errors = 0
let bit = 0
while bit lt 31
  let level = -1
  meas tran level find v(coarse{$&bit}) at=0.4n
  if level lt -0.5
    let unread = unread + 1
  end
  if level gt threshold
    let coarse_read = coarse_read + 1
    if bit ge coarse
      let thermometer_errors = thermometer_errors + 1
    end
  else
    if bit lt coarse
      let thermometer_errors = thermometer_errors + 1
    end
  end
  let bit = bit + 1
end
let ratio_read = 0
let bit = 0
while bit lt 5
  let level = -1
  meas tran level find v(n{$&bit}) at=0.4n
  if level gt threshold
    let ratio_read = ratio_read + weight[bit]
  end
  let bit = bit + 1
end
let fine_reset = 0
let bit = 0
while bit lt 7
  let level = -1
  meas tran level find v(plate{$&bit}) at=0.4n
  if level lt threshold
    let fine_reset = fine_reset + weight[bit]
  end
  let bit = bit + 1
end
echo "cosim_smoke: in reset range $&band_read, coarse $&coarse_read units, fine $&fine_reset, ratio $&ratio_read"
if band_read ne band or coarse_read ne coarse or thermometer_errors gt 0 or fine_reset ne preset or ratio_read ne ratio
  let wrong = wrong + 1
end

* Divider release and pump enable
* Each control is read in the middle of the cycles before and after its edge. The pump, detector and
* bias controls follow on the falling edge, so they are read late in the cycle after it.
let before_release = entry_time - 1.5 * period
let after_release = entry_time - 0.5 * period
let after_entry = entry_time + 0.9 * period
meas tran div_rst_before find v(div_rst) at=$&before_release
meas tran div_rst_after find v(div_rst) at=$&after_release
meas tran pump_before find v(pump_en) at=$&after_release
meas tran pump_after find v(pump_en) at=$&after_entry
meas tran pfd_rst_before find v(pfd_rst) at=$&after_release
meas tran pfd_rst_after find v(pfd_rst) at=$&after_entry
meas tran bias_fast_before find v(bias_fast) at=$&after_release
meas tran bias_fast_after find v(bias_fast) at=$&after_entry
let icp_read = 0
let bit = 0
while bit lt 5
  let level = -1
  meas tran level find v(icp{$&bit}) at=$&after_entry
  if level gt threshold
    let icp_read = icp_read + weight[bit]
  end
  let bit = bit + 1
end
let sequence_errors = 0
if div_rst_before lt threshold or div_rst_after gt threshold
  let sequence_errors = sequence_errors + 1
end
if pump_before gt threshold or pump_after lt threshold
  let sequence_errors = sequence_errors + 1
end
if pfd_rst_before lt threshold or pfd_rst_after gt threshold
  let sequence_errors = sequence_errors + 1
end
if bias_fast_before lt threshold or bias_fast_after gt threshold
  let sequence_errors = sequence_errors + 1
end
if icp_read ne icp
  let sequence_errors = sequence_errors + 1
end
echo "cosim_smoke: release sequence errors $&sequence_errors, pump code $&icp_read"

* Fine code and dither in every cycle after the entry
* The stand-ins invert, so a 1 is a low plate.
let code = vector(cycles + 1) * 0
let dithered = vector(cycles + 1) * 0
let k = 0
while k le cycles
  let sample_time = entry_time + (k + 0.5) * period
  let bit = 0
  while bit lt 8
    let level = -1
    if bit = 7
      meas tran level find v(plate_dither) at=$&sample_time
    else
      meas tran level find v(plate{$&bit}) at=$&sample_time
    end
    if level lt -0.5
      let unread = unread + 1
    end
    if level lt threshold
      if bit = 7
        let dithered[k] = 1
      else
        let code[k] = code[k] + weight[bit]
      end
    end
    let bit = bit + 1
  end
  let k = k + 1
end

* Expected codes
* The integral path starts from the preset with no fraction, so the residue starts at zero.
let fine_errors = 0
let dither_errors = 0
let residue = 0
let k = 0
while k le cycles
  let value = preset + k * step
  let fraction = value - floor(value)
  let residue = residue + fraction
  let carry = 0
  if residue ge 1
    let carry = 1
    let residue = residue - 1
  end
  let fine_read = code[k]
  let dither_read = dithered[k]
  let fine_expected = floor(value)
  if fine_read ne fine_expected
    let fine_errors = fine_errors + 1
  end
  if dither_read ne carry
    let dither_errors = dither_errors + 1
  end
  echo "cycle $&k: fine $&fine_read dither $&dither_read, expected $&fine_expected and $&carry"
  let k = k + 1
end

let first_code = code[0]
let last_code = code[cycles]
let measured_step = (last_code - first_code) / cycles
echo "cosim_smoke: code $&first_code at the entry and $&last_code after $&cycles cycles"
echo "cosim_smoke: measured step $&measured_step codes per cycle, expected $&step"
echo "cosim_smoke: fine errors $&fine_errors, dither errors $&dither_errors, unread samples $&unread"
if unread = 0 and wrong = 0 and sequence_errors = 0 and fine_errors = 0 and dither_errors = 0 and first_code = preset
  echo "cosim_smoke: PASS"
else
  echo "cosim_smoke: FAIL"
end
.endc
.end
