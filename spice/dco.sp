* Five-stage CML ring DCO with replica bias, capacitor banks and plate drivers

.subckt dco vctrl vrest range0 range1 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8
+ coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarse15 coarse16 coarse17 coarse18 coarse19 coarse20
+ coarse21 coarse22 coarse23 coarse24 coarse25 coarse26 coarse27 coarse28 coarse29 coarse30 fine0 fine1 fine2
+ fine3 fine4 fine5 fine6 dither bias_fast outp outn vdd vss

* bias
xbias vbn vbp vrest range0 range1 bias_fast vdd vss ring_bias

* ring
xstage1 outp outn ring1p ring1n vbn vbp vdd vss ring_stage
xstage2 ring1p ring1n ring2p ring2n vbn vbp vdd vss ring_stage
xstage3 ring2p ring2n ring3p ring3n vbn vbp vdd vss ring_stage
xstage4 ring3p ring3n ring4p ring4n vbn vbp vdd vss ring_stage
xstage5 ring4p ring4n outp outn vbn vbp vdd vss ring_stage

* varactors
xvaractor1 ring1p ring1n vctrl vdd vss tune_cap fins=73
xvaractor2 ring2p ring2n vctrl vdd vss tune_cap fins=73
xvaractor3 ring3p ring3n vctrl vdd vss tune_cap fins=73
xvaractor4 ring4p ring4n vctrl vdd vss tune_cap fins=73
xvaractor5 outp outn vctrl vdd vss tune_cap fins=73

