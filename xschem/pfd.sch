v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state PFD with a delayed reset} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=ref}
C {ipin.sym} -200 30 0 0 {name=p1 lab=fb}
C {opin.sym} -200 60 0 0 {name=p2 lab=up}
C {opin.sym} -200 90 0 0 {name=p3 lab=dn}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 150 0 0 {name=p5 lab=vss}
C {pfet.sym} 200 100 0 0 {name=Nref_arm model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=ref_arm}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {no precharge during reset, so a late reset cannot fight the pull-down} 270 60 0 0 0.18 0.18 {}
C {pfet.sym} 620 100 0 0 {name=Nref_pre model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=ref_pre}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=ref_arm}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vdd}
T {rearms while the clock is low} 690 60 0 0 0.18 0.18 {}
C {nfet.sym} 1040 100 0 0 {name=Nref_rst model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=ref_pre}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vss}
T {pulls the armed node down, two fins so the reset is quick} 1110 60 0 0 0.18 0.18 {}
C {pfet.sym} 1460 100 0 0 {name=Nref_clear model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=upb}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=ref_pre}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vdd}
T {clears the output on reset} 1530 60 0 0 0.18 0.18 {}
C {nfet.sym} 200 360 0 0 {name=Nref_set model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=upb}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=ref_pre}
C {lab_pin.sym} 220 390 0 1 {name=l19 lab=ref_mid}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=vss}
T {two-high stack sets the output on the clock edge} 270 320 0 0 0.18 0.18 {}
C {nfet.sym} 620 360 0 0 {name=Nref_clk model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 330 0 1 {name=l21 lab=ref_mid}
C {lab_pin.sym} 600 360 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 640 390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 360 0 1 {name=l24 lab=vss}
T {the output then floats while the clock is low} 690 320 0 0 0.18 0.18 {}
C {pfet.sym} 1040 360 0 0 {name=Nref_drvp model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1060 330 0 1 {name=l25 lab=up}
C {lab_pin.sym} 1020 360 0 0 {name=l26 lab=upb}
C {lab_pin.sym} 1060 390 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 360 0 1 {name=l28 lab=vdd}
T {drives the pump switch and the sampling flop} 1110 320 0 0 0.18 0.18 {}
C {nfet.sym} 1460 360 0 0 {name=Nref_drvn model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1480 330 0 1 {name=l29 lab=up}
C {lab_pin.sym} 1440 360 0 0 {name=l30 lab=upb}
C {lab_pin.sym} 1480 390 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1480 360 0 1 {name=l32 lab=vss}
T {six fins, the pump switch gate is the load} 1530 320 0 0 0.18 0.18 {}
C {pfet.sym} 200 620 0 0 {name=Nfb_arm model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 590 0 1 {name=l33 lab=fb_arm}
C {lab_pin.sym} 180 620 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 220 650 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 620 0 1 {name=l36 lab=vdd}
T {no precharge during reset, so a late reset cannot fight the pull-down} 270 580 0 0 0.18 0.18 {}
C {pfet.sym} 620 620 0 0 {name=Nfb_pre model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 590 0 1 {name=l37 lab=fb_pre}
C {lab_pin.sym} 600 620 0 0 {name=l38 lab=fb}
C {lab_pin.sym} 640 650 0 1 {name=l39 lab=fb_arm}
C {lab_pin.sym} 640 620 0 1 {name=l40 lab=vdd}
T {rearms while the clock is low} 690 580 0 0 0.18 0.18 {}
C {nfet.sym} 1040 620 0 0 {name=Nfb_rst model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 590 0 1 {name=l41 lab=fb_pre}
C {lab_pin.sym} 1020 620 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 1060 650 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 620 0 1 {name=l44 lab=vss}
T {pulls the armed node down, two fins so the reset is quick} 1110 580 0 0 0.18 0.18 {}
C {pfet.sym} 1460 620 0 0 {name=Nfb_clear model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1480 590 0 1 {name=l45 lab=dnb}
C {lab_pin.sym} 1440 620 0 0 {name=l46 lab=fb_pre}
C {lab_pin.sym} 1480 650 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1480 620 0 1 {name=l48 lab=vdd}
T {clears the output on reset} 1530 580 0 0 0.18 0.18 {}
C {nfet.sym} 200 880 0 0 {name=Nfb_set model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 850 0 1 {name=l49 lab=dnb}
C {lab_pin.sym} 180 880 0 0 {name=l50 lab=fb_pre}
C {lab_pin.sym} 220 910 0 1 {name=l51 lab=fb_mid}
C {lab_pin.sym} 220 880 0 1 {name=l52 lab=vss}
T {two-high stack sets the output on the clock edge} 270 840 0 0 0.18 0.18 {}
C {nfet.sym} 620 880 0 0 {name=Nfb_clk model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 850 0 1 {name=l53 lab=fb_mid}
C {lab_pin.sym} 600 880 0 0 {name=l54 lab=fb}
C {lab_pin.sym} 640 910 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 640 880 0 1 {name=l56 lab=vss}
T {the output then floats while the clock is low} 690 840 0 0 0.18 0.18 {}
C {pfet.sym} 1040 880 0 0 {name=Nfb_drvp model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1060 850 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 1020 880 0 0 {name=l58 lab=dnb}
C {lab_pin.sym} 1060 910 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 880 0 1 {name=l60 lab=vdd}
T {drives the 40-fin pump switch and the flop clock} 1110 840 0 0 0.18 0.18 {}
C {nfet.sym} 1460 880 0 0 {name=Nfb_drvn model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1480 850 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 1440 880 0 0 {name=l62 lab=dnb}
C {lab_pin.sym} 1480 910 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1480 880 0 1 {name=l64 lab=vss}
T {six fins, the pump switch gate is the load} 1530 840 0 0 0.18 0.18 {}
C {pfet.sym} 200 1140 0 0 {name=Nnor_pa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 1110 0 1 {name=l65 lab=nor_mid}
C {lab_pin.sym} 180 1140 0 0 {name=l66 lab=upb}
C {lab_pin.sym} 220 1170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 220 1140 0 1 {name=l68 lab=vdd}
T {NOR of the two inverted outputs} 270 1100 0 0 0.18 0.18 {}
C {pfet.sym} 620 1140 0 0 {name=Nnor_pb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 1110 0 1 {name=l69 lab=both}
C {lab_pin.sym} 600 1140 0 0 {name=l70 lab=dnb}
C {lab_pin.sym} 640 1170 0 1 {name=l71 lab=nor_mid}
C {lab_pin.sym} 640 1140 0 1 {name=l72 lab=vdd}
T {two fins, series pair} 690 1100 0 0 0.18 0.18 {}
C {nfet.sym} 1040 1140 0 0 {name=Nnor_na model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 1110 0 1 {name=l73 lab=both}
C {lab_pin.sym} 1020 1140 0 0 {name=l74 lab=upb}
C {lab_pin.sym} 1060 1170 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1060 1140 0 1 {name=l76 lab=vss}
T {one fin, only the rise of both is timed} 1110 1100 0 0 0.18 0.18 {}
C {nfet.sym} 1460 1140 0 0 {name=Nnor_nb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1480 1110 0 1 {name=l77 lab=both}
C {lab_pin.sym} 1440 1140 0 0 {name=l78 lab=dnb}
C {lab_pin.sym} 1480 1170 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1480 1140 0 1 {name=l80 lab=vss}
T {one fin, as its pair} 1530 1100 0 0 0.18 0.18 {}
C {pfet.sym} 200 1400 0 0 {name=Ndelay_ap model=pmos_rvt l=84n nfin=1}
C {lab_pin.sym} 220 1370 0 1 {name=l81 lab=both_b}
C {lab_pin.sym} 180 1400 0 0 {name=l82 lab=both}
C {lab_pin.sym} 220 1430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l84 lab=vdd}
T {regular threshold at four times minimum length, to stretch the reset against the dead zone} 270 1360 0 0 0.18 0.18 {}
C {nfet.sym} 620 1400 0 0 {name=Ndelay_an model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 640 1370 0 1 {name=l85 lab=both_b}
C {lab_pin.sym} 600 1400 0 0 {name=l86 lab=both}
C {lab_pin.sym} 640 1430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 640 1400 0 1 {name=l88 lab=vss}
T {regular threshold at four times minimum length, to stretch the reset against the dead zone} 690 1360 0 0 0.18 0.18 {}
C {pfet.sym} 1040 1400 0 0 {name=Ndelay_bp model=pmos_rvt l=84n nfin=1}
C {lab_pin.sym} 1060 1370 0 1 {name=l89 lab=rst}
C {lab_pin.sym} 1020 1400 0 0 {name=l90 lab=both_b}
C {lab_pin.sym} 1060 1430 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l92 lab=vdd}
T {same, this one drives both reset devices} 1110 1360 0 0 0.18 0.18 {}
C {nfet.sym} 1460 1400 0 0 {name=Ndelay_bn model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 1480 1370 0 1 {name=l93 lab=rst}
C {lab_pin.sym} 1440 1400 0 0 {name=l94 lab=both_b}
C {lab_pin.sym} 1480 1430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1480 1400 0 1 {name=l96 lab=vss}
T {same, this one drives both reset devices} 1530 1360 0 0 0.18 0.18 {}
C {code_shown.sym} 0 2120 0 0 {name=wires only_toplevel=false value="Cw_ref_arm ref_arm vss \{cwire*cscale\}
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
