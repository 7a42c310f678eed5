* Behavioural DCO of the settling run, fitted to the DCO runs at one corner

* The band offset loop_band_shift(range, units) is a .func that the bench writes from the band table, zero
* at the anchor band. fanchor is the frequency at the anchor codes (fineanchor, dither density fracanchor).
* loop_varactor(x) is the varactor's measured curve against vctrl less vrest in units of kvp, also a .func
* of the bench, so vctrl far from vrest moves the ring as the transistor DCO does.
.subckt loop_oscillator vctrl vrest range0 range1 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17 coarse18
+ coarse19 coarse20 coarse21 coarse22 coarse23 coarse24 coarse25 coarse26 coarse27 coarse28 coarse29
+ coarse30 fine0 fine1 fine2 fine3 fine4 fine5 fine6 dither phase vdd vss
+ fanchor=4.8e9 fineanchor=64 fracanchor=0 finestep=5e6 ditherstep=5e6 kvp=0.75e9 vrestout=0.35
+ rrest=1k cvaractor=20f

* codes as numbers
brange range vss v = {(v(range0) + 2*v(range1)) / v(vdd)}
bunits units vss v = {(v(coarse0) + v(coarse1) + v(coarse2) + v(coarse3) + v(coarse4) + v(coarse5)
+ + v(coarse6) + v(coarse7) + v(coarse8) + v(coarse9) + v(coarse10) + v(coarse11) + v(coarse12)
+ + v(coarse13) + v(coarse14) + v(coarse15) + v(coarse16) + v(coarse17) + v(coarse18) + v(coarse19)
+ + v(coarse20) + v(coarse21) + v(coarse22) + v(coarse23) + v(coarse24) + v(coarse25) + v(coarse26)
+ + v(coarse27) + v(coarse28) + v(coarse29) + v(coarse30)) / v(vdd)}
bfine fine vss v = {(v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5)
+ + 64*v(fine6)) / v(vdd)}

* frequency in GHz
bfrequency frequency vss v = {(fanchor + loop_band_shift(v(range), v(units)) + finestep*(v(fine) - fineanchor)
+ + ditherstep*(v(dither)/v(vdd) - fracanchor) + kvp*loop_varactor(v(vctrl, vrest))) * 1e-9}

* phase in cycles
* The integrator is 1 nF fed with 1 A per GHz, so one volt is one cycle. It is a mathematical element
* and carries no cscale.
bphase vss phase i = {v(frequency)}
cphase phase vss 1n

* rest voltage and varactor load of vctrl
brest rest_source vss v = {vrestout}
rrest rest_source vrest {rrest}
cvaractor vctrl vss {cvaractor}
.ends loop_oscillator
