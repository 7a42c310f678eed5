v {xschem version=3.4.7 file_version=1.2}
G {}
K {template="fins=1"
}
V {}
S {}
E {}

T {Back-plate driver of a bank
Drawn by xschem/draw.py from xschem/cells/plate_drv.py} -320 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=in}
C {opin.sym} -300 80 0 0 {name=p1 lab=out}
C {iopin.sym} -300 120 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p3 lab=vss}
C {nfet.sym} 100 40 0 0 {name=N1 model=nmos_lvt l=21n nfin=\{fins\}}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
T {first inverter scales with fins too, so every driver has
the same delay} 210 20 0 0 0.2 0.2 {}
C {pfet.sym} 620 40 0 0 {name=N2 model=pmos_lvt l=21n nfin=\{fins\}}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=in}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vdd}
T {first inverter pull-up} 730 20 0 0 0.2 0.2 {}
C {nfet.sym} 1140 40 0 0 {name=N3 model=nmos_lvt l=21n nfin=\{fins\}}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=out}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vss}
T {output stage, one fin for every three plate fins so
every plate has the same RC} 1250 20 0 0 0.2 0.2 {}
C {pfet.sym} 1660 40 0 0 {name=N4 model=pmos_lvt l=21n nfin=\{fins\}}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vdd}
T {output pull-up, as N3} 1770 20 0 0 0.2 0.2 {}
C {code_shown.sym} 40 300 0 0 {name=wires only_toplevel=false value="Cw_mid mid vss \{cwire*cscale\}
Cw_out out vss \{cwire*cscale\}"}
