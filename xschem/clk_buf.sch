v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}

T {Serializer clock buffer
Drawn by xschem/draw.py from xschem/cells/clk_buf.py} -320 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=in}
C {opin.sym} -300 80 0 0 {name=p1 lab=out}
C {iopin.sym} -300 120 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p3 lab=vss}
C {pfet.sym} 100 40 0 0 {name=NP1 model=pmos_slvt l=21n nfin=6}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {slvt for the ss edge, fanout near 3 into the second
stage} 210 20 0 0 0.2 0.2 {}
C {nfet.sym} 620 40 0 0 {name=NN1 model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=in}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vss}
T {as NP1} 730 20 0 0 0.2 0.2 {}
C {pfet.sym} 1140 40 0 0 {name=NP2 model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=out}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vdd}
T {16 fins, the rise stays near 40 ps at ss into the 31 fF
load} 1250 20 0 0 0.2 0.2 {}
C {nfet.sym} 1660 40 0 0 {name=NN2 model=nmos_slvt l=21n nfin=12}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vss}
T {fewer N fins, N is the stronger device here} 1770 20 0 0 0.2 0.2 {}
C {code_shown.sym} 40 300 0 0 {name=wires only_toplevel=false value="Cw_mid mid vss \{cwire*cscale\}
Cw_out out vss \{cwire*cscale\}"}
