DCO frequency at one code
* The code search fills the @...@ fields. Codes are static logic levels and vctrl sits at an offset from
* the DCO's own vrest.
@HEADER@
@NETLISTS@

* supply and codes
vsupply vdd 0 {vdd}
vground vss 0 0
* bias_fast high, as in the band search
vbias_fast bias_fast vss {vdd}
@CODES@
voffset vctrl vrest dc @OFFSET@

@DCO@

* load
@LOAD@

* Start from the DC operating point, with the bias filters charged. KLU finds it at ff, where the default
* solver fails on the inner nodes of the idle bank capacitors. A 1 fC pulse sets the balanced ring going.
ikick outn outp pulse(0 50u 10p 5p 5p 15p)
.options method=trap klu
.tran 1p @STOP@ 0 2p

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(outp) - v(outn)
let supply = -i(vsupply)
wrdata dco_run.txt diff v(vrest) supply
.endc
.end
