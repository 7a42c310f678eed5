v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}

C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=42n nfin=128 spiceprefix=}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail, 128 fins at twice minimum length for
output resistance and low flicker, about 0.45 mA
at tt in range 0} 40 40 0 0 0.2 0.2 {}
C {nfet.sym} 460 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=128 spiceprefix=}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair, 128 fins: wide enough to run near weak
inversion, for gain over the load when hot and
tail headroom at ss} 500 40 0 0 0.2 0.2 {}
C {nfet.sym} 920 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=128 spiceprefix=}
C {lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {pair, matched to N2} 960 40 0 0 0.2 0.2 {}
C {pfet.sym} 1380 0 0 0 {name=N4 model=pmos_slvt l=21n nfin=128 spiceprefix=}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1360 0 0 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1400 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {diode part of the symmetric load, half the size
of N5 to keep the stage gain above 1.3 when hot} 1420 40 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N5 model=pmos_slvt l=21n nfin=256 spiceprefix=}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {bias part of the load, slvt so the full tail
current drops about 180 mV; the low level sits
at vbp} 40 340 0 0 0.2 0.2 {}
C {pfet.sym} 460 300 0 0 {name=N6 model=pmos_slvt l=21n nfin=128 spiceprefix=}
C {lab_pin.sym} 480 270 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 300 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 330 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {diode half, as N4} 500 340 0 0 0.2 0.2 {}
C {pfet.sym} 920 300 0 0 {name=N7 model=pmos_slvt l=21n nfin=256 spiceprefix=}
C {lab_pin.sym} 940 270 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 300 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 330 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {bias half, as N5} 960 340 0 0 0.2 0.2 {}
C {capa.sym} 1380 300 0 0 {name=C1 value=\'18f*cscale\' footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 1380 270 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 330 0 0 {name=l30 sig_type=std_logic lab=vss}
T {fixed metal capacitor, sets the coarse bank to
about 2.2:1 and pulls the bands down to the
output range} 1420 340 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=C2 value=\'18f*cscale\' footprint=1206 device=capacitor m=1}
C {lab_pin.sym} 0 570 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 630 0 0 {name=l32 sig_type=std_logic lab=vss}
T {as C1} 40 640 0 0 0.2 0.2 {}
C {code_shown.sym} -400 960 0 0 {name=wires only_toplevel=false value="Cw_outp outp vss \{cwire*cscale\}
Cw_outn outn vss \{cwire*cscale\}
Cw_tail tail vss \{cwire*cscale\}"}
