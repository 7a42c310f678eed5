v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}

T {CML to CMOS converter
Drawn by xschem/draw.py from xschem/cells/cml2cmos.py} -320 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 80 0 0 {name=p1 lab=inn}
C {opin.sym} -300 120 0 0 {name=p2 lab=outp}
C {opin.sym} -300 160 0 0 {name=p3 lab=outn}
C {iopin.sym} -300 200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p5 lab=vss}
C {capa.sym} 100 40 0 0 {name=Cp value=\{20f*cscale\} m=1}
C {lab_pin.sym} 100 10 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 100 70 0 1 {name=l2 lab=gp}
T {20 fF, about 15 times the gate it drives, so little
swing is lost} 210 20 0 0 0.2 0.2 {}
C {capa.sym} 620 40 0 0 {name=Cn value=\{20f*cscale\} m=1}
C {lab_pin.sym} 620 10 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 620 70 0 1 {name=l4 lab=gn}
T {as Cp} 730 20 0 0 0.2 0.2 {}
C {res.sym} 1140 40 0 0 {name=Rp value=\{100k*rscale\} m=1}
C {lab_pin.sym} 1140 10 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 1140 70 0 1 {name=l6 lab=ap}
T {100 kOhm holds gp at the trip point of its own inverter,
high-pass corner near 0.5 GHz} 1250 20 0 0 0.2 0.2 {}
C {res.sym} 1660 40 0 0 {name=Rn value=\{100k*rscale\} m=1}
C {lab_pin.sym} 1660 10 0 1 {name=l7 lab=gn}
C {lab_pin.sym} 1660 70 0 1 {name=l8 lab=an}
T {as Rp} 1770 20 0 0 0.2 0.2 {}
C {pfet.sym} 100 300 0 0 {name=NP1p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 270 0 1 {name=l9 lab=ap}
C {lab_pin.sym} 80 300 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 120 330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 300 0 1 {name=l12 lab=vdd}
T {2 fins, self-biased at its trip point} 210 280 0 0 0.2 0.2 {}
C {nfet.sym} 620 300 0 0 {name=NN1p model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 270 0 1 {name=l13 lab=ap}
C {lab_pin.sym} 600 300 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 640 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l16 lab=vss}
T {as NP1p} 730 280 0 0 0.2 0.2 {}
C {pfet.sym} 1140 300 0 0 {name=NP1n model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 270 0 1 {name=l17 lab=an}
C {lab_pin.sym} 1120 300 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 1160 330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1160 300 0 1 {name=l20 lab=vdd}
T {as NP1p} 1250 280 0 0 0.2 0.2 {}
C {nfet.sym} 1660 300 0 0 {name=NN1n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 270 0 1 {name=l21 lab=an}
C {lab_pin.sym} 1640 300 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 1680 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1680 300 0 1 {name=l24 lab=vss}
T {as NP1p} 1770 280 0 0 0.2 0.2 {}
C {pfet.sym} 100 560 0 0 {name=NP2p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 530 0 1 {name=l25 lab=bp}
C {lab_pin.sym} 80 560 0 0 {name=l26 lab=ap}
C {lab_pin.sym} 120 590 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 120 560 0 1 {name=l28 lab=vdd}
T {same P to N ratio as the gain stage} 210 540 0 0 0.2 0.2 {}
C {nfet.sym} 620 560 0 0 {name=NN2p model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 530 0 1 {name=l29 lab=bp}
C {lab_pin.sym} 600 560 0 0 {name=l30 lab=ap}
C {lab_pin.sym} 640 590 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 640 560 0 1 {name=l32 lab=vss}
T {as NP2p} 730 540 0 0 0.2 0.2 {}
C {pfet.sym} 1140 560 0 0 {name=NP2n model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 530 0 1 {name=l33 lab=bn}
C {lab_pin.sym} 1120 560 0 0 {name=l34 lab=an}
C {lab_pin.sym} 1160 590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1160 560 0 1 {name=l36 lab=vdd}
T {as NP2p} 1250 540 0 0 0.2 0.2 {}
C {nfet.sym} 1660 560 0 0 {name=NN2n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 530 0 1 {name=l37 lab=bn}
C {lab_pin.sym} 1640 560 0 0 {name=l38 lab=an}
C {lab_pin.sym} 1680 590 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1680 560 0 1 {name=l40 lab=vss}
T {as NP2p} 1770 540 0 0 0.2 0.2 {}
C {pfet.sym} 100 820 0 0 {name=NPXp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 790 0 1 {name=l41 lab=bp}
C {lab_pin.sym} 80 820 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 120 850 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 120 820 0 1 {name=l44 lab=vdd}
T {one fin, pulls the edges together, and it latches at DC
so the outputs rest at the rails} 210 800 0 0 0.2 0.2 {}
C {nfet.sym} 620 820 0 0 {name=NNXp model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 640 790 0 1 {name=l45 lab=bp}
C {lab_pin.sym} 600 820 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 640 850 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 640 820 0 1 {name=l48 lab=vss}
T {as NPXp} 730 800 0 0 0.2 0.2 {}
C {pfet.sym} 1140 820 0 0 {name=NPXn model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1160 790 0 1 {name=l49 lab=bn}
C {lab_pin.sym} 1120 820 0 0 {name=l50 lab=bp}
C {lab_pin.sym} 1160 850 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1160 820 0 1 {name=l52 lab=vdd}
T {as NPXp} 1250 800 0 0 0.2 0.2 {}
C {nfet.sym} 1660 820 0 0 {name=NNXn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1680 790 0 1 {name=l53 lab=bn}
C {lab_pin.sym} 1640 820 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 1680 850 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1680 820 0 1 {name=l56 lab=vss}
T {as NPXp} 1770 800 0 0 0.2 0.2 {}
C {pfet.sym} 100 1080 0 0 {name=NP3p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 120 1050 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 80 1080 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 120 1110 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 120 1080 0 1 {name=l60 lab=vdd}
T {drives the divider and one clk_buf} 210 1060 0 0 0.2 0.2 {}
C {nfet.sym} 620 1080 0 0 {name=NN3p model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 640 1050 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 600 1080 0 0 {name=l62 lab=bn}
C {lab_pin.sym} 640 1110 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 640 1080 0 1 {name=l64 lab=vss}
T {as NP3p} 730 1060 0 0 0.2 0.2 {}
C {pfet.sym} 1140 1080 0 0 {name=NP3n model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1160 1050 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 1120 1080 0 0 {name=l66 lab=bp}
C {lab_pin.sym} 1160 1110 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1160 1080 0 1 {name=l68 lab=vdd}
T {drives the other clk_buf, same load as outp} 1250 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1660 1080 0 0 {name=NN3n model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1680 1050 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 1640 1080 0 0 {name=l70 lab=bp}
C {lab_pin.sym} 1680 1110 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1680 1080 0 1 {name=l72 lab=vss}
T {as NP3n} 1770 1060 0 0 0.2 0.2 {}
C {code_shown.sym} 40 1340 0 0 {name=wires only_toplevel=false value="Cw_gp gp vss \{cwire*cscale\}
Cw_gn gn vss \{cwire*cscale\}
Cw_ap ap vss \{cwire*cscale\}
Cw_an an vss \{cwire*cscale\}
Cw_bp bp vss \{cwire*cscale\}
Cw_bn bn vss \{cwire*cscale\}
Cw_outp outp vss \{cwire*cscale\}
Cw_outn outn vss \{cwire*cscale\}"}
