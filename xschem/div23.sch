v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}

T {TSPC 2/3 cell, Vaucher style
Drawn by xschem/draw.py from xschem/cells/div23.py} -320 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=clk}
C {ipin.sym} -300 80 0 0 {name=p1 lab=p}
C {ipin.sym} -300 120 0 0 {name=p2 lab=modin}
C {opin.sym} -300 160 0 0 {name=p3 lab=modout}
C {opin.sym} -300 200 0 0 {name=p4 lab=out}
C {iopin.sym} -300 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p6 lab=vss}
C {pfet.sym} 100 40 0 0 {name=NPA1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=ha1}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=out}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {2 fins everywhere, the first cell toggles at 6.3 GHz at
ss} 210 20 0 0 0.2 0.2 {}
C {pfet.sym} 620 40 0 0 {name=NPA2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=ha2}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=modout}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=ha1}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vdd}
T {2 fins, as NPA1} 730 20 0 0 0.2 0.2 {}
C {pfet.sym} 1140 40 0 0 {name=NPA3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=ha2}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=p}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=ha1}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vdd}
T {p low keeps the pull-up on through a swallow} 1250 20 0 0 0.2 0.2 {}
C {pfet.sym} 1660 40 0 0 {name=NPA4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=xa}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=ha2}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vdd}
T {header next to xa, so xa never rises while clk is high} 1770 20 0 0 0.2 0.2 {}
C {nfet.sym} 100 300 0 0 {name=NNA1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=xa}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=out}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=vss}
T {2 fins, as NPA1} 210 280 0 0 0.2 0.2 {}
C {nfet.sym} 620 300 0 0 {name=NNA2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 270 0 1 {name=l21 lab=xa}
C {lab_pin.sym} 600 300 0 0 {name=l22 lab=p}
C {lab_pin.sym} 640 330 0 1 {name=l23 lab=sa}
C {lab_pin.sym} 640 300 0 1 {name=l24 lab=vss}
T {p next to xa, so with p low sa never shares charge with
xa} 730 280 0 0 0.2 0.2 {}
C {nfet.sym} 1140 300 0 0 {name=NNA3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 270 0 1 {name=l25 lab=sa}
C {lab_pin.sym} 1120 300 0 0 {name=l26 lab=modout}
C {lab_pin.sym} 1160 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1160 300 0 1 {name=l28 lab=vss}
T {2 fins, as NPA1} 1250 280 0 0 0.2 0.2 {}
C {pfet.sym} 1660 300 0 0 {name=NPA5 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 270 0 1 {name=l29 lab=ya}
C {lab_pin.sym} 1640 300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1680 330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1680 300 0 1 {name=l32 lab=vdd}
T {2 fins, as NPA1} 1770 280 0 0 0.2 0.2 {}
C {nfet.sym} 100 560 0 0 {name=NNA4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 530 0 1 {name=l33 lab=ya}
C {lab_pin.sym} 80 560 0 0 {name=l34 lab=xa}
C {lab_pin.sym} 120 590 0 1 {name=l35 lab=foot}
C {lab_pin.sym} 120 560 0 1 {name=l36 lab=vss}
T {2 fins, as NPA1} 210 540 0 0 0.2 0.2 {}
C {nfet.sym} 620 560 0 0 {name=NNF model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 640 530 0 1 {name=l37 lab=foot}
C {lab_pin.sym} 600 560 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 640 590 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 640 560 0 1 {name=l40 lab=vss}
T {footer shared by both second stages, 3 fins for two
stacks} 730 540 0 0 0.2 0.2 {}
C {pfet.sym} 1140 560 0 0 {name=NPA6 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 530 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1120 560 0 0 {name=l42 lab=ya}
C {lab_pin.sym} 1160 590 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1160 560 0 1 {name=l44 lab=vdd}
T {drives the clock of the next cell} 1250 540 0 0 0.2 0.2 {}
C {nfet.sym} 1660 560 0 0 {name=NNA5 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 530 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1640 560 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1680 590 0 1 {name=l47 lab=ta}
C {lab_pin.sym} 1680 560 0 1 {name=l48 lab=vss}
T {clock next to out, so out holds while clk is low} 1770 540 0 0 0.2 0.2 {}
C {nfet.sym} 100 820 0 0 {name=NNA6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 790 0 1 {name=l49 lab=ta}
C {lab_pin.sym} 80 820 0 0 {name=l50 lab=ya}
C {lab_pin.sym} 120 850 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 820 0 1 {name=l52 lab=vss}
T {2 fins, as NPA1} 210 800 0 0 0.2 0.2 {}
C {pfet.sym} 620 820 0 0 {name=NPM1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 790 0 1 {name=l53 lab=hm1}
C {lab_pin.sym} 600 820 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 640 850 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 640 820 0 1 {name=l56 lab=vdd}
T {xa is the complement of out except in the swallow cycle} 730 800 0 0 0.2 0.2 {}
C {pfet.sym} 1140 820 0 0 {name=NPM2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 790 0 1 {name=l57 lab=hm2}
C {lab_pin.sym} 1120 820 0 0 {name=l58 lab=modout}
C {lab_pin.sym} 1160 850 0 1 {name=l59 lab=hm1}
C {lab_pin.sym} 1160 820 0 1 {name=l60 lab=vdd}
T {modout clears xm in the swallow cycle} 1250 800 0 0 0.2 0.2 {}
C {pfet.sym} 1660 820 0 0 {name=NPM3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 790 0 1 {name=l61 lab=xm}
C {lab_pin.sym} 1640 820 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1680 850 0 1 {name=l63 lab=hm2}
C {lab_pin.sym} 1680 820 0 1 {name=l64 lab=vdd}
T {2 fins, as NPA1} 1770 800 0 0 0.2 0.2 {}
C {nfet.sym} 100 1080 0 0 {name=NNM1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1050 0 1 {name=l65 lab=xm}
C {lab_pin.sym} 80 1080 0 0 {name=l66 lab=xa}
C {lab_pin.sym} 120 1110 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 1080 0 1 {name=l68 lab=vss}
T {2 fins, as NPA1} 210 1060 0 0 0.2 0.2 {}
C {nfet.sym} 620 1080 0 0 {name=NNM2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 1050 0 1 {name=l69 lab=xm}
C {lab_pin.sym} 600 1080 0 0 {name=l70 lab=modout}
C {lab_pin.sym} 640 1110 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 640 1080 0 1 {name=l72 lab=vss}
T {2 fins, as NPA1} 730 1060 0 0 0.2 0.2 {}
C {pfet.sym} 1140 1080 0 0 {name=NPM4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 1050 0 1 {name=l73 lab=ym}
C {lab_pin.sym} 1120 1080 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 1160 1110 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1160 1080 0 1 {name=l76 lab=vdd}
T {2 fins, as NPA1} 1250 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1660 1080 0 0 {name=NNM3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 1050 0 1 {name=l77 lab=ym}
C {lab_pin.sym} 1640 1080 0 0 {name=l78 lab=xm}
C {lab_pin.sym} 1680 1110 0 1 {name=l79 lab=sm}
C {lab_pin.sym} 1680 1080 0 1 {name=l80 lab=vss}
T {sampled xm on top} 1770 1060 0 0 0.2 0.2 {}
C {nfet.sym} 100 1340 0 0 {name=NNM4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1310 0 1 {name=l81 lab=sm}
C {lab_pin.sym} 80 1340 0 0 {name=l82 lab=modin}
C {lab_pin.sym} 120 1370 0 1 {name=l83 lab=foot}
C {lab_pin.sym} 120 1340 0 1 {name=l84 lab=vss}
T {modin below xm, it only moves while xm is low} 210 1320 0 0 0.2 0.2 {}
C {pfet.sym} 620 1340 0 0 {name=NPM5 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 1310 0 1 {name=l85 lab=modout}
C {lab_pin.sym} 600 1340 0 0 {name=l86 lab=ym}
C {lab_pin.sym} 640 1370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 640 1340 0 1 {name=l88 lab=vdd}
T {2 fins, as NPA1} 730 1320 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1340 0 0 {name=NNM5 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 1310 0 1 {name=l89 lab=modout}
C {lab_pin.sym} 1120 1340 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1160 1370 0 1 {name=l91 lab=tm}
C {lab_pin.sym} 1160 1340 0 1 {name=l92 lab=vss}
T {2 fins, as NPA1} 1250 1320 0 0 0.2 0.2 {}
C {nfet.sym} 1660 1340 0 0 {name=NNM6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 1310 0 1 {name=l93 lab=tm}
C {lab_pin.sym} 1640 1340 0 0 {name=l94 lab=ym}
C {lab_pin.sym} 1680 1370 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1680 1340 0 1 {name=l96 lab=vss}
T {2 fins, as NPA1} 1770 1320 0 0 0.2 0.2 {}
C {code_shown.sym} 40 1600 0 0 {name=wires only_toplevel=false value="Cw_xa xa vss \{cwire*cscale\}
Cw_ha1 ha1 vss \{cwire*cscale\}
Cw_ha2 ha2 vss \{cwire*cscale\}
Cw_sa sa vss \{cwire*cscale\}
Cw_ya ya vss \{cwire*cscale\}
Cw_foot foot vss \{cwire*cscale\}
Cw_ta ta vss \{cwire*cscale\}
Cw_out out vss \{cwire*cscale\}
Cw_hm1 hm1 vss \{cwire*cscale\}
Cw_hm2 hm2 vss \{cwire*cscale\}
Cw_xm xm vss \{cwire*cscale\}
Cw_ym ym vss \{cwire*cscale\}
Cw_sm sm vss \{cwire*cscale\}
Cw_tm tm vss \{cwire*cscale\}
Cw_modout modout vss \{cwire*cscale\}"}
