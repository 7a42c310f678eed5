v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}

T {CML ring stage with symmetric load
Drawn by xschem/draw.py from xschem/cells/ring_stage.py} -320 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 80 0 0 {name=p1 lab=inn}
C {opin.sym} -300 120 0 0 {name=p2 lab=outp}
C {opin.sym} -300 160 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 200 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 240 0 0 {name=p5 lab=vbp}
C {iopin.sym} -300 280 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p7 lab=vss}
C {nfet.sym} 100 40 0 0 {name=N1 model=nmos_lvt l=42n nfin=128}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
T {tail, 128 fins at twice minimum length for output
resistance and low flicker, about 0.45 mA at tt in range
0} 210 20 0 0 0.2 0.2 {}
C {nfet.sym} 620 40 0 0 {name=N2 model=nmos_lvt l=21n nfin=128}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vss}
T {pair, 128 fins: wide enough to run near weak inversion,
for gain over the load when hot and tail headroom at ss} 730 20 0 0 0.2 0.2 {}
C {nfet.sym} 1140 40 0 0 {name=N3 model=nmos_lvt l=21n nfin=128}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vss}
T {pair, matched to N2} 1250 20 0 0 0.2 0.2 {}
C {pfet.sym} 1660 40 0 0 {name=N4 model=pmos_slvt l=21n nfin=128}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vdd}
T {diode part of the symmetric load, half the size of N5 to
keep the stage gain above 1.3 when hot} 1770 20 0 0 0.2 0.2 {}
C {pfet.sym} 100 300 0 0 {name=N5 model=pmos_slvt l=21n nfin=256}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=vdd}
T {bias part of the load, slvt so the full tail current
drops about 180 mV; the low level sits at vbp} 210 280 0 0 0.2 0.2 {}
C {pfet.sym} 620 300 0 0 {name=N6 model=pmos_slvt l=21n nfin=128}
C {lab_pin.sym} 640 270 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 600 300 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 640 330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 640 300 0 1 {name=l24 lab=vdd}
T {diode half, as N4} 730 280 0 0 0.2 0.2 {}
C {pfet.sym} 1140 300 0 0 {name=N7 model=pmos_slvt l=21n nfin=256}
C {lab_pin.sym} 1160 270 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 1120 300 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 1160 330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 300 0 1 {name=l28 lab=vdd}
T {bias half, as N5} 1250 280 0 0 0.2 0.2 {}
C {capa.sym} 1660 300 0 0 {name=C1 value=\'18f*cscale\' m=1}
C {lab_pin.sym} 1660 270 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 1660 330 0 1 {name=l30 lab=vss}
T {fixed metal capacitor, sets the coarse bank to about
2.2:1 and pulls the bands down to the output range} 1770 280 0 0 0.2 0.2 {}
C {capa.sym} 100 560 0 0 {name=C2 value=\'18f*cscale\' m=1}
C {lab_pin.sym} 100 530 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 100 590 0 1 {name=l32 lab=vss}
T {as C1} 210 540 0 0 0.2 0.2 {}
C {code_shown.sym} 40 820 0 0 {name=wires only_toplevel=false value="Cw_outp outp vss \{cwire*cscale\}
Cw_outn outn vss \{cwire*cscale\}
Cw_tail tail vss \{cwire*cscale\}"}
