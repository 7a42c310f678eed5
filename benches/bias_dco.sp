Ring bias figures at one DCO code
* The driver puts the corner header and the leaf and dco netlists after the title, and sets the codes,
* the supply scale, bias_fast and the offset of vctrl from vrest.
.param range_code=0 coarse_code=0 fine_code=0 supply_scale=1 fast=1 vctrl_offset=0

* supply and codes
vsupply vdd 0 pwl(0 0 0.3n {vdd*supply_scale})
vground vss 0 0
vrange0 range0 0 {(range_code-2*floor(range_code/2))*vdd*supply_scale}
vrange1 range1 0 {floor(range_code/2)*vdd*supply_scale}
vcoarse0 coarse0 0 {(coarse_code>0)*vdd*supply_scale}
vcoarse1 coarse1 0 {(coarse_code>1)*vdd*supply_scale}
vcoarse2 coarse2 0 {(coarse_code>2)*vdd*supply_scale}
vcoarse3 coarse3 0 {(coarse_code>3)*vdd*supply_scale}
vcoarse4 coarse4 0 {(coarse_code>4)*vdd*supply_scale}
vcoarse5 coarse5 0 {(coarse_code>5)*vdd*supply_scale}
vcoarse6 coarse6 0 {(coarse_code>6)*vdd*supply_scale}
vcoarse7 coarse7 0 {(coarse_code>7)*vdd*supply_scale}
vcoarse8 coarse8 0 {(coarse_code>8)*vdd*supply_scale}
vcoarse9 coarse9 0 {(coarse_code>9)*vdd*supply_scale}
vcoarse10 coarse10 0 {(coarse_code>10)*vdd*supply_scale}
vcoarse11 coarse11 0 {(coarse_code>11)*vdd*supply_scale}
vcoarse12 coarse12 0 {(coarse_code>12)*vdd*supply_scale}
vcoarse13 coarse13 0 {(coarse_code>13)*vdd*supply_scale}
vcoarse14 coarse14 0 {(coarse_code>14)*vdd*supply_scale}
vcoarse15 coarse15 0 {(coarse_code>15)*vdd*supply_scale}
vcoarse16 coarse16 0 {(coarse_code>16)*vdd*supply_scale}
vcoarse17 coarse17 0 {(coarse_code>17)*vdd*supply_scale}
vcoarse18 coarse18 0 {(coarse_code>18)*vdd*supply_scale}
vcoarse19 coarse19 0 {(coarse_code>19)*vdd*supply_scale}
vcoarse20 coarse20 0 {(coarse_code>20)*vdd*supply_scale}
vcoarse21 coarse21 0 {(coarse_code>21)*vdd*supply_scale}
vcoarse22 coarse22 0 {(coarse_code>22)*vdd*supply_scale}
vcoarse23 coarse23 0 {(coarse_code>23)*vdd*supply_scale}
vcoarse24 coarse24 0 {(coarse_code>24)*vdd*supply_scale}
vcoarse25 coarse25 0 {(coarse_code>25)*vdd*supply_scale}
vcoarse26 coarse26 0 {(coarse_code>26)*vdd*supply_scale}
vcoarse27 coarse27 0 {(coarse_code>27)*vdd*supply_scale}
vcoarse28 coarse28 0 {(coarse_code>28)*vdd*supply_scale}
vcoarse29 coarse29 0 {(coarse_code>29)*vdd*supply_scale}
vcoarse30 coarse30 0 {(coarse_code>30)*vdd*supply_scale}
vfine0 fine0 0 {(floor(fine_code/1)-2*floor(fine_code/2))*vdd*supply_scale}
vfine1 fine1 0 {(floor(fine_code/2)-2*floor(fine_code/4))*vdd*supply_scale}
vfine2 fine2 0 {(floor(fine_code/4)-2*floor(fine_code/8))*vdd*supply_scale}
vfine3 fine3 0 {(floor(fine_code/8)-2*floor(fine_code/16))*vdd*supply_scale}
vfine4 fine4 0 {(floor(fine_code/16)-2*floor(fine_code/32))*vdd*supply_scale}
vfine5 fine5 0 {(floor(fine_code/32)-2*floor(fine_code/64))*vdd*supply_scale}
vfine6 fine6 0 {(floor(fine_code/64)-2*floor(fine_code/128))*vdd*supply_scale}
vdither dither 0 0
vfast bias_fast 0 {fast*vdd*supply_scale}
voffset vctrl vrest dc {vctrl_offset}

