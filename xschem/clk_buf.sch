v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Serializer clock buffer} -120 -260 0 0 0.4 0.4 {}
C {ipin.sym} -120 0 0 0 {name=p0 lab=in}
C {opin.sym} 280 0 0 0 {name=p1 lab=out}
C {iopin.sym} -120 -180 0 0 {name=p2 lab=vdd}
C {iopin.sym} -120 180 0 0 {name=p3 lab=vss}
C {pfet.sym} 0 -60 2 1 {name=NP1 model=pmos_slvt l=21n nfin=6}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {nfet.sym} 0 60 0 0 {name=NN1 model=nmos_slvt l=21n nfin=4}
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
T {NP1, NN1: slvt for the ss edge,
fanout near 3 into the second stage} -160 110 0 0 0.2 0.2 {}
C {pfet.sym} 160 -60 2 1 {name=NP2 model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 180 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -60 0 1 {name=l6 lab=vdd}
C {nfet.sym} 160 60 0 0 {name=NN2 model=nmos_slvt l=21n nfin=12}
C {lab_pin.sym} 180 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 60 0 1 {name=l8 lab=vss}
N 100 -60 100 0 {lab=mid}
N 100 0 100 60 {lab=mid}
N 100 -60 140 -60 {lab=mid}
N 100 60 140 60 {lab=mid}
N 180 -30 180 0 {lab=out}
N 180 0 180 30 {lab=out}
N 180 0 280 0 {lab=out}
T {NP2: 16 fins keep the rise near 40 ps
at ss into the 31 fF load
NN2: fewer fins, N is the stronger device} 140 110 0 0 0.2 0.2 {}
C {code_shown.sym} -120 220 0 0 {name=wires only_toplevel=false value="Cw_mid mid vss \{cwire*max(cscale,1)\}
Cw_out out vss \{cwire*max(cscale,1)\}"}
