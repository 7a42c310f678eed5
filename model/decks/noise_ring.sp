DCO impulse sensitivity and bias gains at one code
* Kicks of charge on outp, then steps of the stages' vbn and vbp through series sources. noise.py fills
* the @...@ fields.
@HEADER@
@NETLISTS@
@PROBE@

* supplies: the DCO alone on vdd
vsupply vdd 0 {vdd}
vload vddl 0 {vdd}
vground vss 0 0

* codes with bias_fast low as in lock, vctrl at rest through the loop filter
@SOURCES@
rloop vctrl vrest @RLOOP@
cloop vctrl vss @CRIPPLE@

@DCO@

* next stages
cw_outp outp vss {cwire*max(cscale,1)}
cw_outn outn vss {cwire*max(cscale,1)}
xconvert outp outn osc oscb vddl vss cml2cmos
cw_osc osc vss {cwire*max(cscale,1)}
cw_oscb oscb vss {cwire*max(cscale,1)}
xbuffer_p osc clk_p vddl vss clk_buf
xbuffer_n oscb clk_n vddl vss clk_buf

* The run starts from the DC operating point, so the bias filters are charged and the ring sits at its
* balanced point. A short pulse into outp starts it.
@START@

* kicks and steps
@KICKS@

.options method=trap rshunt=1e8 gmin=1e-10
.tran 0.5p @STOP@ 0 @MAXSTEP@

.control
set wr_singlescale
set wr_vecnames
save @COLUMNS@ i(vsupply)
run
let supply = -i(vsupply)
wrdata @DATA@ @COLUMNS@ supply
.endc
.end
