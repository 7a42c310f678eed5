v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 cell with reset} -400 -220 0 0 0.5 0.5 {}
T {flop A, first stage: xa = not(out or modout and p)} -20 -140 0 0 0.3 0.3 {}
T {flop A, second and third stage} 1480 -140 0 0 0.3 0.3 {}
T {flop M, first stage: xm = not(xa or modout)} -20 760 0 0 0.3 0.3 {}
T {flop M, second and third stage} 980 760 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p1 lab=p}
C {ipin.sym} -400 80 0 0 {name=p2 lab=modin}
C {opin.sym} -400 120 0 0 {name=p3 lab=modout}
C {opin.sym} -400 160 0 0 {name=p4 lab=out}
C {ipin.sym} -400 200 0 0 {name=p5 lab=rst}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}

C {pfet.sym} 0 0 2 1 {name=NPA1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {2 fins in every device of the toggle path,
cell 0 runs at the top of the search} 120 -20 0 0 0.2 0.2 {}
N 20 30 20 60 {lab=ha1}
N 20 60 520 60 {lab=ha1}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=ha1}
N 20 60 20 130 {lab=ha1}
C {pfet.sym} 0 160 2 1 {name=NPA2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=modout}
C {lab_pin.sym} 20 160 0 1 {name=l6 lab=vdd}
T {2 fins, as NPA1} 120 140 0 0 0.2 0.2 {}
N 520 60 520 90 {lab=ha1}
C {pfet.sym} 500 120 2 1 {name=Nrst_ap model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 480 120 0 0 {name=l7 lab=rst}
C {lab_pin.sym} 520 120 0 1 {name=l8 lab=vdd}
T {reset opens the p branch, 3 fins with
NPA3 so that four in series still charge xa
within half a period when p is low} 620 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 150 0 1 {name=l9 lab=hr}
N 520 150 520 190 {lab=hr}
C {pfet.sym} 500 220 2 1 {name=NPA3 model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 480 220 0 0 {name=l10 lab=p}
C {lab_pin.sym} 520 220 0 1 {name=l11 lab=vdd}
T {3 fins, as Nrst_ap} 620 200 0 0 0.2 0.2 {}
N 20 190 20 290 {lab=ha2}
N 520 250 520 290 {lab=ha2}
N 20 290 520 290 {lab=ha2}
C {lab_pin.sym} 20 290 0 0 {name=l12 lab=ha2}
N 20 290 20 330 {lab=ha2}
C {pfet.sym} 0 360 2 1 {name=NPA4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 20 360 0 1 {name=l14 lab=vdd}
T {clock header next to xa, so xa never
rises while clk is high} 120 340 0 0 0.2 0.2 {}
N 20 390 20 440 {lab=xa}
N 20 440 520 440 {lab=xa}
N 520 440 1020 440 {lab=xa}
C {lab_pin.sym} 20 440 0 0 {name=l15 lab=xa}
N 20 440 20 490 {lab=xa}
C {nfet.sym} 0 520 0 0 {name=NNA1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 520 0 0 {name=l16 lab=out}
C {lab_pin.sym} 20 520 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l18 lab=vss}
T {2 fins, as NPA1} 120 500 0 0 0.2 0.2 {}
N 520 440 520 490 {lab=xa}
C {nfet.sym} 500 520 0 0 {name=NNA2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 480 520 0 0 {name=l19 lab=p}
C {lab_pin.sym} 520 520 0 1 {name=l20 lab=vss}
T {p next to xa, so with p low sa never
shares charge with xa} 620 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 550 0 1 {name=l21 lab=sa}
N 520 550 520 590 {lab=sa}
C {nfet.sym} 500 620 0 0 {name=NNA3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 480 620 0 0 {name=l22 lab=modout}
C {lab_pin.sym} 520 620 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 650 0 1 {name=l24 lab=vss}
T {2 fins, as NPA1} 620 600 0 0 0.2 0.2 {}
N 1020 440 1020 490 {lab=xa}
C {nfet.sym} 1000 520 0 0 {name=Nrst_an model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 980 520 0 0 {name=l25 lab=rst}
C {lab_pin.sym} 1020 520 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1020 550 0 1 {name=l27 lab=vss}
T {holds xa low in reset, 1 fin
since the pull-up is open} 1120 500 0 0 0.2 0.2 {}

C {pfet.sym} 1500 0 2 1 {name=NPA5 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1520 -30 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 1520 0 0 1 {name=l30 lab=vdd}
T {2 fins, as NPA1} 1620 -20 0 0 0.2 0.2 {}
N 1520 30 1520 80 {lab=ya}
C {lab_pin.sym} 1520 80 0 0 {name=l31 lab=ya}
N 1520 80 1520 130 {lab=ya}
C {nfet.sym} 1500 160 0 0 {name=NNA4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1480 160 0 0 {name=l32 lab=xa}
C {lab_pin.sym} 1520 160 0 1 {name=l33 lab=vss}
T {2 fins, as NPA1} 1620 140 0 0 0.2 0.2 {}
N 1520 190 1520 240 {lab=foot}
C {lab_pin.sym} 1520 240 0 0 {name=l34 lab=foot}
N 1520 240 1520 290 {lab=foot}
C {nfet.sym} 1500 320 0 0 {name=NNF model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1480 320 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 1520 320 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1520 350 0 1 {name=l37 lab=vss}
T {footer shared by both second stages,
3 fins for two stacks} 1620 300 0 0 0.2 0.2 {}

C {pfet.sym} 2000 0 2 1 {name=NPA6 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l39 lab=ya}
C {lab_pin.sym} 2020 0 0 1 {name=l40 lab=vdd}
T {drives the clock of the next cell} 2120 -20 0 0 0.2 0.2 {}
N 2020 30 2020 80 {lab=out}
N 2020 80 2520 80 {lab=out}
C {lab_pin.sym} 2020 80 0 0 {name=l41 lab=out}
N 2020 80 2020 130 {lab=out}
C {nfet.sym} 2000 160 0 0 {name=NNA5 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1980 160 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 2020 160 0 1 {name=l43 lab=vss}
T {clock next to out, so out holds
while clk is low} 2120 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 190 0 1 {name=l44 lab=ta}
N 2020 190 2020 230 {lab=ta}
C {nfet.sym} 2000 260 0 0 {name=NNA6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1980 260 0 0 {name=l45 lab=ya}
C {lab_pin.sym} 2020 260 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2020 290 0 1 {name=l47 lab=vss}
T {2 fins, as NPA1} 2120 240 0 0 0.2 0.2 {}
N 2520 80 2520 130 {lab=out}
C {nfet.sym} 2500 160 0 0 {name=Nrst_out model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2480 160 0 0 {name=l48 lab=rst}
C {lab_pin.sym} 2520 160 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2520 190 0 1 {name=l50 lab=vss}
T {holds out low while the clock of
this cell is stopped, 1 fin} 2620 140 0 0 0.2 0.2 {}

C {pfet.sym} 0 900 2 1 {name=NPM1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 870 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l52 lab=xa}
C {lab_pin.sym} 20 900 0 1 {name=l53 lab=vdd}
T {xa is the complement of out except
in the swallow cycle} 120 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l54 lab=hm1}
N 20 930 20 970 {lab=hm1}
C {pfet.sym} 0 1000 2 1 {name=NPM2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 1000 0 0 {name=l55 lab=modout}
C {lab_pin.sym} 20 1000 0 1 {name=l56 lab=vdd}
T {modout clears xm in the swallow cycle} 120 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1030 0 0 {name=l57 lab=hm2}
N 20 1030 20 1070 {lab=hm2}
C {pfet.sym} 0 1100 2 1 {name=NPM3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 1100 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 20 1100 0 1 {name=l59 lab=vdd}
T {2 fins, as NPA1} 120 1080 0 0 0.2 0.2 {}
N 20 1130 20 1180 {lab=xm}
N 20 1180 520 1180 {lab=xm}
C {lab_pin.sym} 20 1180 0 0 {name=l60 lab=xm}
N 20 1180 20 1230 {lab=xm}
C {nfet.sym} 0 1260 0 0 {name=NNM1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 1260 0 0 {name=l61 lab=xa}
C {lab_pin.sym} 20 1260 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 1290 0 1 {name=l63 lab=vss}
T {2 fins, as NPA1} 120 1240 0 0 0.2 0.2 {}
N 520 1180 520 1230 {lab=xm}
C {nfet.sym} 500 1260 0 0 {name=NNM2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 480 1260 0 0 {name=l64 lab=modout}
C {lab_pin.sym} 520 1260 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 520 1290 0 1 {name=l66 lab=vss}
T {2 fins, as NPA1} 620 1240 0 0 0.2 0.2 {}

C {pfet.sym} 1500 900 2 1 {name=Nrst_mp model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1520 870 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l68 lab=rst}
C {lab_pin.sym} 1520 900 0 1 {name=l69 lab=vdd}
T {stops the precharge of ym in reset,
3 fins so that the two-high header
precharges as fast as one} 1620 880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 930 0 1 {name=l70 lab=hp}
N 1520 930 1520 970 {lab=hp}
C {pfet.sym} 1500 1000 2 1 {name=NPM4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1480 1000 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 1520 1000 0 1 {name=l72 lab=vdd}
T {clock header next to ym} 1620 980 0 0 0.2 0.2 {}
N 1520 1030 1520 1080 {lab=ym}
N 1020 1080 1520 1080 {lab=ym}
C {lab_pin.sym} 1520 1080 0 1 {name=l73 lab=ym}
N 1520 1080 1520 1130 {lab=ym}
C {nfet.sym} 1500 1160 0 0 {name=NNM3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1480 1160 0 0 {name=l74 lab=xm}
C {lab_pin.sym} 1520 1160 0 1 {name=l75 lab=vss}
T {sampled xm on top} 1620 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1190 0 1 {name=l76 lab=sm}
N 1520 1190 1520 1230 {lab=sm}
C {nfet.sym} 1500 1260 0 0 {name=NNM4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1480 1260 0 0 {name=l77 lab=modin}
C {lab_pin.sym} 1520 1260 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1520 1290 0 1 {name=l79 lab=foot}
T {modin below xm, it only moves
while xm is low} 1620 1240 0 0 0.2 0.2 {}
N 1020 1080 1020 1130 {lab=ym}
C {nfet.sym} 1000 1160 0 0 {name=Nrst_mn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 980 1160 0 0 {name=l80 lab=rst}
C {lab_pin.sym} 1020 1160 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1020 1190 0 1 {name=l82 lab=vss}
T {holds ym low in reset, so modout
is driven high, 1 fin} 1100 1220 0 0 0.2 0.2 {}

C {pfet.sym} 2000 900 2 1 {name=NPM5 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 870 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l84 lab=ym}
C {lab_pin.sym} 2020 900 0 1 {name=l85 lab=vdd}
T {2 fins, as NPA1} 2120 880 0 0 0.2 0.2 {}
N 2020 930 2020 980 {lab=modout}
C {lab_pin.sym} 2020 980 0 1 {name=l86 lab=modout}
N 2020 980 2020 1030 {lab=modout}
C {nfet.sym} 2000 1060 0 0 {name=NNM5 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1980 1060 0 0 {name=l87 lab=clk}
C {lab_pin.sym} 2020 1060 0 1 {name=l88 lab=vss}
T {2 fins, as NPA1} 2120 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1090 0 1 {name=l89 lab=tm}
N 2020 1090 2020 1130 {lab=tm}
C {nfet.sym} 2000 1160 0 0 {name=NNM6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1980 1160 0 0 {name=l90 lab=ym}
C {lab_pin.sym} 2020 1160 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2020 1190 0 1 {name=l92 lab=vss}
T {2 fins, as NPA1} 2120 1140 0 0 0.2 0.2 {}

C {code_shown.sym} 0 1440 0 0 {name=wires only_toplevel=false value="Cw_xa xa vss \{cwire*max(cscale,1)\}
Cw_ha1 ha1 vss \{cwire*max(cscale,1)\}
Cw_ha2 ha2 vss \{cwire*max(cscale,1)\}
Cw_hr hr vss \{cwire*max(cscale,1)\}
Cw_sa sa vss \{cwire*max(cscale,1)\}
Cw_ya ya vss \{cwire*max(cscale,1)\}
Cw_foot foot vss \{cwire*max(cscale,1)\}
Cw_ta ta vss \{cwire*max(cscale,1)\}
Cw_out out vss \{cwire*max(cscale,1)\}
Cw_hm1 hm1 vss \{cwire*max(cscale,1)\}
Cw_hm2 hm2 vss \{cwire*max(cscale,1)\}
Cw_xm xm vss \{cwire*max(cscale,1)\}
Cw_hp hp vss \{cwire*max(cscale,1)\}
Cw_ym ym vss \{cwire*max(cscale,1)\}
Cw_sm sm vss \{cwire*max(cscale,1)\}
Cw_tm tm vss \{cwire*max(cscale,1)\}
Cw_modout modout vss \{cwire*max(cscale,1)\}"}
