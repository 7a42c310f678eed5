Detector, sampling flop and pump: net charge and sign against the feedback delay
@HEADER@
@NETLISTS@

vsupply vdd 0 {vdd}
vground vss 0 0
vbench vbench 0 {vdd}

* reference and feedback, each through a source resistance into a kit inverter
vref_source ref_source 0 @REF_PWL@
rref ref_source ref_in 200
xref_buffer 0 vbench ref_in ref INVx2_ASAP7_75t_R
vfb_source fb_source 0 @FB_PWL@
rfb fb_source fb_in 200
xfb_buffer 0 vbench fb_in fb INVx2_ASAP7_75t_R

* detector, flop and pump into vctrl held at vrest
vrst rst 0 0
xpfd @PFD_PORTS@ pfd
xflop up dn early vdd 0 bb_flop
cw_up up 0 {cwire*max(cscale,1)}
cw_dn dn 0 {cwire*max(cscale,1)}
cw_early early 0 {cwire*max(cscale,1)}
ven en 0 {vdd}
vprobe probe 0 0
@ICP_SOURCES@
xpump @PUMP_PORTS@ charge_pump
vout out 0 @VREST@

.options method=trap rshunt=1e9
.tran 0.5p @STOP@ 0 0.5p uic

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(early) i(vout)
run
let pump = i(vout)
wrdata @DATA@ v(ref) v(fb) v(early) pump
.endc
.end
