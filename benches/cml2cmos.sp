CML-to-CMOS converter duty cycle and delay at 4.8 and 6.3 GHz

* DCO stand-in, antiphase sines of 150 mV peak to peak on each side, common mode 150 mV below vdd,
* behind 200 ohm
.param fin=4.8e9 swing=0.15 common={vdd-0.15}
Vdd vdd 0 {vdd}
Vinp sp 0 SIN({common} {swing/2} {fin} 0 0 0)
Vinn sn 0 SIN({common} {swing/2} {fin} 0 0 180)
Rinp sp inp 200
Rinn sn inn 200
Vcml vddc 0 {vdd}
Xdut inp inn outp outn vddc 0 cml2cmos

* loads: the divider at N = 16 on outp, one clk_buf on each output into the largest measured
* serializer load (31 fF at ss), each block on its own supply for its power
Vdiv vdddiv 0 {vdd}
Xdiv outp 0 0 0 0 vdd fb vdddiv 0 divider
Cfb fb 0 {1f*cscale}
Vbuf vddbuf 0 {vdd}
Xbufp outp clkp vddbuf 0 clk_buf
Xbufn outn clkn vddbuf 0 clk_buf
Cserp clkp 0 31f
Csern clkn 0 31f

* The converter rests at mid-rail at DC, and so would the divider clock, where the TSPC loops
* have no clean operating point. Hold outp low for the operating point only.
.ic v(outp)=0
.options method=trap rshunt=1e8
.tran 0.5p 3n

.control
foreach f 4.8e9 6.3e9
  alterparam fin=$f
  reset
  run
  let half = 0.5*v(vdd)[0]
  let diff = v(inp)-v(inn)
  meas tran tin when diff=0 rise=10
  meas tran tup when v(outp)=$&half rise=1 td=$&tin
  meas tran tupn when v(outn)=$&half fall=1 td=$&tin
  meas tran tdown when v(outp)=$&half fall=1 td=$&tup
  meas tran tnext when v(outp)=$&half rise=1 td=$&tdown
  meas tran tnup when v(outn)=$&half rise=1 td=$&tin
  meas tran tndown when v(outn)=$&half fall=1 td=$&tnup
  meas tran tnnext when v(outn)=$&half rise=1 td=$&tndown
  meas tran iconv avg i(Vcml) from=2n to=3n
  meas tran idiv avg i(Vdiv) from=2n to=3n
  meas tran ibuf avg i(Vbuf) from=2n to=3n
  let period = tnext-tup
  let duty_pct = (tdown-tup)/period*100
  let duty_n_pct = (tndown-tnup)/(tnnext-tnup)*100
  let delay_ps = (tup-tin)*1e12
  let skew_ps = (tupn-tup)*1e12
  let power_uw = -iconv*v(vdd)[0]*1e6
  let div_power_uw = -idiv*v(vdd)[0]*1e6
  let buf_power_uw = -ibuf*v(vdd)[0]*1e6
  let fin_ghz = 1e-9/period
  print fin_ghz duty_pct duty_n_pct delay_ps skew_ps power_uw div_power_uw buf_power_uw
end
.endc
.end
