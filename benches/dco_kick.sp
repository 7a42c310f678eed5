DCO phase kick of the fine carry 63 to 64
* The code search fills the @...@ fields. Every fine bit comes from one register edge
* (20 ps ramps behind 1 kOhm), and a second run without the step is the reference.
@HEADER@
@NETLISTS@

* supply and codes
vsupply vdd 0 pwl(0 0 0.3n {vdd})
vground vss 0 0
@CODES@
voffset vctrl vrest dc 0

@DCO@

* load
@LOAD@

* power-up start, as in the frequency runs
.ic v(outp)=0.1 v(outn)=0
.options method=trap
.tran 0.5p @STOP@ 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(outp) - v(outn)
wrdata dco_kick.txt diff
.endc
.end
