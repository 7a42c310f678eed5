v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

T {TSPC 2/3 cell, Vaucher style} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 40 -160 0 0 {name=p0 lab=clk}
C {ipin.sym} 160 -160 0 0 {name=p1 lab=p}
C {ipin.sym} 280 -160 0 0 {name=p2 lab=modin}
C {opin.sym} 400 -160 0 0 {name=p3 lab=modout}
C {opin.sym} 520 -160 0 0 {name=p4 lab=out}
C {iopin.sym} 640 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 760 -160 0 0 {name=p6 lab=vss}
C {pfet.sym} 100 40 0 0 {name=NPA1 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=ha1}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=out}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {2 fins everywhere, the first cell toggles at 6.3 GHz at ss} 190 20 0 0 0.2 0.2 {}
C {pfet.sym} 620 40 0 0 {name=NPA2 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=ha2}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=modout}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=ha1}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vdd}
C {pfet.sym} 1140 40 0 0 {name=NPA3 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=ha2}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=p}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=ha1}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vdd}
T {p low keeps the pull-up on through a swallow} 1230 20 0 0 0.2 0.2 {}
C {pfet.sym} 1660 40 0 0 {name=NPA4 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=xa}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=ha2}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vdd}
T {header next to xa, so xa never rises while clk is high} 1750 20 0 0 0.2 0.2 {}
C {nfet.sym} 100 240 0 0 {name=NNA1 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 210 0 1 {name=l17 lab=xa}
C {lab_pin.sym} 80 240 0 0 {name=l18 lab=out}
C {lab_pin.sym} 120 270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 240 0 1 {name=l20 lab=vss}
C {nfet.sym} 620 240 0 0 {name=NNA2 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 640 210 0 1 {name=l21 lab=xa}
C {lab_pin.sym} 600 240 0 0 {name=l22 lab=p}
C {lab_pin.sym} 640 270 0 1 {name=l23 lab=sa}
C {lab_pin.sym} 640 240 0 1 {name=l24 lab=vss}
T {p next to xa, so with p low sa never shares charge with xa} 710 220 0 0 0.2 0.2 {}
C {nfet.sym} 1140 240 0 0 {name=NNA3 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1160 210 0 1 {name=l25 lab=sa}
C {lab_pin.sym} 1120 240 0 0 {name=l26 lab=modout}
C {lab_pin.sym} 1160 270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1160 240 0 1 {name=l28 lab=vss}
C {pfet.sym} 1660 240 0 0 {name=NPA5 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1680 210 0 1 {name=l29 lab=ya}
C {lab_pin.sym} 1640 240 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1680 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1680 240 0 1 {name=l32 lab=vdd}
C {nfet.sym} 100 440 0 0 {name=NNA4 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 410 0 1 {name=l33 lab=ya}
C {lab_pin.sym} 80 440 0 0 {name=l34 lab=xa}
C {lab_pin.sym} 120 470 0 1 {name=l35 lab=foot}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=vss}
C {nfet.sym} 620 440 0 0 {name=NNF model=nmos_lvt l=21n nfin=3 spiceprefix=}
C {lab_pin.sym} 640 410 0 1 {name=l37 lab=foot}
C {lab_pin.sym} 600 440 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 640 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 640 440 0 1 {name=l40 lab=vss}
T {footer shared by both second stages, 3 fins for two stacks} 710 420 0 0 0.2 0.2 {}
C {pfet.sym} 1140 440 0 0 {name=NPA6 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1160 410 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1120 440 0 0 {name=l42 lab=ya}
C {lab_pin.sym} 1160 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1160 440 0 1 {name=l44 lab=vdd}
T {drives the clock of the next cell} 1230 420 0 0 0.2 0.2 {}
C {nfet.sym} 1660 440 0 0 {name=NNA5 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1680 410 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1640 440 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1680 470 0 1 {name=l47 lab=ta}
C {lab_pin.sym} 1680 440 0 1 {name=l48 lab=vss}
T {clock next to out, so out holds while clk is low} 1750 420 0 0 0.2 0.2 {}
C {nfet.sym} 100 640 0 0 {name=NNA6 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 610 0 1 {name=l49 lab=ta}
C {lab_pin.sym} 80 640 0 0 {name=l50 lab=ya}
C {lab_pin.sym} 120 670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 640 0 1 {name=l52 lab=vss}
C {pfet.sym} 620 640 0 0 {name=NPM1 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 640 610 0 1 {name=l53 lab=hm1}
C {lab_pin.sym} 600 640 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 640 670 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 640 640 0 1 {name=l56 lab=vdd}
T {xa is the complement of out except in the swallow cycle} 710 620 0 0 0.2 0.2 {}
C {pfet.sym} 1140 640 0 0 {name=NPM2 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1160 610 0 1 {name=l57 lab=hm2}
C {lab_pin.sym} 1120 640 0 0 {name=l58 lab=modout}
C {lab_pin.sym} 1160 670 0 1 {name=l59 lab=hm1}
C {lab_pin.sym} 1160 640 0 1 {name=l60 lab=vdd}
T {modout clears xm in the swallow cycle} 1230 620 0 0 0.2 0.2 {}
C {pfet.sym} 1660 640 0 0 {name=NPM3 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1680 610 0 1 {name=l61 lab=xm}
C {lab_pin.sym} 1640 640 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1680 670 0 1 {name=l63 lab=hm2}
C {lab_pin.sym} 1680 640 0 1 {name=l64 lab=vdd}
C {nfet.sym} 100 840 0 0 {name=NNM1 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 810 0 1 {name=l65 lab=xm}
C {lab_pin.sym} 80 840 0 0 {name=l66 lab=xa}
C {lab_pin.sym} 120 870 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 840 0 1 {name=l68 lab=vss}
C {nfet.sym} 620 840 0 0 {name=NNM2 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 640 810 0 1 {name=l69 lab=xm}
C {lab_pin.sym} 600 840 0 0 {name=l70 lab=modout}
C {lab_pin.sym} 640 870 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 640 840 0 1 {name=l72 lab=vss}
C {pfet.sym} 1140 840 0 0 {name=NPM4 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1160 810 0 1 {name=l73 lab=ym}
C {lab_pin.sym} 1120 840 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 1160 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1160 840 0 1 {name=l76 lab=vdd}
C {nfet.sym} 1660 840 0 0 {name=NNM3 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1680 810 0 1 {name=l77 lab=ym}
C {lab_pin.sym} 1640 840 0 0 {name=l78 lab=xm}
C {lab_pin.sym} 1680 870 0 1 {name=l79 lab=sm}
C {lab_pin.sym} 1680 840 0 1 {name=l80 lab=vss}
T {sampled xm on top} 1750 820 0 0 0.2 0.2 {}
C {nfet.sym} 100 1040 0 0 {name=NNM4 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 120 1010 0 1 {name=l81 lab=sm}
C {lab_pin.sym} 80 1040 0 0 {name=l82 lab=modin}
C {lab_pin.sym} 120 1070 0 1 {name=l83 lab=foot}
C {lab_pin.sym} 120 1040 0 1 {name=l84 lab=vss}
T {modin below xm, it only moves while xm is low} 190 1020 0 0 0.2 0.2 {}
C {pfet.sym} 620 1040 0 0 {name=NPM5 model=pmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 640 1010 0 1 {name=l85 lab=modout}
C {lab_pin.sym} 600 1040 0 0 {name=l86 lab=ym}
C {lab_pin.sym} 640 1070 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 640 1040 0 1 {name=l88 lab=vdd}
C {nfet.sym} 1140 1040 0 0 {name=NNM5 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1160 1010 0 1 {name=l89 lab=modout}
C {lab_pin.sym} 1120 1040 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1160 1070 0 1 {name=l91 lab=tm}
C {lab_pin.sym} 1160 1040 0 1 {name=l92 lab=vss}
C {nfet.sym} 1660 1040 0 0 {name=NNM6 model=nmos_lvt l=21n nfin=2 spiceprefix=}
C {lab_pin.sym} 1680 1010 0 1 {name=l93 lab=tm}
C {lab_pin.sym} 1640 1040 0 0 {name=l94 lab=ym}
C {lab_pin.sym} 1680 1070 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1680 1040 0 1 {name=l96 lab=vss}
C {code_shown.sym} 40 1280 0 0 {name=wires only_toplevel=false value="Cw_xa xa vss \{cwire*cscale\}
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
