v {xschem version=3.4.7 file_version=1.2}
G {}
K {template="fins=1"
}
V {}
S {}
E {}

T {MOS capacitor pair, the unit of the varactor and the banks
Drawn by xschem/draw.py from xschem/cells/tune_cap.py} -320 -160 0 0 0.4 0.4 {}
C {iopin.sym} -300 40 0 0 {name=p0 lab=outp}
C {iopin.sym} -300 80 0 0 {name=p1 lab=outn}
C {ipin.sym} -300 120 0 0 {name=p2 lab=plate}
C {iopin.sym} -300 160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p4 lab=vss}
C {nfet.sym} 100 40 0 0 {name=N1 model=nmos_lvt l=42n nfin=\{fins\}}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=plate}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=outp}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=plate}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=plate}
T {MOS capacitor on outp: plate low gives the inverted (on)
capacitance, plate high leaves overlap only; twice
minimum length raises the on/off ratio} 210 20 0 0 0.2 0.2 {}
C {nfet.sym} 620 40 0 0 {name=N2 model=nmos_lvt l=42n nfin=\{fins\}}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=plate}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=outn}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=plate}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=plate}
T {MOS capacitor on outn, as N1} 730 20 0 0 0.2 0.2 {}
