DCO device noise at held states of the ring
* Every ring node and both bias nets are held at their values at one phase of the cycle, and .noise gives
* the short-circuit noise current into the two outputs of the last stage and into both, device by device,
* each read at its own frequency through a resonator. A last run leaves vbn and vbp free and reads their
* noise, with that of vrest through the loop filter, as FM.
* noise.py fills the @...@ fields.
@HEADER@
@NETLISTS@
@PROBE@

* supplies
vsupply vdd 0 {vdd}
vload vddl 0 {vdd}
vground vss 0 0
* .noise needs an input source, and this one drives nothing
vinput input 0 dc 0 ac 1
rinput input 0 1meg noisy=0

* codes, bias filter in
@SOURCES@
rloop vctrl vrest @RLOOP@ noisy=0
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

* held nodes and the noiseless read-outs of their currents
@HOLDS@
@READOUT@
bsense_fm sense_fm 0 v=@FM@

* KLU breaks .noise, so the sparse solver is used.
* At ff some held states find no operating point, and one failure leaves every later state without one.
* rshunt at 1e8 with gmin at 1e-10 moves the noise by about 1e-6, and the .nodeset below solves them.
.options method=trap rshunt=1e8 gmin=1e-10
.options sparse

* start of the operating points, from a sweep of temperature at the first held state
@NODESET@

.control
@RUNS@
.endc
.end
