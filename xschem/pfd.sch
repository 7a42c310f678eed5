v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state PFD with a delayed reset and a hold input} -400 -220 0 0 0.5 0.5 {}
T {reference half} -20 -140 0 0 0.3 0.3 {}
T {feedback half} -20 660 0 0 0.3 0.3 {}
T {reset path: both = up and dn, clear = both or rst, delayed} 1580 -140 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p1 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p2 lab=rst}
C {opin.sym} -400 120 0 0 {name=p3 lab=up}
C {opin.sym} -400 160 0 0 {name=p4 lab=dn}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}

C {pfet.sym} 0 0 2 1 {name=Nref_arm model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clear}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {no precharge during a clear, so a late
clear cannot fight the pull-down} 120 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=ref_arm}
N 20 30 20 70 {lab=ref_arm}
C {pfet.sym} 0 100 2 1 {name=Nref_pre model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=vdd}
T {rearms while the clock is low} 120 80 0 0 0.2 0.2 {}
N 20 130 20 180 {lab=ref_pre}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=ref_pre}
N 20 180 20 230 {lab=ref_pre}
C {nfet.sym} 0 260 0 0 {name=Nref_rst model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 260 0 0 {name=l8 lab=clear}
C {lab_pin.sym} 20 260 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=vss}
T {pulls the armed node down, two fins
so the clear is quick} 120 240 0 0 0.2 0.2 {}

