DCO frequency at one code
* The code search fills the @...@ fields. Codes are static logic levels, bias_fast is held high and vctrl
* sits at an offset from the DCO's own vrest.
@HEADER@
@NETLISTS@

* supply and codes
vsupply vdd 0 pwl(0 0 0.3n {vdd})
vground vss 0 0
@CODES@
voffset vctrl vrest dc @OFFSET@

@DCO@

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