* coarse bank, unit k on stage k mod 5 + 1
xcoarse0 ring1p ring1n coarseplate0 vdd vss tune_cap fins=220
xcoarsedrv0 coarse0 coarseplate0 vdd vss plate_drv fins=73
xcoarse1 ring2p ring2n coarseplate1 vdd vss tune_cap fins=220
xcoarsedrv1 coarse1 coarseplate1 vdd vss plate_drv fins=73
xcoarse2 ring3p ring3n coarseplate2 vdd vss tune_cap fins=220
xcoarsedrv2 coarse2 coarseplate2 vdd vss plate_drv fins=73
xcoarse3 ring4p ring4n coarseplate3 vdd vss tune_cap fins=220
xcoarsedrv3 coarse3 coarseplate3 vdd vss plate_drv fins=73
xcoarse4 outp outn coarseplate4 vdd vss tune_cap fins=220
xcoarsedrv4 coarse4 coarseplate4 vdd vss plate_drv fins=73
xcoarse5 ring1p ring1n coarseplate5 vdd vss tune_cap fins=220
xcoarsedrv5 coarse5 coarseplate5 vdd vss plate_drv fins=73
xcoarse6 ring2p ring2n coarseplate6 vdd vss tune_cap fins=220
xcoarsedrv6 coarse6 coarseplate6 vdd vss plate_drv fins=73
xcoarse7 ring3p ring3n coarseplate7 vdd vss tune_cap fins=220
xcoarsedrv7 coarse7 coarseplate7 vdd vss plate_drv fins=73
xcoarse8 ring4p ring4n coarseplate8 vdd vss tune_cap fins=220
xcoarsedrv8 coarse8 coarseplate8 vdd vss plate_drv fins=73
xcoarse9 outp outn coarseplate9 vdd vss tune_cap fins=220
xcoarsedrv9 coarse9 coarseplate9 vdd vss plate_drv fins=73
xcoarse10 ring1p ring1n coarseplate10 vdd vss tune_cap fins=220
xcoarsedrv10 coarse10 coarseplate10 vdd vss plate_drv fins=73
xcoarse11 ring2p ring2n coarseplate11 vdd vss tune_cap fins=220
xcoarsedrv11 coarse11 coarseplate11 vdd vss plate_drv fins=73
xcoarse12 ring3p ring3n coarseplate12 vdd vss tune_cap fins=220
xcoarsedrv12 coarse12 coarseplate12 vdd vss plate_drv fins=73
xcoarse13 ring4p ring4n coarseplate13 vdd vss tune_cap fins=220
xcoarsedrv13 coarse13 coarseplate13 vdd vss plate_drv fins=73
xcoarse14 outp outn coarseplate14 vdd vss tune_cap fins=220
xcoarsedrv14 coarse14 coarseplate14 vdd vss plate_drv fins=73
xcoarse15 ring1p ring1n coarseplate15 vdd vss tune_cap fins=220
xcoarsedrv15 coarse15 coarseplate15 vdd vss plate_drv fins=73
xcoarse16 ring2p ring2n coarseplate16 vdd vss tune_cap fins=220
xcoarsedrv16 coarse16 coarseplate16 vdd vss plate_drv fins=73
xcoarse17 ring3p ring3n coarseplate17 vdd vss tune_cap fins=220
xcoarsedrv17 coarse17 coarseplate17 vdd vss plate_drv fins=73
xcoarse18 ring4p ring4n coarseplate18 vdd vss tune_cap fins=220
xcoarsedrv18 coarse18 coarseplate18 vdd vss plate_drv fins=73
xcoarse19 outp outn coarseplate19 vdd vss tune_cap fins=220
xcoarsedrv19 coarse19 coarseplate19 vdd vss plate_drv fins=73
xcoarse20 ring1p ring1n coarseplate20 vdd vss tune_cap fins=220
xcoarsedrv20 coarse20 coarseplate20 vdd vss plate_drv fins=73
xcoarse21 ring2p ring2n coarseplate21 vdd vss tune_cap fins=220
xcoarsedrv21 coarse21 coarseplate21 vdd vss plate_drv fins=73
xcoarse22 ring3p ring3n coarseplate22 vdd vss tune_cap fins=220
xcoarsedrv22 coarse22 coarseplate22 vdd vss plate_drv fins=73
xcoarse23 ring4p ring4n coarseplate23 vdd vss tune_cap fins=220
xcoarsedrv23 coarse23 coarseplate23 vdd vss plate_drv fins=73
xcoarse24 outp outn coarseplate24 vdd vss tune_cap fins=220
xcoarsedrv24 coarse24 coarseplate24 vdd vss plate_drv fins=73
xcoarse25 ring1p ring1n coarseplate25 vdd vss tune_cap fins=220
xcoarsedrv25 coarse25 coarseplate25 vdd vss plate_drv fins=73
xcoarse26 ring2p ring2n coarseplate26 vdd vss tune_cap fins=220
xcoarsedrv26 coarse26 coarseplate26 vdd vss plate_drv fins=73
xcoarse27 ring3p ring3n coarseplate27 vdd vss tune_cap fins=220
xcoarsedrv27 coarse27 coarseplate27 vdd vss plate_drv fins=73
xcoarse28 ring4p ring4n coarseplate28 vdd vss tune_cap fins=220
xcoarsedrv28 coarse28 coarseplate28 vdd vss plate_drv fins=73
xcoarse29 outp outn coarseplate29 vdd vss tune_cap fins=220
xcoarsedrv29 coarse29 coarseplate29 vdd vss plate_drv fins=73
xcoarse30 ring1p ring1n coarseplate30 vdd vss tune_cap fins=220
xcoarsedrv30 coarse30 coarseplate30 vdd vss plate_drv fins=73

* fine bank and dither
xfine0 ring2p ring2n fineplate0 vdd vss tune_cap fins=5
xfinedrv0 fine0 fineplate0 vdd vss plate_drv fins=2
xfine1 ring2p ring2n fineplate1 vdd vss tune_cap fins=10
xfinedrv1 fine1 fineplate1 vdd vss plate_drv fins=4
xfine2 ring2p ring2n fineplate2 vdd vss tune_cap fins=20
xfinedrv2 fine2 fineplate2 vdd vss plate_drv fins=8
xfine3 ring2p ring2n fineplate3 vdd vss tune_cap fins=40
xfinedrv3 fine3 fineplate3 vdd vss plate_drv fins=16
xfine4 ring2p ring2n fineplate4 vdd vss tune_cap fins=80
xfinedrv4 fine4 fineplate4 vdd vss plate_drv fins=32
xfine5 ring2p ring2n fineplate5 vdd vss tune_cap fins=160
xfinedrv5 fine5 fineplate5 vdd vss plate_drv fins=64
xfine6 ring2p ring2n fineplate6 vdd vss tune_cap fins=320
xfinedrv6 fine6 fineplate6 vdd vss plate_drv fins=128
xdither ring1p ring1n ditherplate vdd vss tune_cap fins=5
xditherdrv dither ditherplate vdd vss plate_drv fins=2
.ends dco
