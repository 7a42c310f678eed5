v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}

T {Tri-state PFD with a delayed reset
Drawn by xschem/draw.py from xschem/cells/pfd.py} -320 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=ref}
C {ipin.sym} -300 80 0 0 {name=p1 lab=fb}
C {opin.sym} -300 120 0 0 {name=p2 lab=up}
C {opin.sym} -300 160 0 0 {name=p3 lab=dn}
C {iopin.sym} -300 200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p5 lab=vss}
C {pfet.sym} 100 40 0 0 {name=Nref_arm model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=ref_arm}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {no precharge during reset, so a late reset cannot fight
the pull-down} 210 20 0 0 0.2 0.2 {}
C {pfet.sym} 620 40 0 0 {name=Nref_pre model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=ref_pre}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=ref_arm}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vdd}
T {rearms while the clock is low} 730 20 0 0 0.2 0.2 {}
C {nfet.sym} 1140 40 0 0 {name=Nref_rst model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=ref_pre}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vss}
T {pulls the armed node down, two fins so the reset is
quick} 1250 20 0 0 0.2 0.2 {}
C {pfet.sym} 1660 40 0 0 {name=Nref_clear model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=upb}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=ref_pre}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vdd}
T {clears the output on reset} 1770 20 0 0 0.2 0.2 {}
C {nfet.sym} 100 300 0 0 {name=Nref_set model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=upb}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=ref_pre}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=ref_mid}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=vss}
T {two-high stack sets the output on the clock edge} 210 280 0 0 0.2 0.2 {}
C {nfet.sym} 620 300 0 0 {name=Nref_clk model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 270 0 1 {name=l21 lab=ref_mid}
C {lab_pin.sym} 600 300 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 640 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l24 lab=vss}
T {the output then floats while the clock is low} 730 280 0 0 0.2 0.2 {}
C {pfet.sym} 1140 300 0 0 {name=Nref_drvp model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1160 270 0 1 {name=l25 lab=up}
C {lab_pin.sym} 1120 300 0 0 {name=l26 lab=upb}
C {lab_pin.sym} 1160 330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 300 0 1 {name=l28 lab=vdd}
T {drives the pump switch and the sampling flop} 1250 280 0 0 0.2 0.2 {}
C {nfet.sym} 1660 300 0 0 {name=Nref_drvn model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1680 270 0 1 {name=l29 lab=up}
C {lab_pin.sym} 1640 300 0 0 {name=l30 lab=upb}
C {lab_pin.sym} 1680 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1680 300 0 1 {name=l32 lab=vss}
T {six fins, the pump switch gate is the load} 1770 280 0 0 0.2 0.2 {}
C {pfet.sym} 100 560 0 0 {name=Nfb_arm model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 530 0 1 {name=l33 lab=fb_arm}
C {lab_pin.sym} 80 560 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 120 590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 120 560 0 1 {name=l36 lab=vdd}
T {no precharge during reset, so a late reset cannot fight
the pull-down} 210 540 0 0 0.2 0.2 {}
C {pfet.sym} 620 560 0 0 {name=Nfb_pre model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 530 0 1 {name=l37 lab=fb_pre}
C {lab_pin.sym} 600 560 0 0 {name=l38 lab=fb}
C {lab_pin.sym} 640 590 0 1 {name=l39 lab=fb_arm}
C {lab_pin.sym} 640 560 0 1 {name=l40 lab=vdd}
T {rearms while the clock is low} 730 540 0 0 0.2 0.2 {}
C {nfet.sym} 1140 560 0 0 {name=Nfb_rst model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 530 0 1 {name=l41 lab=fb_pre}
C {lab_pin.sym} 1120 560 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 1160 590 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1160 560 0 1 {name=l44 lab=vss}
T {pulls the armed node down, two fins so the reset is
quick} 1250 540 0 0 0.2 0.2 {}
C {pfet.sym} 1660 560 0 0 {name=Nfb_clear model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 530 0 1 {name=l45 lab=dnb}
C {lab_pin.sym} 1640 560 0 0 {name=l46 lab=fb_pre}
C {lab_pin.sym} 1680 590 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1680 560 0 1 {name=l48 lab=vdd}
T {clears the output on reset} 1770 540 0 0 0.2 0.2 {}
C {nfet.sym} 100 820 0 0 {name=Nfb_set model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 790 0 1 {name=l49 lab=dnb}
C {lab_pin.sym} 80 820 0 0 {name=l50 lab=fb_pre}
C {lab_pin.sym} 120 850 0 1 {name=l51 lab=fb_mid}
C {lab_pin.sym} 120 820 0 1 {name=l52 lab=vss}
T {two-high stack sets the output on the clock edge} 210 800 0 0 0.2 0.2 {}
C {nfet.sym} 620 820 0 0 {name=Nfb_clk model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 790 0 1 {name=l53 lab=fb_mid}
C {lab_pin.sym} 600 820 0 0 {name=l54 lab=fb}
C {lab_pin.sym} 640 850 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 820 0 1 {name=l56 lab=vss}
T {the output then floats while the clock is low} 730 800 0 0 0.2 0.2 {}
C {pfet.sym} 1140 820 0 0 {name=Nfb_drvp model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1160 790 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 1120 820 0 0 {name=l58 lab=dnb}
C {lab_pin.sym} 1160 850 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1160 820 0 1 {name=l60 lab=vdd}
T {drives the 40-fin pump switch and the flop clock} 1250 800 0 0 0.2 0.2 {}
C {nfet.sym} 1660 820 0 0 {name=Nfb_drvn model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1680 790 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 1640 820 0 0 {name=l62 lab=dnb}
C {lab_pin.sym} 1680 850 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1680 820 0 1 {name=l64 lab=vss}
T {six fins, the pump switch gate is the load} 1770 800 0 0 0.2 0.2 {}
C {pfet.sym} 100 1080 0 0 {name=Nnor_pa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 1050 0 1 {name=l65 lab=nor_mid}
C {lab_pin.sym} 80 1080 0 0 {name=l66 lab=upb}
C {lab_pin.sym} 120 1110 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 1080 0 1 {name=l68 lab=vdd}
T {NOR of the two inverted outputs} 210 1060 0 0 0.2 0.2 {}
C {pfet.sym} 620 1080 0 0 {name=Nnor_pb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 1050 0 1 {name=l69 lab=both}
C {lab_pin.sym} 600 1080 0 0 {name=l70 lab=dnb}
C {lab_pin.sym} 640 1110 0 1 {name=l71 lab=nor_mid}
C {lab_pin.sym} 640 1080 0 1 {name=l72 lab=vdd}
T {two fins, series pair} 730 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1080 0 0 {name=Nnor_na model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1160 1050 0 1 {name=l73 lab=both}
C {lab_pin.sym} 1120 1080 0 0 {name=l74 lab=upb}
C {lab_pin.sym} 1160 1110 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1160 1080 0 1 {name=l76 lab=vss}
T {one fin, only the rise of both is timed} 1250 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1660 1080 0 0 {name=Nnor_nb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1680 1050 0 1 {name=l77 lab=both}
C {lab_pin.sym} 1640 1080 0 0 {name=l78 lab=dnb}
C {lab_pin.sym} 1680 1110 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1680 1080 0 1 {name=l80 lab=vss}
T {one fin, as its pair} 1770 1060 0 0 0.2 0.2 {}
C {pfet.sym} 100 1340 0 0 {name=Ndelay_ap model=pmos_rvt l=84n nfin=1}
C {lab_pin.sym} 120 1310 0 1 {name=l81 lab=both_b}
C {lab_pin.sym} 80 1340 0 0 {name=l82 lab=both}
C {lab_pin.sym} 120 1370 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 120 1340 0 1 {name=l84 lab=vdd}
T {regular threshold at four times minimum length, to
stretch the reset against the dead zone} 210 1320 0 0 0.2 0.2 {}
C {nfet.sym} 620 1340 0 0 {name=Ndelay_an model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 640 1310 0 1 {name=l85 lab=both_b}
C {lab_pin.sym} 600 1340 0 0 {name=l86 lab=both}
C {lab_pin.sym} 640 1370 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 640 1340 0 1 {name=l88 lab=vss}
T {regular threshold at four times minimum length, to
stretch the reset against the dead zone} 730 1320 0 0 0.2 0.2 {}
C {pfet.sym} 1140 1340 0 0 {name=Ndelay_bp model=pmos_rvt l=84n nfin=1}
C {lab_pin.sym} 1160 1310 0 1 {name=l89 lab=rst}
C {lab_pin.sym} 1120 1340 0 0 {name=l90 lab=both_b}
C {lab_pin.sym} 1160 1370 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1160 1340 0 1 {name=l92 lab=vdd}
T {same, this one drives both reset devices} 1250 1320 0 0 0.2 0.2 {}
C {nfet.sym} 1660 1340 0 0 {name=Ndelay_bn model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 1680 1310 0 1 {name=l93 lab=rst}
C {lab_pin.sym} 1640 1340 0 0 {name=l94 lab=both_b}
C {lab_pin.sym} 1680 1370 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1680 1340 0 1 {name=l96 lab=vss}
T {same, this one drives both reset devices} 1770 1320 0 0 0.2 0.2 {}
C {code_shown.sym} 40 1600 0 0 {name=wires only_toplevel=false value="Cw_ref_arm ref_arm vss \{cwire*cscale\}
Cw_fb_arm fb_arm vss \{cwire*cscale\}
Cw_ref_pre ref_pre vss \{cwire*cscale\}
Cw_fb_pre fb_pre vss \{cwire*cscale\}
Cw_upb upb vss \{cwire*cscale\}
Cw_dnb dnb vss \{cwire*cscale\}
Cw_ref_mid ref_mid vss \{cwire*cscale\}
Cw_fb_mid fb_mid vss \{cwire*cscale\}
Cw_up up vss \{cwire*cscale\}
Cw_dn dn vss \{cwire*cscale\}
Cw_nor_mid nor_mid vss \{cwire*cscale\}
Cw_both both vss \{cwire*cscale\}
Cw_both_b both_b vss \{cwire*cscale\}
Cw_rst rst vss \{cwire*cscale\}"}
