v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}
T {CML ring stage with symmetric load} 100 -320 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=inn}
C {opin.sym} -200 -120 0 0 {name=p2 lab=outp}
C {opin.sym} -200 -80 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=vbn}
C {ipin.sym} -200 0 0 0 {name=p5 lab=vbp}
C {iopin.sym} -200 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p7 lab=vss}
N 120 -240 220 -240 {lab=vdd}
N 220 -240 280 -240 {lab=vdd}
N 280 -240 520 -240 {lab=vdd}
N 520 -240 580 -240 {lab=vdd}
N 220 -240 220 -170 {lab=vdd}
N 280 -240 280 -170 {lab=vdd}
N 520 -240 520 -170 {lab=vdd}
N 580 -240 580 -170 {lab=vdd}
C {lab_pin.sym} 120 -240 0 0 {name=l1 lab=vdd}
C {pfet.sym} 200 -140 2 1 {name=N4 model=pmos_slvt l=21n nfin=336}
C {pfet.sym} 300 -140 2 0 {name=N5 model=pmos_slvt l=21n nfin=176}
C {pfet.sym} 500 -140 2 1 {name=N7 model=pmos_slvt l=21n nfin=176}
C {pfet.sym} 600 -140 2 0 {name=N6 model=pmos_slvt l=21n nfin=336}
C {lab_pin.sym} 220 -140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 280 -140 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 520 -140 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 580 -140 0 0 {name=l5 lab=vdd}
N 180 -140 180 -110 {lab=outp}
N 120 -110 180 -110 {lab=outp}
N 180 -110 220 -110 {lab=outp}
N 220 -110 250 -110 {lab=outp}
N 250 -110 280 -110 {lab=outp}
N 250 -110 250 -50 {lab=outp}
N 620 -140 620 -110 {lab=outn}
N 520 -110 550 -110 {lab=outn}
N 550 -110 580 -110 {lab=outn}
N 580 -110 620 -110 {lab=outn}
N 620 -110 680 -110 {lab=outn}
N 550 -110 550 -50 {lab=outn}
C {lab_pin.sym} 120 -110 0 0 {name=l8 lab=outp}
C {lab_pin.sym} 680 -110 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 320 -140 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 480 -140 0 0 {name=l7 lab=vbp}
C {capa.sym} 120 -60 0 0 {name=C1 value='29f*cscale' m=1}
C {capa.sym} 680 -60 0 0 {name=C2 value='29f*cscale' m=1}
N 120 -110 120 -90 {lab=outp}
N 680 -110 680 -90 {lab=outn}
C {lab_pin.sym} 120 -30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 680 -30 0 1 {name=l11 lab=vss}
C {nfet.sym} 230 -20 0 0 {name=N2 model=nmos_lvt l=21n nfin=208}
C {nfet.sym} 570 -20 0 1 {name=N3 model=nmos_lvt l=21n nfin=208}
C {lab_pin.sym} 210 -20 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 590 -20 0 1 {name=l13 lab=inn}
C {lab_pin.sym} 250 -20 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 550 -20 0 0 {name=l15 lab=vss}
N 250 10 250 40 {lab=tail}
N 250 40 330 40 {lab=tail}
N 330 40 400 40 {lab=tail}
N 400 40 550 40 {lab=tail}
N 550 40 550 10 {lab=tail}
N 400 40 400 70 {lab=tail}
C {lab_pin.sym} 330 40 3 0 {name=l16 lab=tail}
C {nfet.sym} 380 100 0 0 {name=N1 model=nmos_lvt l=42n nfin=208}
C {lab_pin.sym} 360 100 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 400 100 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 400 130 0 1 {name=l19 lab=vss}
T {diode half, about twice the biased half: the stage
keeps a gain of 1.37 to 2.8 at its balanced point
at every corner, hot and low current included} 760 -200 0 0 0.2 0.2 {}
T {biased half, slvt: the bias amplifier sets vbp so
the full tail current drops 145 to 195 mV} 760 -140 0 0 0.2 0.2 {}
T {fixed metal capacitor, sets the span of a range
(2.1 to 3.3:1) and puts the bands over the output range} 760 -70 0 0 0.2 0.2 {}
T {pair, 208 fins near weak inversion, for gain and
tail headroom at ss} 760 -20 0 0 0.2 0.2 {}
T {tail, 42 nm for output resistance and low flicker,
0.43 to 0.94 mA at tt over the four ranges} 760 90 0 0 0.2 0.2 {}
C {code_shown.sym} 100 200 0 0 {name=wires only_toplevel=false value="Cw_outp outp vss \{cwire*max(cscale,1)\}
Cw_outn outn vss \{cwire*max(cscale,1)\}
Cw_tail tail vss \{cwire*max(cscale,1)\}"}
