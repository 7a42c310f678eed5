Ring headroom at the 4.8 GHz code
* The bench driver puts the ss header and the leaf and dco netlists after the title. The codes give
* 4.82 GHz at ss (bias_dco.sp), and the margins are taken on stage 5, which drives outp.
.param range_code=3 coarse_code=30 fine_code=64

* supply and codes
vsupply vdd 0 pwl(0 0 0.3n {vdd})
vground vss 0 0
vrange0 range0 0 {(range_code-2*floor(range_code/2))*vdd}
vrange1 range1 0 {floor(range_code/2)*vdd}
vcoarse0 coarse0 0 {(coarse_code>0)*vdd}
vcoarse1 coarse1 0 {(coarse_code>1)*vdd}
vcoarse2 coarse2 0 {(coarse_code>2)*vdd}
vcoarse3 coarse3 0 {(coarse_code>3)*vdd}
vcoarse4 coarse4 0 {(coarse_code>4)*vdd}
vcoarse5 coarse5 0 {(coarse_code>5)*vdd}
vcoarse6 coarse6 0 {(coarse_code>6)*vdd}
vcoarse7 coarse7 0 {(coarse_code>7)*vdd}
vcoarse8 coarse8 0 {(coarse_code>8)*vdd}
vcoarse9 coarse9 0 {(coarse_code>9)*vdd}
vcoarse10 coarse10 0 {(coarse_code>10)*vdd}
vcoarse11 coarse11 0 {(coarse_code>11)*vdd}
vcoarse12 coarse12 0 {(coarse_code>12)*vdd}
vcoarse13 coarse13 0 {(coarse_code>13)*vdd}
vcoarse14 coarse14 0 {(coarse_code>14)*vdd}
vcoarse15 coarse15 0 {(coarse_code>15)*vdd}
vcoarse16 coarse16 0 {(coarse_code>16)*vdd}
vcoarse17 coarse17 0 {(coarse_code>17)*vdd}
vcoarse18 coarse18 0 {(coarse_code>18)*vdd}
vcoarse19 coarse19 0 {(coarse_code>19)*vdd}
vcoarse20 coarse20 0 {(coarse_code>20)*vdd}
vcoarse21 coarse21 0 {(coarse_code>21)*vdd}
vcoarse22 coarse22 0 {(coarse_code>22)*vdd}
vcoarse23 coarse23 0 {(coarse_code>23)*vdd}
vcoarse24 coarse24 0 {(coarse_code>24)*vdd}
vcoarse25 coarse25 0 {(coarse_code>25)*vdd}
vcoarse26 coarse26 0 {(coarse_code>26)*vdd}
vcoarse27 coarse27 0 {(coarse_code>27)*vdd}
vcoarse28 coarse28 0 {(coarse_code>28)*vdd}
vcoarse29 coarse29 0 {(coarse_code>29)*vdd}
vcoarse30 coarse30 0 {(coarse_code>30)*vdd}
vfine0 fine0 0 {(floor(fine_code/1)-2*floor(fine_code/2))*vdd}
vfine1 fine1 0 {(floor(fine_code/2)-2*floor(fine_code/4))*vdd}
vfine2 fine2 0 {(floor(fine_code/4)-2*floor(fine_code/8))*vdd}
vfine3 fine3 0 {(floor(fine_code/8)-2*floor(fine_code/16))*vdd}
vfine4 fine4 0 {(floor(fine_code/16)-2*floor(fine_code/32))*vdd}
vfine5 fine5 0 {(floor(fine_code/32)-2*floor(fine_code/64))*vdd}
vfine6 fine6 0 {(floor(fine_code/64)-2*floor(fine_code/128))*vdd}
vdither dither 0 0
vfast bias_fast 0 {vdd}
voffset vctrl vrest dc 0

xdco vctrl vrest range0 range1
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12
+ coarse13 coarse14 coarse15 coarse16 coarse17 coarse18 coarse19 coarse20 coarse21 coarse22 coarse23 coarse24
+ coarse25 coarse26 coarse27 coarse28 coarse29 coarse30 fine0 fine1 fine2 fine3 fine4 fine5 fine6 dither
+ bias_fast outp outn vdd vss dco

* stand-in for the CML-to-CMOS input
cload_p outp vss {2f*cscale}
cload_n outn vss {2f*cscale}

* Power-up start, since source stepping can settle on a false operating point. The bias needs about
* 2.5 ns, so the ring also gets a 20 uA, 20 ps kick on outp at 3 ns.
ikick outp 0 pulse(0 20u 3n 5p 5p 20p 1)
.ic v(outp)=0.1 v(outn)=0
.options method=trap

.control
save outp outn xdco.xstage5.tail @n.xdco.xstage5.n1[vdssat] @n.xdco.xstage5.n2[vdssat]
tran 1p 10n 0 2p uic

* margins beyond saturation over the last 4 ns
let tail_margin = v(xdco.xstage5.tail) - @n.xdco.xstage5.n1[vdssat]
let pair_margin = v(outp) - v(xdco.xstage5.tail) - @n.xdco.xstage5.n2[vdssat]
meas tran high max v(outp) from=6n to=10n
meas tran low min v(outp) from=6n to=10n
meas tran tail_least min tail_margin from=6n to=10n
meas tran pair_least min pair_margin from=6n to=10n

let swing_mv = (high - low) * 1000
let tail_vds_margin_mv = tail_least * 1000
let pair_vds_margin_mv = pair_least * 1000
echo swing_mv = $&swing_mv
echo tail_vds_margin_mv = $&tail_vds_margin_mv
echo pair_vds_margin_mv = $&pair_vds_margin_mv
.endc
.end
