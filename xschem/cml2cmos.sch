v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {CML to CMOS converter} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 40 -160 0 0 {name=p0 lab=inp}
C {ipin.sym} 160 -160 0 0 {name=p1 lab=inn}
C {opin.sym} 280 -160 0 0 {name=p2 lab=outp}
C {opin.sym} 400 -160 0 0 {name=p3 lab=outn}
C {iopin.sym} 520 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} 640 -160 0 0 {name=p5 lab=vss}
C {capa.sym} 100 40 0 0 {name=Cp value=\{20f*cscale\} m=1}
C {lab_pin.sym} 100 10 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 100 70 0 1 {name=l2 lab=gp}
T {20 fF, about 15 times the gate it drives, so little swing is lost} 190 20 0 0 0.2 0.2 {}
C {capa.sym} 620 40 0 0 {name=Cn value=\{20f*cscale\} m=1}
C {lab_pin.sym} 620 10 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 620 70 0 1 {name=l4 lab=gn}
C {res.sym} 1140 40 0 0 {name=Rp value=\{100k*rscale\} m=1}
C {lab_pin.sym} 1140 10 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 1140 70 0 1 {name=l6 lab=ap}
T {100 kOhm holds gp at the trip point of its own inverter, high-pass corner near 0.5 GHz} 1230 20 0 0 0.2 0.2 {}
C {res.sym} 1660 40 0 0 {name=Rn value=\{100k*rscale\} m=1}
C {lab_pin.sym} 1660 10 0 1 {name=l7 lab=gn}
C {lab_pin.sym} 1660 70 0 1 {name=l8 lab=an}
C {pfet.sym} 100 240 0 0 {name=NP1p model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 210 0 1 {name=l9 lab=ap}
C {lab_pin.sym} 80 240 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 120 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 240 0 1 {name=l12 lab=vdd}
T {2 fins, self-biased at its trip point} 190 220 0 0 0.2 0.2 {}
C {nfet.sym} 620 240 0 0 {name=NN1p model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 640 210 0 1 {name=l13 lab=ap}
C {lab_pin.sym} 600 240 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 640 270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 640 240 0 1 {name=l16 lab=vss}
C {pfet.sym} 1140 240 0 0 {name=NP1n model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1160 210 0 1 {name=l17 lab=an}
C {lab_pin.sym} 1120 240 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 1160 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1160 240 0 1 {name=l20 lab=vdd}
C {nfet.sym} 1660 240 0 0 {name=NN1n model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1680 210 0 1 {name=l21 lab=an}
C {lab_pin.sym} 1640 240 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 1680 270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1680 240 0 1 {name=l24 lab=vss}
C {pfet.sym} 100 440 0 0 {name=NP2p model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 410 0 1 {name=l25 lab=bp}
C {lab_pin.sym} 80 440 0 0 {name=l26 lab=ap}
C {lab_pin.sym} 120 470 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 120 440 0 1 {name=l28 lab=vdd}
T {same P to N ratio as the gain stage} 190 420 0 0 0.2 0.2 {}
C {nfet.sym} 620 440 0 0 {name=NN2p model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 640 410 0 1 {name=l29 lab=bp}
C {lab_pin.sym} 600 440 0 0 {name=l30 lab=ap}
C {lab_pin.sym} 640 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 640 440 0 1 {name=l32 lab=vss}
C {pfet.sym} 1140 440 0 0 {name=NP2n model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1160 410 0 1 {name=l33 lab=bn}
C {lab_pin.sym} 1120 440 0 0 {name=l34 lab=an}
C {lab_pin.sym} 1160 470 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1160 440 0 1 {name=l36 lab=vdd}
C {nfet.sym} 1660 440 0 0 {name=NN2n model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1680 410 0 1 {name=l37 lab=bn}
C {lab_pin.sym} 1640 440 0 0 {name=l38 lab=an}
C {lab_pin.sym} 1680 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1680 440 0 1 {name=l40 lab=vss}
C {pfet.sym} 100 640 0 0 {name=NPXp model=pmos_lvt l=21n nfin=1 spiceprefix=}
C {lab_pin.sym} 120 610 0 1 {name=l41 lab=bp}
C {lab_pin.sym} 80 640 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 120 670 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 120 640 0 1 {name=l44 lab=vdd}
T {one fin, pulls the edges together, and it latches at DC so the outputs rest at the rails} 190 620 0 0 0.2 0.2 {}
C {nfet.sym} 620 640 0 0 {name=NNXp model=nmos_lvt l=21n nfin=1 spiceprefix=}
C {lab_pin.sym} 640 610 0 1 {name=l45 lab=bp}
C {lab_pin.sym} 600 640 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 640 670 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 640 640 0 1 {name=l48 lab=vss}
C {pfet.sym} 1140 640 0 0 {name=NPXn model=pmos_lvt l=21n nfin=1 spiceprefix=}
C {lab_pin.sym} 1160 610 0 1 {name=l49 lab=bn}
C {lab_pin.sym} 1120 640 0 0 {name=l50 lab=bp}
C {lab_pin.sym} 1160 670 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1160 640 0 1 {name=l52 lab=vdd}
C {nfet.sym} 1660 640 0 0 {name=NNXn model=nmos_lvt l=21n nfin=1 spiceprefix=}
C {lab_pin.sym} 1680 610 0 1 {name=l53 lab=bn}
C {lab_pin.sym} 1640 640 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 1680 670 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1680 640 0 1 {name=l56 lab=vss}
C {pfet.sym} 100 840 0 0 {name=NP3p model=pmos_lvt l=21n nfin=4 spiceprefix=}
C {lab_pin.sym} 120 810 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 80 840 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 120 870 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 120 840 0 1 {name=l60 lab=vdd}
T {drives the divider and one clk_buf} 190 820 0 0 0.2 0.2 {}
C {nfet.sym} 620 840 0 0 {name=NN3p model=nmos_lvt l=21n nfin=4 spiceprefix=}
C {lab_pin.sym} 640 810 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 600 840 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 640 870 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 640 840 0 1 {name=l64 lab=vss}
C {pfet.sym} 1140 840 0 0 {name=NP3n model=pmos_lvt l=21n nfin=4 spiceprefix=}
C {lab_pin.sym} 1160 810 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 1120 840 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 1160 870 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1160 840 0 1 {name=l68 lab=vdd}
T {drives the other clk_buf, same load as outp} 1230 820 0 0 0.2 0.2 {}
C {nfet.sym} 1660 840 0 0 {name=NN3n model=nmos_lvt l=21n nfin=4 spiceprefix=}
C {lab_pin.sym} 1680 810 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 1640 840 0 0 {name=l70 lab=bp}
C {lab_pin.sym} 1680 870 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1680 840 0 1 {name=l72 lab=vss}
C {code_shown.sym} 40 1080 0 0 {name=wires only_toplevel=false value="Cw_gp gp vss \{cwire*cscale\}
Cw_gn gn vss \{cwire*cscale\}
Cw_ap ap vss \{cwire*cscale\}
Cw_an an vss \{cwire*cscale\}
Cw_bp bp vss \{cwire*cscale\}
Cw_bn bn vss \{cwire*cscale\}
Cw_outp outp vss \{cwire*cscale\}
Cw_outn outn vss \{cwire*cscale\}"}