xdco vctrl vrest range0 range1
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12
+ coarse13 coarse14 coarse15 coarse16 coarse17 coarse18 coarse19 coarse20 coarse21 coarse22 coarse23 coarse24
+ coarse25 coarse26 coarse27 coarse28 coarse29 coarse30 fine0 fine1 fine2 fine3 fine4 fine5 fine6 dither
+ bias_fast outp outn vdd vss dco

* stand-in for the CML-to-CMOS input
cload_p outp vss {2f*cscale}
cload_n outn vss {2f*cscale}

* The bias needs about 2.5 ns from power-up, and a power-up kick has died out by then, so the ring gets a
* 100 uA, 50 ps kick on outp at 3 ns instead of waiting for numerical noise to grow.
ikick outp 0 pulse(0 100u 3n 5p 5p 50p 1)
.ic v(outp)=0.1 v(outn)=0
.options method=trap

.control
save outp outn vdd vrest xdco.xstage5.tail xdco.xbias.start xdco.vbn xdco.vbp vsupply#branch
+ @n.xdco.xstage5.n1[ids] @n.xdco.xstage5.n1[vdssat] @n.xdco.xstage5.n2[vdssat] @n.xdco.xbias.n11[ids]
tran 1p 12n 0 2p uic

* frequency over five cycles after 6 ns
let diff = v(outp) - v(outn)
meas tran first when diff=0 rise=1 from=6n
meas tran last when diff=0 rise=6 from=6n
let freq_ghz = 5 / (last - first) / 1e9

* currents, levels and margins over the same cycles
meas tran tail_avg avg @n.xdco.xstage5.n1[ids] from=$&first to=$&last
meas tran supply_avg avg vsupply#branch from=$&first to=$&last
meas tran high max v(outp) from=$&first to=$&last
meas tran low min v(outp) from=$&first to=$&last
let tail_margin = v(xdco.xstage5.tail) - @n.xdco.xstage5.n1[vdssat]
let pair_margin = v(outp) - v(xdco.xstage5.tail) - @n.xdco.xstage5.n2[vdssat]
meas tran tail_least min tail_margin from=$&first to=$&last
meas tran pair_least min pair_margin from=$&first to=$&last
meas tran start_level avg v(xdco.xbias.start) from=$&first to=$&last
meas tran start_current avg @n.xdco.xbias.n11[ids] from=$&first to=$&last
meas tran vbn_level avg v(xdco.vbn) from=$&first to=$&last
meas tran vbp_level avg v(xdco.vbp) from=$&first to=$&last
meas tran vrest_level avg v(vrest) from=$&first to=$&last

let tail_ua = tail_avg * 1e6
let supply_ma = -supply_avg * 1e3
let swing_mv = (high - low) * 1000
if swing_mv < 50
  echo error: the ring has stopped, outp swings $&swing_mv mV
end
let tail_vds_margin_mv = tail_least * 1000
let pair_vds_margin_mv = pair_least * 1000
let start_mv = start_level * 1000
let start_leak_na = start_current * 1e9
let vbn_mv = vbn_level * 1000
let vbp_mv = vbp_level * 1000
let vrest_mv = vrest_level * 1000
echo freq_ghz = $&freq_ghz
echo tail_ua = $&tail_ua
echo supply_ma = $&supply_ma
echo swing_mv = $&swing_mv
echo tail_vds_margin_mv = $&tail_vds_margin_mv
echo pair_vds_margin_mv = $&pair_vds_margin_mv
echo start_mv = $&start_mv
echo start_leak_na = $&start_leak_na
echo vbn_mv = $&vbn_mv
echo vbp_mv = $&vbp_mv
echo vrest_mv = $&vrest_mv
.endc
.end
