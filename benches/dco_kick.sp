DCO phase kick of the fine carry 63 to 64
* The code search fills the @...@ fields. Every fine bit comes from one register edge
* (20 ps ramps behind 1 kOhm), and a second run without the step is the reference.
@HEADER@
@NETLISTS@

* supply and codes
vsupply vdd 0 {vdd}
vground vss 0 0
* bias_fast low, as in tracking
vbias_fast bias_fast vss 0
@CODES@
voffset vctrl vrest dc 0

@DCO@

* load
@LOAD@

* DC operating point and a 1 fC pulse, as in the frequency runs
ikick outn outp pulse(0 50u 10p 5p 5p 15p)
.options method=trap klu
.tran 0.5p @STOP@ 0 1p

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(outp) - v(outn)
wrdata dco_kick.txt diff
.endc
.end
