Pump offset: net pump charge and flop sign of each comparison against the feedback delay
* benches/pump_offset.py fills the @...@ fields and runs this deck twice a corner.
@HEADER@
@NETLISTS@

vsupply vdd 0 {vdd}

* reference and feedback through 500 ohm into kit inverters
vref_src ref_src 0 @REF_PWL@
vfb_src fb_src 0 @FB_PWL@
Rref_src ref_src ref_in 500
Rfb_src fb_src fb_in 500
Xref_buf 0 vdd ref_in ref INVx2_ASAP7_75t_R
Xfb_buf 0 vdd fb_in fb INVx2_ASAP7_75t_R

* detector, flop into the logic input, pump into out held at vrest
vrst rst 0 0
Xpfd @PFD_PORTS@ pfd
Xflop up dn early vdd 0 bb_flop
Cearly early 0 1f
@CODE_SOURCES@
Xpump @PUMP_PORTS@ charge_pump
vout out 0 @VREST@

* A 2 ps step limit left about 0.1 fC of scatter in the charge of each comparison at ff, 1 ps leaves none.
.options method=trap rshunt=1e9
.control
save v(ref) v(fb) v(early) i(vout)
tran 0.5p @STOP@ 0 @MAX_STEP@ uic
set wr_singlescale
set wr_vecnames
set numdgt=12
let charge = integ(i(vout))
wrdata @DATA@ v(ref) v(fb) v(early) charge
.endc
.end
