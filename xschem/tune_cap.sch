v {xschem version=3.4.7 file_version=1.2}
G {}
K {template="fins=1"
}
V {}
S {}
E {}

C {iopin.sym} -400 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=plate}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=42n nfin=\{fins\} spiceprefix=}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=plate}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=plate}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=plate}
T {MOS capacitor on outp: plate low gives the
inverted (on) capacitance, plate high leaves
overlap only; twice minimum length raises the
on/off ratio} 40 40 0 0 0.2 0.2 {}
C {nfet.sym} 460 0 0 0 {name=N2 model=nmos_lvt l=42n nfin=\{fins\} spiceprefix=}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=plate}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=plate}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=plate}
T {MOS capacitor on outn, as N1} 500 40 0 0 0.2 0.2 {}
