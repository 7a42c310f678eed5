v {xschem version=3.4.7 file_version=1.2}
G {}
K {template="fins=1"
}
V {}
S {}
E {}
T {Back-plate driver of a bank} -120 -260 0 0 0.4 0.4 {}
C {ipin.sym} -120 0 0 0 {name=p0 lab=in}
C {opin.sym} 280 0 0 0 {name=p1 lab=out}
C {iopin.sym} -120 -180 0 0 {name=p2 lab=vdd}
C {iopin.sym} -120 180 0 0 {name=p3 lab=vss}
C {pfet.sym} 0 -60 2 1 {name=N2 model=pmos_lvt l=21n nfin=\{fins\}}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=N1 model=nmos_lvt l=21n nfin=\{fins\}}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
N -120 0 -40 0 {lab=in}
N -40 -60 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 -60 -20 -60 {lab=in}
N -40 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=mid}
N 20 0 20 30 {lab=mid}
N 20 0 100 0 {lab=mid}
C {lab_wire.sym} 60 0 0 0 {name=l9 lab=mid}
T {N1, N2: the first inverter scales with fins
too, so every driver has the same delay} -160 110 0 0 0.2 0.2 {}
C {pfet.sym} 160 -60 2 1 {name=N4 model=pmos_lvt l=21n nfin=\{fins\}}
C {lab_pin.sym} 180 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -60 0 1 {name=l6 lab=vdd}
C {nfet.sym} 160 60 0 0 {name=N3 model=nmos_lvt l=21n nfin=\{fins\}}
C {lab_pin.sym} 180 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 60 0 1 {name=l8 lab=vss}
N 100 -60 100 0 {lab=mid}
N 100 0 100 60 {lab=mid}
N 100 -60 140 -60 {lab=mid}
N 100 60 140 60 {lab=mid}
N 180 -30 180 0 {lab=out}
N 180 0 180 30 {lab=out}
N 180 0 280 0 {lab=out}
T {N3, N4: one output fin for every three
plate fins, so every plate has the same RC} 140 110 0 0 0.2 0.2 {}
C {code_shown.sym} -120 220 0 0 {name=wires only_toplevel=false value="Cw_mid mid vss \{cwire*max(cscale,1)\}
Cw_out out vss \{cwire*max(cscale,1)\}"}
