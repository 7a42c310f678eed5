Integral path RTL co-simulated through d_cosim with kit inverters on both sides, typical corner

.include header.sp
.include kit.sp

.param period=3.3333n edge=20p rsource=200 cplate=1f cpin=0.5f
.param preset=40 step=0.125 cycles=64
.csparam period={period} preset={preset} step={step} cycles={cycles} vdd={vdd}
.options method=trap

Vdd vdd 0 {vdd}
Vss vss 0 0

* Reference clock
* The source is inverted, so clk rises 0.5 ns after the start and then every period.
Vref ref_source 0 PULSE({vdd} 0 0.5n {edge} {edge} {period/2-edge} {period})
Rref ref_source ref_in {rsource}
Xref_buffer vss vdd ref_in clk INVx2_ASAP7_75t_R
Cclk clk vss {cpin}

* Early sign, held at 1
Vearly early_source 0 0
Rearly early_source early_in {rsource}
Xearly_buffer vss vdd early_in early INVx2_ASAP7_75t_R
Cearly early vss {cpin}

* Reset, enable and load
* Load is held over the third rising edge after reset is released, when the synchroniser lets it in.
Vrst rst_n 0 PWL(0 0 1n 0 {1n+edge} {vdd})
Venable enable 0 {vdd}
Vload load 0 PWL(0 {vdd} 12n {vdd} {12n+edge} 0)

* Co-simulated RTL
Ain [early clk rst_n enable load] [d_early d_clk d_rst_n d_enable d_load] to_logic
Aintegral [d_early d_clk d_rst_n d_enable d_load]
+ [d_dither d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0] integral
Aout [d_dither d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ [dither fine6 fine5 fine4 fine3 fine2 fine1 fine0] to_analog

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p
.model integral d_cosim simulation="ivlng" sim_args=["txpll_integral.vvp"] delay=10p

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
let start_time = 0.5n + 3 * period
let stop_time = start_time + (cycles + 0.75) * period
tran 2p $&stop_time 0 10p

* Decode every cycle
* Codes are read half a period after each rising edge of clk. The stand-ins invert, so a 1 is a low plate.
let weight = vector(8) * 0
let weight[0] = 1
let n = 1
while n < 7
  let weight[n] = 2 * weight[n - 1]
  let n = n + 1
end
let code = vector(cycles + 1) * 0
let dithered = vector(cycles + 1) * 0
let unread = 0
let k = 0
while k <= cycles
  let sample_time = start_time + (k + 0.5) * period
  let bit = 0
  while bit < 8
    let level = -1
    if bit = 7
      meas tran level find v(plate_dither) at=$&sample_time
    else
      meas tran level find v(plate{$&bit}) at=$&sample_time
    end
    if level < -0.5
      let unread = unread + 1
    end
    if level < vdd / 2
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
* The residue starts at zero because the preset and the reset value have no fraction.
let fine_errors = 0
let dither_errors = 0
let residue = 0
let k = 0
while k <= cycles
  let value = preset + k * step
  let fraction = value - floor(value)
  let residue = residue + fraction
  let carry = 0
  if residue >= 1
    let carry = 1
    let residue = residue - 1
  end
  let fine_read = code[k]
  let dither_read = dithered[k]
  let fine_expected = floor(value)
  if fine_read <> fine_expected
    let fine_errors = fine_errors + 1
  end
  if dither_read <> carry
    let dither_errors = dither_errors + 1
  end
  echo "cycle $&k: fine $&fine_read dither $&dither_read, expected $&fine_expected and $&carry"
  let k = k + 1
end

let first_code = code[0]
let last_code = code[cycles]
let measured_step = (last_code - first_code) / cycles
let mean_code = mean(code + dithered)
echo "cosim_smoke: code $&first_code at the first cycle and $&last_code after $&cycles cycles"
echo "cosim_smoke: measured step $&measured_step codes per cycle, expected $&step"
echo "cosim_smoke: mean of fine plus dither $&mean_code"
echo "cosim_smoke: fine errors $&fine_errors, dither errors $&dither_errors, unread samples $&unread"
if unread = 0 & fine_errors = 0 & dither_errors = 0 & first_code = preset
  echo "cosim_smoke: PASS"
else
  echo "cosim_smoke: FAIL"
end
.endc
.end
