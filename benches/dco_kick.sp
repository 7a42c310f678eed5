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

xdco vctrl vrest range0 range1
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12
+ coarse13 coarse14 coarse15 coarse16 coarse17 coarse18 coarse19 coarse20 coarse21 coarse22 coarse23 coarse24
+ coarse25 coarse26 coarse27 coarse28 coarse29 coarse30 fine0 fine1 fine2 fine3 fine4 fine5 fine6 dither
+ outp outn vdd vss dco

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
