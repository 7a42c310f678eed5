Ring bias figures and held-bias gains at one DCO code
* The driver puts the corner header, the leaf and dco netlists and the .ic lines of the settled bias after
* the title, and sets the codes and the supply scale.
.param range_code=0 coarse_code=0 fine_code=0 supply_scale=1 vctrl_offset=0 steps=1
.param steps=1

* supply and codes
vsupply vdd 0 {vdd*supply_scale}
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
vfast bias_fast 0 0
voffset vctrl vrest pwl(0 {vctrl_offset} 10.5n {vctrl_offset} 10.52n {vctrl_offset+10m*steps})

xdco vctrl vrest range0 range1
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12
+ coarse13 coarse14 coarse15 coarse16 coarse17 coarse18 coarse19 coarse20 coarse21 coarse22 coarse23 coarse24
+ coarse25 coarse26 coarse27 coarse28 coarse29 coarse30 fine0 fine1 fine2 fine3 fine4 fine5 fine6 dither
+ bias_fast outp outn vdd vss dco

* stand-in for the CML-to-CMOS input
cload_p outp vss {2f*cscale}
cload_n outn vss {2f*cscale}

* ngspice finds no operating point of the whole DCO at SS -40 C, even with every bias node held, so the run
* starts with uic from the bias state that bias_startup.sp settles to. Every bias node, vdd and bias_slow
* is listed in .ic, because uic takes an unlisted node as 0 V, and the filter capacitors hold the DC levels
* of vbn_drive and vbp_drive. bias_fast is low, so vbn and vbp sit on C3 and C4 and hold for the whole run.
* The ring starts from a 100 uA, 50 ps kick on outp.
ikick outp 0 pulse(0 100u 0.1n 5p 5p 50p 1)

* Charge steps of about 4 mV on C3 at 4.5 ns and on C4 at 7.5 ns, and vctrl 10 mV up at 10.5 ns. Each step
* comes before its own window, and the windows are 1.5 ns long. The pushing runs set steps to 0 and take
* the frequency over the whole run from 3 ns.
iqn 0 xdco.xbias.vbn_filter pulse(0 {0.8m*cscale*steps} 4.5n 10p 10p 980p 1)
iqp xdco.xbias.vbp_filter 0 pulse(0 {0.4m*cscale*steps} 7.5n 10p 10p 980p 1)
.options method=trap

.control
save outp outn vdd vrest vctrl xdco.vbn xdco.vbp xdco.xstage5.tail xdco.xbias.start vsupply#branch
+ @n.xdco.xstage5.n1[ids] @n.xdco.xstage5.n1[vdssat] @n.xdco.xstage5.n2[vdssat] @n.xdco.xbias.n11[ids]
tran 2p 12.5n 0 2p uic

* waveforms for the frequency windows
let diff = v(outp) - v(outn)
let vbn_ring = v(xdco.vbn)
let vbp_ring = v(xdco.vbp)
let vctrl_ring = v(vctrl)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata bias_dco.txt diff vbn_ring vbp_ring vctrl_ring

* currents, levels and margins over the first window
meas tran tail_avg avg @n.xdco.xstage5.n1[ids] from=3n to=4.5n
meas tran supply_avg avg vsupply#branch from=3n to=4.5n
meas tran high max v(outp) from=3n to=4.5n
meas tran low min v(outp) from=3n to=4.5n
let tail_margin = v(xdco.xstage5.tail) - @n.xdco.xstage5.n1[vdssat]
let pair_margin = v(outp) - v(xdco.xstage5.tail) - @n.xdco.xstage5.n2[vdssat]
meas tran tail_least min tail_margin from=3n to=4.5n
meas tran pair_least min pair_margin from=3n to=4.5n
meas tran start_level avg v(xdco.xbias.start) from=3n to=4.5n
meas tran start_current avg @n.xdco.xbias.n11[ids] from=3n to=4.5n
meas tran vbn_level avg v(xdco.vbn) from=3n to=4.5n
meas tran vbp_level avg v(xdco.vbp) from=3n to=4.5n
meas tran vrest_level avg v(vrest) from=3n to=4.5n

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
