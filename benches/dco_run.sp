DCO frequency at one code
* The code search fills the @...@ fields. Codes are static logic levels and vctrl sits at an offset
* from the DCO's own vrest.
@HEADER@
@NETLISTS@

* supply and codes
vsupply vdd 0 pwl(0 0 0.3n {vdd})
vground vss 0 0
@CODES@
voffset vctrl vrest dc @OFFSET@

xdco vctrl vrest range0 range1
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12
+ coarse13 coarse14 coarse15 coarse16 coarse17 coarse18 coarse19 coarse20 coarse21 coarse22 coarse23 coarse24
+ coarse25 coarse26 coarse27 coarse28 coarse29 coarse30 fine0 fine1 fine2 fine3 fine4 fine5 fine6 dither
+ outp outn vdd vss dco

* load
@LOAD@

* Power up from zero instead of solving an operating point, since source stepping can settle on a false
* one at ff. The bias must start by itself, and the small offset starts the ring.
.ic v(outp)=0.1 v(outn)=0
.options method=trap
.tran 1p @STOP@ 0 2p uic

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(outp) - v(outn)
let supply = -i(vsupply)
wrdata dco_run.txt diff v(vrest) supply
.endc
.end
