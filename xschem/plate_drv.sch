v {xschem version=3.4.7 file_version=1.2}
G {}
K {template="fins=1"
}
V {}
S {}
E {}

C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=\{fins\} spiceprefix=}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {first inverter scales with fins too, so every
driver has the same delay} 40 40 0 0 0.2 0.2 {}
C {pfet.sym} 460 0 0 0 {name=N2 model=pmos_lvt l=21n nfin=\{fins\} spiceprefix=}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {first inverter pull-up} 500 40 0 0 0.2 0.2 {}
C {nfet.sym} 920 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=\{fins\} spiceprefix=}
C {lab_pin.sym} 940 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 940 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {output stage, one fin for every three plate fins
so every plate has the same RC} 960 40 0 0 0.2 0.2 {}
C {pfet.sym} 1380 0 0 0 {name=N4 model=pmos_lvt l=21n nfin=\{fins\} spiceprefix=}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1360 0 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1400 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {output pull-up, as N3} 1420 40 0 0 0.2 0.2 {}
C {code_shown.sym} -400 360 0 0 {name=wires only_toplevel=false value="Cw_mid mid vss \{cwire*cscale\}
Cw_out out vss \{cwire*cscale\}"}
