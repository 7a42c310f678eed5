Divider ratios and release from reset at one input frequency, through the CML-to-CMOS converter
* The bench driver fills the @...@ fields: corner header and netlists, input frequency, the reset and
* ratio schedule, the stop time and the data file.
@INCLUDES@

.param fin=@FIN@
Vdd vdd 0 {vdd}

* DCO stand-in, antiphase sines of 150 mV peak to peak on each side, 150 mV below vdd, behind 200 ohm
Vinp sp 0 SIN({vdd-0.15} 0.075 {fin} 0 0 0)
Vinn sn 0 SIN({vdd-0.15} 0.075 {fin} 0 0 180)
Rinp sp inp 200
Rinn sn inn 200

* converter with its two buffers into the largest serializer load
Xconvert inp inn clk clkb vdd 0 cml2cmos
Xbuffer_p clk clk_p vdd 0 clk_buf
Xbuffer_n clkb clk_n vdd 0 clk_buf
Cserializer_p clk_p 0 31f
Cserializer_n clk_n 0 31f

* ratio bits and reset from the logic
@SOURCES@

Xdut clk n0 n1 n2 n3 n4 rst fb vdd 0 divider

* feedback load, the detector held in reset
Xpfd 0 fb vdd up dn vdd 0 pfd

* The converter rests at mid-rail at DC, and so would the divider clock. Hold clk low for the
* operating point only. The 100 MOhm shunt gives the dynamic nodes a DC path.
.ic v(clk)=0
.options method=trap rshunt=1e8
* Steps of 4 and 5 ps stopped with "timestep too small" at ff in the first counts.
.tran 3p @STOP@

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(fb) v(rst) v(xdut.rst_retimed) v(xdut.div1) v(xdut.div2) v(xdut.div3) v(xdut.div4)
run
wrdata @DATA@ v(clk) v(fb) v(rst) v(xdut.rst_retimed) v(xdut.div1) v(xdut.div2) v(xdut.div3) v(xdut.div4)
.endc
.end