C {pfet.sym} 500 100 2 1 {name=Nref_clear model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 520 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l12 lab=ref_pre}
C {lab_pin.sym} 520 100 0 1 {name=l13 lab=vdd}
T {clears the output} 620 80 0 0 0.2 0.2 {}
N 520 130 520 180 {lab=upb}
C {lab_pin.sym} 520 180 0 1 {name=l14 lab=upb}
N 520 180 520 230 {lab=upb}
C {nfet.sym} 500 260 0 0 {name=Nref_set model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 480 260 0 0 {name=l15 lab=ref_pre}
C {lab_pin.sym} 520 260 0 1 {name=l16 lab=vss}
T {two-high stack sets the output
on the clock edge} 620 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 290 0 1 {name=l17 lab=ref_mid}
N 520 290 520 330 {lab=ref_mid}
C {nfet.sym} 500 360 0 0 {name=Nref_clk model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 480 360 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 520 360 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 390 0 1 {name=l20 lab=vss}
T {the output then floats while
the clock is low} 620 340 0 0 0.2 0.2 {}

C {pfet.sym} 1000 100 2 1 {name=Nref_drvp model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1020 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 100 0 1 {name=l22 lab=vdd}
T {drives the pump switch and
the sampling flop} 1120 80 0 0 0.2 0.2 {}
N 980 100 960 100 {lab=upb}
N 960 100 960 180 {lab=upb}
N 960 180 960 260 {lab=upb}
N 960 260 980 260 {lab=upb}
C {lab_pin.sym} 960 180 0 0 {name=l23 lab=upb}
N 1020 130 1020 180 {lab=up}
C {lab_pin.sym} 1020 180 0 1 {name=l24 lab=up}
N 1020 180 1020 230 {lab=up}
C {nfet.sym} 1000 260 0 0 {name=Nref_drvn model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1020 260 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1020 290 0 1 {name=l26 lab=vss}
T {six fins, the pump switch
gate is the load} 1120 240 0 0 0.2 0.2 {}

C {pfet.sym} 0 800 2 1 {name=Nfb_arm model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l28 lab=clear}
C {lab_pin.sym} 20 800 0 1 {name=l29 lab=vdd}
T {as Nref_arm} 120 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 830 0 0 {name=l30 lab=fb_arm}
N 20 830 20 870 {lab=fb_arm}
C {pfet.sym} 0 900 2 1 {name=Nfb_pre model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 900 0 0 {name=l31 lab=fb}
C {lab_pin.sym} 20 900 0 1 {name=l32 lab=vdd}
T {rearms while the clock is low} 120 880 0 0 0.2 0.2 {}
N 20 930 20 980 {lab=fb_pre}
C {lab_pin.sym} 20 980 0 0 {name=l33 lab=fb_pre}
N 20 980 20 1030 {lab=fb_pre}
C {nfet.sym} 0 1060 0 0 {name=Nfb_rst model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 1060 0 0 {name=l34 lab=clear}
C {lab_pin.sym} 20 1060 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1090 0 1 {name=l36 lab=vss}
T {as Nref_rst} 120 1040 0 0 0.2 0.2 {}

C {pfet.sym} 500 900 2 1 {name=Nfb_clear model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 520 870 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 480 900 0 0 {name=l38 lab=fb_pre}
C {lab_pin.sym} 520 900 0 1 {name=l39 lab=vdd}
T {clears the output} 620 880 0 0 0.2 0.2 {}
N 520 930 520 980 {lab=dnb}
C {lab_pin.sym} 520 980 0 1 {name=l40 lab=dnb}
N 520 980 520 1030 {lab=dnb}
C {nfet.sym} 500 1060 0 0 {name=Nfb_set model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 480 1060 0 0 {name=l41 lab=fb_pre}
C {lab_pin.sym} 520 1060 0 1 {name=l42 lab=vss}
T {as Nref_set} 620 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1090 0 1 {name=l43 lab=fb_mid}
N 520 1090 520 1130 {lab=fb_mid}
C {nfet.sym} 500 1160 0 0 {name=Nfb_clk model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 480 1160 0 0 {name=l44 lab=fb}
C {lab_pin.sym} 520 1160 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 520 1190 0 1 {name=l46 lab=vss}
T {as Nref_clk} 620 1140 0 0 0.2 0.2 {}

C {pfet.sym} 1000 900 2 1 {name=Nfb_drvp model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1020 870 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 900 0 1 {name=l48 lab=vdd}
T {drives the 40-fin pump switch
and the flop clock} 1120 880 0 0 0.2 0.2 {}
N 980 900 960 900 {lab=dnb}
N 960 900 960 980 {lab=dnb}
N 960 980 960 1060 {lab=dnb}
N 960 1060 980 1060 {lab=dnb}
C {lab_pin.sym} 960 980 0 0 {name=l49 lab=dnb}
N 1020 930 1020 980 {lab=dn}
C {lab_pin.sym} 1020 980 0 1 {name=l50 lab=dn}
N 1020 980 1020 1030 {lab=dn}
C {nfet.sym} 1000 1060 0 0 {name=Nfb_drvn model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1020 1060 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 1090 0 1 {name=l52 lab=vss}
T {six fins, the pump switch
gate is the load} 1120 1040 0 0 0.2 0.2 {}

C {pfet.sym} 1600 0 2 1 {name=Nnor_pa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l54 lab=upb}
C {lab_pin.sym} 1620 0 0 1 {name=l55 lab=vdd}
T {NOR of the two inverted outputs,
two fins for the series pair} 1720 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 30 0 0 {name=l56 lab=nor_mid}
N 1620 30 1620 70 {lab=nor_mid}
C {pfet.sym} 1600 100 2 1 {name=Nnor_pb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 100 0 0 {name=l57 lab=dnb}
C {lab_pin.sym} 1620 100 0 1 {name=l58 lab=vdd}
T {two fins, series pair} 1720 80 0 0 0.2 0.2 {}
N 1620 130 1620 180 {lab=both}
N 1620 180 2120 180 {lab=both}
C {lab_pin.sym} 1620 180 0 0 {name=l59 lab=both}
N 1620 180 1620 230 {lab=both}
C {nfet.sym} 1600 260 0 0 {name=Nnor_na model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 260 0 0 {name=l60 lab=upb}
C {lab_pin.sym} 1620 260 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1620 290 0 1 {name=l62 lab=vss}
T {one fin, only the rise
of both is timed} 1720 240 0 0 0.2 0.2 {}
N 2120 180 2120 230 {lab=both}
C {nfet.sym} 2100 260 0 0 {name=Nnor_nb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2080 260 0 0 {name=l63 lab=dnb}
C {lab_pin.sym} 2120 260 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2120 290 0 1 {name=l65 lab=vss}
T {one fin, as its pair} 2220 240 0 0 0.2 0.2 {}

C {pfet.sym} 1600 500 2 1 {name=Nhold_p model=pmos_rvt l=84n nfin=1}
C {lab_pin.sym} 1620 470 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1580 500 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 1620 500 0 1 {name=l68 lab=vdd}
T {rst joins both in a NOR, so rst high holds
clear high, both flops empty and up, dn low.
Same device as Ndelay_ap, so the clear is
released no faster than before} 1720 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 530 0 0 {name=l69 lab=hold_mid}
N 1620 530 1620 570 {lab=hold_mid}
C {pfet.sym} 1600 600 2 1 {name=Ndelay_ap model=pmos_rvt l=84n nfin=1}
C {lab_pin.sym} 1580 600 0 0 {name=l70 lab=both}
C {lab_pin.sym} 1620 600 0 1 {name=l71 lab=vdd}
T {regular threshold at four times minimum
length, to stretch the reset against
the dead zone} 1720 580 0 0 0.2 0.2 {}
N 1620 630 1620 680 {lab=both_b}
N 1620 680 2120 680 {lab=both_b}
C {lab_pin.sym} 1620 680 0 0 {name=l72 lab=both_b}
N 1620 680 1620 730 {lab=both_b}
C {nfet.sym} 1600 760 0 0 {name=Ndelay_an model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 1580 760 0 0 {name=l73 lab=both}
C {lab_pin.sym} 1620 760 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1620 790 0 1 {name=l75 lab=vss}
T {as Ndelay_ap, this edge
sets the pulse width} 1720 740 0 0 0.2 0.2 {}
N 2120 680 2120 730 {lab=both_b}
C {nfet.sym} 2100 760 0 0 {name=Nhold_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2080 760 0 0 {name=l76 lab=rst}
C {lab_pin.sym} 2120 760 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2120 790 0 1 {name=l78 lab=vss}
T {one fin, minimum length to add
little to both_b} 2220 740 0 0 0.2 0.2 {}

C {pfet.sym} 2600 600 2 1 {name=Ndelay_bp model=pmos_rvt l=84n nfin=1}
C {lab_pin.sym} 2620 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2620 600 0 1 {name=l80 lab=vdd}
T {same as Ndelay_ap, drives
the four clear devices} 2720 580 0 0 0.2 0.2 {}
N 2580 600 2560 600 {lab=both_b}
N 2560 600 2560 680 {lab=both_b}
N 2560 680 2560 760 {lab=both_b}
N 2560 760 2580 760 {lab=both_b}
C {lab_pin.sym} 2560 680 0 0 {name=l81 lab=both_b}
N 2620 630 2620 680 {lab=clear}
C {lab_pin.sym} 2620 680 0 1 {name=l82 lab=clear}
N 2620 680 2620 730 {lab=clear}
C {nfet.sym} 2600 760 0 0 {name=Ndelay_bn model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 2620 760 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2620 790 0 1 {name=l84 lab=vss}
T {as Ndelay_bp} 2720 740 0 0 0.2 0.2 {}

C {code_shown.sym} 0 1340 0 0 {name=wires only_toplevel=false value="Cw_ref_arm ref_arm vss \{cwire*max(cscale,1)\}
Cw_fb_arm fb_arm vss \{cwire*max(cscale,1)\}
Cw_ref_pre ref_pre vss \{cwire*max(cscale,1)\}
Cw_fb_pre fb_pre vss \{cwire*max(cscale,1)\}
Cw_upb upb vss \{cwire*max(cscale,1)\}
Cw_dnb dnb vss \{cwire*max(cscale,1)\}
Cw_ref_mid ref_mid vss \{cwire*max(cscale,1)\}
Cw_fb_mid fb_mid vss \{cwire*max(cscale,1)\}
Cw_up up vss \{cwire*max(cscale,1)\}
Cw_dn dn vss \{cwire*max(cscale,1)\}
Cw_nor_mid nor_mid vss \{cwire*max(cscale,1)\}
Cw_both both vss \{cwire*max(cscale,1)\}
Cw_hold_mid hold_mid vss \{cwire*max(cscale,1)\}
Cw_both_b both_b vss \{cwire*max(cscale,1)\}
Cw_clear clear vss \{cwire*max(cscale,1)\}"}
