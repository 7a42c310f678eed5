DCO frequency over a schedule of codes and vctrl offsets
@HEADER@
@NETLISTS@

* supply
vsupply vdd 0 pwl(0 0 0.3n {vdd})
vground vss 0 0

* codes and vctrl, stepped through the schedule
@SOURCES@

xdco @DCO_PORTS@ dco

* next stages: converter, output buffers and the divider with its detector input
cw_outp outp vss {cwire*cscale}
cw_outn outn vss {cwire*cscale}
xconvert outp outn osc oscb vdd vss cml2cmos
cw_osc osc vss {cwire*cscale}
cw_oscb oscb vss {cwire*cscale}
xbuffer_p osc clk_p vdd vss clk_buf
xbuffer_n oscb clk_n vdd vss clk_buf
* The buffers need their load, since at ff the time step stalled with their outputs bare. The wire of the
* serializer load serves here and its flop pins are left out, which barely reach the ring.
cload_p clk_p vss {20f*cscale}
cload_n clk_n vss {20f*cscale}
@DIVIDER@

* The ring powers up from zero with a small offset, as in the loop bench, so the bias must start by itself.
.ic v(outp)=0.1 v(outn)=0
.options method=trap rshunt=1e9
.tran 1p @STOP@ 0 @MAX_STEP@ uic

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(outp) - v(outn)
let vctrl_in = -i(voffset)
wrdata @DATA@ diff v(vrest) vctrl_in v(fb)
.endc
.end
