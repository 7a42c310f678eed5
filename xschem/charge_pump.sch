v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump with a replica-resistor reference} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=up}
C {ipin.sym} -200 30 0 0 {name=p1 lab=dn}
C {ipin.sym} -200 60 0 0 {name=p2 lab=en}
C {ipin.sym} -200 90 0 0 {name=p3 lab=icp0}
C {ipin.sym} -200 120 0 0 {name=p4 lab=icp1}
C {ipin.sym} -200 150 0 0 {name=p5 lab=icp2}
C {ipin.sym} -200 180 0 0 {name=p6 lab=icp3}
C {ipin.sym} -200 210 0 0 {name=p7 lab=icp4}
C {iopin.sym} -200 240 0 0 {name=p8 lab=out}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p10 lab=vss}
C {nfet.sym} 200 100 0 0 {name=Nenable model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=nref}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=replica}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {series switch, no reference current when en is low} 270 60 0 0 0.18 0.18 {}
C {nfet.sym} 620 100 0 0 {name=Nref model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=nref}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=nref}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vss}
T {unit diode, 10 uA in two fins} 690 60 0 0 0.18 0.18 {}
C {nfet.sym} 1040 100 0 0 {name=Nbit0 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=bit0}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vss}
T {binary weights by fin count, two fins a unit} 1110 60 0 0 0.18 0.18 {}
C {nfet.sym} 1460 100 0 0 {name=Nbit0_sw model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=icp0}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=bit0}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vss}
T {switch as wide as its source, low threshold for headroom} 1530 60 0 0 0.18 0.18 {}
C {nfet.sym} 200 360 0 0 {name=Nbit1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=bit1}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 220 390 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=vss}
T {weight 2} 270 320 0 0 0.18 0.18 {}
C {nfet.sym} 620 360 0 0 {name=Nbit1_sw model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 640 330 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 600 360 0 0 {name=l22 lab=icp1}
C {lab_pin.sym} 640 390 0 1 {name=l23 lab=bit1}
C {lab_pin.sym} 640 360 0 1 {name=l24 lab=vss}
T {switch, 4 fins} 690 320 0 0 0.18 0.18 {}
C {nfet.sym} 1040 360 0 0 {name=Nbit2 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1060 330 0 1 {name=l25 lab=bit2}
C {lab_pin.sym} 1020 360 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 1060 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 360 0 1 {name=l28 lab=vss}
T {weight 4} 1110 320 0 0 0.18 0.18 {}
C {nfet.sym} 1460 360 0 0 {name=Nbit2_sw model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1480 330 0 1 {name=l29 lab=pbias}
C {lab_pin.sym} 1440 360 0 0 {name=l30 lab=icp2}
C {lab_pin.sym} 1480 390 0 1 {name=l31 lab=bit2}
C {lab_pin.sym} 1480 360 0 1 {name=l32 lab=vss}
T {switch, 8 fins} 1530 320 0 0 0.18 0.18 {}
C {nfet.sym} 200 620 0 0 {name=Nbit3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 220 590 0 1 {name=l33 lab=bit3}
C {lab_pin.sym} 180 620 0 0 {name=l34 lab=nref}
C {lab_pin.sym} 220 650 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 620 0 1 {name=l36 lab=vss}
T {weight 8} 270 580 0 0 0.18 0.18 {}
C {nfet.sym} 620 620 0 0 {name=Nbit3_sw model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 640 590 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 600 620 0 0 {name=l38 lab=icp3}
C {lab_pin.sym} 640 650 0 1 {name=l39 lab=bit3}
C {lab_pin.sym} 640 620 0 1 {name=l40 lab=vss}
T {switch, 16 fins} 690 580 0 0 0.18 0.18 {}
C {nfet.sym} 1040 620 0 0 {name=Nbit4 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1060 590 0 1 {name=l41 lab=bit4}
C {lab_pin.sym} 1020 620 0 0 {name=l42 lab=nref}
C {lab_pin.sym} 1060 650 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 620 0 1 {name=l44 lab=vss}
T {weight 16} 1110 580 0 0 0.18 0.18 {}
C {nfet.sym} 1460 620 0 0 {name=Nbit4_sw model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1480 590 0 1 {name=l45 lab=pbias}
C {lab_pin.sym} 1440 620 0 0 {name=l46 lab=icp4}
C {lab_pin.sym} 1480 650 0 1 {name=l47 lab=bit4}
C {lab_pin.sym} 1480 620 0 1 {name=l48 lab=vss}
T {switch, 32 fins} 1530 580 0 0 0.18 0.18 {}
C {pfet.sym} 200 880 0 0 {name=Npsum model=pmos_lvt l=21n nfin=48}
C {lab_pin.sym} 220 850 0 1 {name=l49 lab=sum_mid}
C {lab_pin.sym} 180 880 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 220 910 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 220 880 0 1 {name=l52 lab=vdd}
T {sums the bits, half the up source} 270 840 0 0 0.18 0.18 {}
C {pfet.sym} 620 880 0 0 {name=Npsum_top model=pmos_slvt l=21n nfin=48}
C {lab_pin.sym} 640 850 0 1 {name=l53 lab=pbias}
C {lab_pin.sym} 600 880 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 640 910 0 1 {name=l55 lab=sum_mid}
C {lab_pin.sym} 640 880 0 1 {name=l56 lab=vdd}
T {self-cascode like the source, so the 1:2 ratio holds} 690 840 0 0 0.18 0.18 {}
C {pfet.sym} 1040 880 0 0 {name=Npcopy model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1060 850 0 1 {name=l57 lab=copy_mid}
C {lab_pin.sym} 1020 880 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 1060 910 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 880 0 1 {name=l60 lab=vdd}
T {replica branch, a quarter of the output branch} 1110 840 0 0 0.18 0.18 {}
C {pfet.sym} 1460 880 0 0 {name=Npcopy_top model=pmos_slvt l=21n nfin=24}
C {lab_pin.sym} 1480 850 0 1 {name=l61 lab=copy}
C {lab_pin.sym} 1440 880 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 1480 910 0 1 {name=l63 lab=copy_mid}
C {lab_pin.sym} 1480 880 0 1 {name=l64 lab=vdd}
T {self-cascode top, a quarter of the source} 1530 840 0 0 0.18 0.18 {}
C {pfet.sym} 200 1140 0 0 {name=Nup_replica model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 220 1110 0 1 {name=l65 lab=nbias}
C {lab_pin.sym} 180 1140 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 220 1170 0 1 {name=l67 lab=copy}
C {lab_pin.sym} 220 1140 0 1 {name=l68 lab=vdd}
T {always on, repeats the up switch drop} 270 1100 0 0 0.18 0.18 {}
C {nfet.sym} 620 1140 0 0 {name=Ndn_replica model=nmos_slvt l=21n nfin=10}
C {lab_pin.sym} 640 1110 0 1 {name=l69 lab=nbias}
C {lab_pin.sym} 600 1140 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 640 1170 0 1 {name=l71 lab=sink_copy}
C {lab_pin.sym} 640 1140 0 1 {name=l72 lab=vss}
T {always on, repeats the dn switch drop} 690 1100 0 0 0.18 0.18 {}
C {nfet.sym} 1040 1140 0 0 {name=Nnsum_top model=nmos_slvt l=21n nfin=28}
C {lab_pin.sym} 1060 1110 0 1 {name=l73 lab=sink_copy}
C {lab_pin.sym} 1020 1140 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 1060 1170 0 1 {name=l75 lab=sink_copy_mid}
C {lab_pin.sym} 1060 1140 0 1 {name=l76 lab=vss}
T {diode through the replica switch, so up equals dn when out sits at nbias} 1110 1100 0 0 0.18 0.18 {}
C {nfet.sym} 1460 1140 0 0 {name=Nnsum model=nmos_rvt l=21n nfin=28}
C {lab_pin.sym} 1480 1110 0 1 {name=l77 lab=sink_copy_mid}
C {lab_pin.sym} 1440 1140 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 1480 1170 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1480 1140 0 1 {name=l80 lab=vss}
T {a quarter of the sink} 1530 1100 0 0 0.18 0.18 {}
C {pfet.sym} 200 1400 0 0 {name=Nsource model=pmos_lvt l=21n nfin=96}
C {lab_pin.sym} 220 1370 0 1 {name=l81 lab=source_mid}
C {lab_pin.sym} 180 1400 0 0 {name=l82 lab=pbias}
C {lab_pin.sym} 220 1430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l84 lab=vdd}
T {self-cascode bottom, twice the sum diode} 270 1360 0 0 0.18 0.18 {}
C {pfet.sym} 620 1400 0 0 {name=Nsource_top model=pmos_slvt l=21n nfin=96}
C {lab_pin.sym} 640 1370 0 1 {name=l85 lab=source}
C {lab_pin.sym} 600 1400 0 0 {name=l86 lab=pbias}
C {lab_pin.sym} 640 1430 0 1 {name=l87 lab=source_mid}
C {lab_pin.sym} 640 1400 0 1 {name=l88 lab=vdd}
T {self-cascode, the low-threshold top device holds the bottom one at a fixed drain voltage} 690 1360 0 0 0.18 0.18 {}
C {pfet.sym} 1040 1400 0 0 {name=Nup model=pmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1060 1370 0 1 {name=l89 lab=out}
C {lab_pin.sym} 1020 1400 0 0 {name=l90 lab=upb}
C {lab_pin.sym} 1060 1430 0 1 {name=l91 lab=source}
C {lab_pin.sym} 1060 1400 0 1 {name=l92 lab=vdd}
T {low threshold and wide, the drop at full scale eats the source headroom} 1110 1360 0 0 0.18 0.18 {}
C {nfet.sym} 1460 1400 0 0 {name=Ndn model=nmos_slvt l=21n nfin=40}
C {lab_pin.sym} 1480 1370 0 1 {name=l93 lab=out}
C {lab_pin.sym} 1440 1400 0 0 {name=l94 lab=dn}
C {lab_pin.sym} 1480 1430 0 1 {name=l95 lab=sink}
C {lab_pin.sym} 1480 1400 0 1 {name=l96 lab=vss}
T {low threshold and wide, as the up switch} 1530 1360 0 0 0.18 0.18 {}
C {nfet.sym} 200 1660 0 0 {name=Nsink_top model=nmos_slvt l=21n nfin=112}
C {lab_pin.sym} 220 1630 0 1 {name=l97 lab=sink}
C {lab_pin.sym} 180 1660 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 220 1690 0 1 {name=l99 lab=sink_mid}
C {lab_pin.sym} 220 1660 0 1 {name=l100 lab=vss}
T {self-cascode as the source, single devices gave 5 % per 0.1 V} 270 1620 0 0 0.18 0.18 {}
C {nfet.sym} 620 1660 0 0 {name=Nsink model=nmos_rvt l=21n nfin=112}
C {lab_pin.sym} 640 1630 0 1 {name=l101 lab=sink_mid}
C {lab_pin.sym} 600 1660 0 0 {name=l102 lab=nbias}
C {lab_pin.sym} 640 1690 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 640 1660 0 1 {name=l104 lab=vss}
T {regular threshold lifts nbias toward the middle of the vrest range} 690 1620 0 0 0.18 0.18 {}
C {pfet.sym} 1040 1660 0 0 {name=Nup_invp model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1060 1630 0 1 {name=l105 lab=upb}
C {lab_pin.sym} 1020 1660 0 0 {name=l106 lab=up}
C {lab_pin.sym} 1060 1690 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1060 1660 0 1 {name=l108 lab=vdd}
T {the up switch is a PMOS, 64 fins of gate to drive} 1110 1620 0 0 0.18 0.18 {}
C {nfet.sym} 1460 1660 0 0 {name=Nup_invn model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1480 1630 0 1 {name=l109 lab=upb}
C {lab_pin.sym} 1440 1660 0 0 {name=l110 lab=up}
C {lab_pin.sym} 1480 1690 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1480 1660 0 1 {name=l112 lab=vss}
T {the up switch is a PMOS, 64 fins of gate to drive} 1530 1620 0 0 0.18 0.18 {}
C {pfet.sym} 200 1920 0 0 {name=Nen_invp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 1890 0 1 {name=l113 lab=enb}
C {lab_pin.sym} 180 1920 0 0 {name=l114 lab=en}
C {lab_pin.sym} 220 1950 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 220 1920 0 1 {name=l116 lab=vdd}
T {static, one fin} 270 1880 0 0 0.18 0.18 {}
C {nfet.sym} 620 1920 0 0 {name=Nen_invn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 640 1890 0 1 {name=l117 lab=enb}
C {lab_pin.sym} 600 1920 0 0 {name=l118 lab=en}
C {lab_pin.sym} 640 1950 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 640 1920 0 1 {name=l120 lab=vss}
T {static, one fin} 690 1880 0 0 0.18 0.18 {}
C {pfet.sym} 1040 1920 0 0 {name=Noff_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 1890 0 1 {name=l121 lab=pbias}
C {lab_pin.sym} 1020 1920 0 0 {name=l122 lab=en}
C {lab_pin.sym} 1060 1950 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1060 1920 0 1 {name=l124 lab=vdd}
T {turns the sources off when en is low} 1110 1880 0 0 0.18 0.18 {}
C {nfet.sym} 1460 1920 0 0 {name=Noff_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1480 1890 0 1 {name=l125 lab=nbias}
C {lab_pin.sym} 1440 1920 0 0 {name=l126 lab=enb}
C {lab_pin.sym} 1480 1950 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1480 1920 0 1 {name=l128 lab=vss}
T {turns the sinks off when en is low} 1530 1880 0 0 0.18 0.18 {}
C {res.sym} 200 2440 0 0 {name=Rreplica value="\{32k*rscale\}" m=1}
C {lab_pin.sym} 200 2410 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 200 2470 0 0 {name=l130 lab=replica}
T {replica of the loop resistor, sets the 10 uA unit so that Icp times R holds over corners} 240 2420 0 0 0.18 0.18 {}
C {code_shown.sym} 0 2640 0 0 {name=wires only_toplevel=false value="Cw_replica replica vss \{cwire*cscale\}
Cw_nref nref vss \{cwire*cscale\}
Cw_bit0 bit0 vss \{cwire*cscale\}
Cw_bit1 bit1 vss \{cwire*cscale\}
Cw_bit2 bit2 vss \{cwire*cscale\}
Cw_bit3 bit3 vss \{cwire*cscale\}
Cw_bit4 bit4 vss \{cwire*cscale\}
Cw_pbias pbias vss \{cwire*cscale\}
Cw_sum_mid sum_mid vss \{cwire*cscale\}
Cw_nbias nbias vss \{cwire*cscale\}
Cw_copy copy vss \{cwire*cscale\}
Cw_copy_mid copy_mid vss \{cwire*cscale\}
Cw_sink_copy sink_copy vss \{cwire*cscale\}
Cw_sink_copy_mid sink_copy_mid vss \{cwire*cscale\}
Cw_source_mid source_mid vss \{cwire*cscale\}
Cw_sink_mid sink_mid vss \{cwire*cscale\}
Cw_source source vss \{cwire*cscale\}
Cw_sink sink vss \{cwire*cscale\}
Cw_out out vss \{cwire*cscale\}
Cw_upb upb vss \{cwire*cscale\}
Cw_enb enb vss \{cwire*cscale\}"}
