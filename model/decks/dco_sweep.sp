DCO frequency over a schedule of codes and vctrl offsets
@HEADER@
@NETLISTS@

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* codes and vctrl, stepped through the schedule
@SOURCES@

xdco @DCO_PORTS@ dco

* next stages: converter, output buffers and the divider with its detector input
cw_outp outp vss {cwire*max(cscale,1)}
cw_outn outn vss {cwire*max(cscale,1)}
xconvert outp outn osc oscb vdd vss cml2cmos
cw_osc osc vss {cwire*max(cscale,1)}
cw_oscb oscb vss {cwire*max(cscale,1)}
xbuffer_p osc clk_p vdd vss clk_buf
xbuffer_n oscb clk_n vdd vss clk_buf
* The buffers need their load, since at ff the time step stalled with their outputs bare. The wire of the
* serializer load serves here and its flop pins are left out, which barely reach the ring.
cload_p clk_p vss {20f*cscale}
cload_n clk_n vss {20f*cscale}
@DIVIDER@

* start from the DC operating point
* A separate operating point of these blocks with the first dwell's codes gives every node's voltage, and
* the run starts from it under uic with the last stage kicked off balance. The divider and detector nodes
* are left to uic, since the whole deck has no operating point that ngspice can find.
@IC@
.options method=trap rshunt=1e9

.control
@ANALYSIS@
.endc
.end
