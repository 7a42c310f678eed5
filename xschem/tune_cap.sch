v {xschem version=3.4.7 file_version=1.2}
G {}
K {template="fins=1"
}
V {}
S {}
E {}
T {MOS capacitor pair, the unit of the varactor and the banks} -40 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=outp}
C {iopin.sym} 200 0 0 0 {name=p1 lab=outn}
C {ipin.sym} 200 160 0 0 {name=p2 lab=plate}
C {iopin.sym} 440 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 440 -40 0 0 {name=p4 lab=vss}
C {nfet.sym} 100 0 0 0 {name=N1 model=nmos_lvt l=42n nfin=\{fins\}}
C {nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=42n nfin=\{fins\}}
N 0 0 80 0 {lab=outp}
N 200 0 280 0 {lab=outn}
N 120 -30 120 0 {lab=plate}
N 120 0 120 30 {lab=plate}
N 120 30 120 80 {lab=plate}
N 320 -30 320 0 {lab=plate}
N 320 0 320 30 {lab=plate}
N 320 30 320 80 {lab=plate}
N 120 80 200 80 {lab=plate}
N 200 80 320 80 {lab=plate}
N 200 80 200 160 {lab=plate}
T {N1, N2: gate on the ring node, channel on the back plate.
Plate low gives the inverted (on) capacitance, plate high
leaves the overlap only. Twice the minimum length raises
the on/off ratio and lowers flicker.} 360 20 0 0 0.2 0.2 {}
