v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}

T {Charge pump with a replica-resistor reference
Drawn by xschem/draw.py from xschem/cells/charge_pump.py} -320 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=up}
C {ipin.sym} -300 80 0 0 {name=p1 lab=dn}
C {ipin.sym} -300 120 0 0 {name=p2 lab=en}
C {ipin.sym} -300 160 0 0 {name=p3 lab=icp0}
C {ipin.sym} -300 200 0 0 {name=p4 lab=icp1}
C {ipin.sym} -300 240 0 0 {name=p5 lab=icp2}
C {ipin.sym} -300 280 0 0 {name=p6 lab=icp3}
C {ipin.sym} -300 320 0 0 {name=p7 lab=icp4}
C {iopin.sym} -300 360 0 0 {name=p8 lab=out}
C {iopin.sym} -300 400 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p10 lab=vss}
C {nfet.sym} 100 40 0 0 {name=Nenable model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=nref}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=replica}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
T {series switch, no reference current when en is low} 210 20 0 0 0.2 0.2 {}
C {nfet.sym} 620 40 0 0 {name=Nref model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=nref}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=nref}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vss}
T {unit diode, 10 uA in two fins} 730 20 0 0 0.2 0.2 {}
C {nfet.sym} 1140 40 0 0 {name=Nbit0 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=bit0}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vss}
T {binary weights by fin count, two fins a unit} 1250 20 0 0 0.2 0.2 {}
C {nfet.sym} 1660 40 0 0 {name=Nbit0_sw model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=icp0}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=bit0}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vss}
T {switch as wide as its source, low threshold for headroom} 1770 20 0 0 0.2 0.2 {}
C {nfet.sym} 100 300 0 0 {name=Nbit1 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=bit1}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=vss}
T {weight 2} 210 280 0 0 0.2 0.2 {}
C {nfet.sym} 620 300 0 0 {name=Nbit1_sw model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 640 270 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 600 300 0 0 {name=l22 lab=icp1}
C {lab_pin.sym} 640 330 0 1 {name=l23 lab=bit1}
C {lab_pin.sym} 640 300 0 1 {name=l24 lab=vss}
T {switch, 4 fins} 730 280 0 0 0.2 0.2 {}
C {nfet.sym} 1140 300 0 0 {name=Nbit2 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1160 270 0 1 {name=l25 lab=bit2}
C {lab_pin.sym} 1120 300 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 1160 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1160 300 0 1 {name=l28 lab=vss}
T {weight 4} 1250 280 0 0 0.2 0.2 {}
C {nfet.sym} 1660 300 0 0 {name=Nbit2_sw model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1680 270 0 1 {name=l29 lab=pbias}
C {lab_pin.sym} 1640 300 0 0 {name=l30 lab=icp2}
C {lab_pin.sym} 1680 330 0 1 {name=l31 lab=bit2}
C {lab_pin.sym} 1680 300 0 1 {name=l32 lab=vss}
T {switch, 8 fins} 1770 280 0 0 0.2 0.2 {}
C {nfet.sym} 100 560 0 0 {name=Nbit3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 120 530 0 1 {name=l33 lab=bit3}
C {lab_pin.sym} 80 560 0 0 {name=l34 lab=nref}
C {lab_pin.sym} 120 590 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 560 0 1 {name=l36 lab=vss}
T {weight 8} 210 540 0 0 0.2 0.2 {}
C {nfet.sym} 620 560 0 0 {name=Nbit3_sw model=nmos_slvt l=21n nfin=16}
C {lab_pin.sym} 640 530 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 600 560 0 0 {name=l38 lab=icp3}
C {lab_pin.sym} 640 590 0 1 {name=l39 lab=bit3}
C {lab_pin.sym} 640 560 0 1 {name=l40 lab=vss}
T {switch, 16 fins} 730 540 0 0 0.2 0.2 {}
C {nfet.sym} 1140 560 0 0 {name=Nbit4 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1160 530 0 1 {name=l41 lab=bit4}
C {lab_pin.sym} 1120 560 0 0 {name=l42 lab=nref}
C {lab_pin.sym} 1160 590 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1160 560 0 1 {name=l44 lab=vss}
T {weight 16} 1250 540 0 0 0.2 0.2 {}
C {nfet.sym} 1660 560 0 0 {name=Nbit4_sw model=nmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1680 530 0 1 {name=l45 lab=pbias}
C {lab_pin.sym} 1640 560 0 0 {name=l46 lab=icp4}
C {lab_pin.sym} 1680 590 0 1 {name=l47 lab=bit4}
C {lab_pin.sym} 1680 560 0 1 {name=l48 lab=vss}
T {switch, 32 fins} 1770 540 0 0 0.2 0.2 {}
C {pfet.sym} 100 820 0 0 {name=Npsum model=pmos_lvt l=21n nfin=48}
C {lab_pin.sym} 120 790 0 1 {name=l49 lab=sum_mid}
C {lab_pin.sym} 80 820 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 120 850 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 820 0 1 {name=l52 lab=vdd}
T {sums the bits, half the up source} 210 800 0 0 0.2 0.2 {}
C {pfet.sym} 620 820 0 0 {name=Npsum_top model=pmos_slvt l=21n nfin=48}
C {lab_pin.sym} 640 790 0 1 {name=l53 lab=pbias}
C {lab_pin.sym} 600 820 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 640 850 0 1 {name=l55 lab=sum_mid}
C {lab_pin.sym} 640 820 0 1 {name=l56 lab=vdd}
T {self-cascode like the source, so the 1:2 ratio holds} 730 800 0 0 0.2 0.2 {}
C {pfet.sym} 1140 820 0 0 {name=Npcopy model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1160 790 0 1 {name=l57 lab=copy_mid}
C {lab_pin.sym} 1120 820 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 1160 850 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1160 820 0 1 {name=l60 lab=vdd}
T {replica branch, a quarter of the output branch} 1250 800 0 0 0.2 0.2 {}
C {pfet.sym} 1660 820 0 0 {name=Npcopy_top model=pmos_slvt l=21n nfin=24}
C {lab_pin.sym} 1680 790 0 1 {name=l61 lab=copy}
C {lab_pin.sym} 1640 820 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 1680 850 0 1 {name=l63 lab=copy_mid}
C {lab_pin.sym} 1680 820 0 1 {name=l64 lab=vdd}
T {self-cascode top, a quarter of the source} 1770 800 0 0 0.2 0.2 {}
C {pfet.sym} 100 1080 0 0 {name=Nup_replica model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 120 1050 0 1 {name=l65 lab=nbias}
C {lab_pin.sym} 80 1080 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 120 1110 0 1 {name=l67 lab=copy}
C {lab_pin.sym} 120 1080 0 1 {name=l68 lab=vdd}
T {always on, repeats the up switch drop} 210 1060 0 0 0.2 0.2 {}
C {nfet.sym} 620 1080 0 0 {name=Ndn_replica model=nmos_slvt l=21n nfin=10}
C {lab_pin.sym} 640 1050 0 1 {name=l69 lab=nbias}
C {lab_pin.sym} 600 1080 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 640 1110 0 1 {name=l71 lab=sink_copy}
C {lab_pin.sym} 640 1080 0 1 {name=l72 lab=vss}
T {always on, repeats the dn switch drop} 730 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1080 0 0 {name=Nnsum_top model=nmos_slvt l=21n nfin=28}
C {lab_pin.sym} 1160 1050 0 1 {name=l73 lab=sink_copy}
C {lab_pin.sym} 1120 1080 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 1160 1110 0 1 {name=l75 lab=sink_copy_mid}
C {lab_pin.sym} 1160 1080 0 1 {name=l76 lab=vss}
T {diode through the replica switch, so up equals dn when
out sits at nbias} 1250 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1660 1080 0 0 {name=Nnsum model=nmos_rvt l=21n nfin=28}
C {lab_pin.sym} 1680 1050 0 1 {name=l77 lab=sink_copy_mid}
C {lab_pin.sym} 1640 1080 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 1680 1110 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1680 1080 0 1 {name=l80 lab=vss}
T {a quarter of the sink} 1770 1060 0 0 0.2 0.2 {}
C {pfet.sym} 100 1340 0 0 {name=Nsource model=pmos_lvt l=21n nfin=96}
C {lab_pin.sym} 120 1310 0 1 {name=l81 lab=source_mid}
C {lab_pin.sym} 80 1340 0 0 {name=l82 lab=pbias}
C {lab_pin.sym} 120 1370 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 120 1340 0 1 {name=l84 lab=vdd}
T {self-cascode bottom, twice the sum diode} 210 1320 0 0 0.2 0.2 {}
C {pfet.sym} 620 1340 0 0 {name=Nsource_top model=pmos_slvt l=21n nfin=96}
C {lab_pin.sym} 640 1310 0 1 {name=l85 lab=source}
C {lab_pin.sym} 600 1340 0 0 {name=l86 lab=pbias}
C {lab_pin.sym} 640 1370 0 1 {name=l87 lab=source_mid}
C {lab_pin.sym} 640 1340 0 1 {name=l88 lab=vdd}
T {self-cascode, the low-threshold top device holds the
bottom one at a fixed drain voltage} 730 1320 0 0 0.2 0.2 {}
C {pfet.sym} 1140 1340 0 0 {name=Nup model=pmos_slvt l=21n nfin=64}
C {lab_pin.sym} 1160 1310 0 1 {name=l89 lab=out}
C {lab_pin.sym} 1120 1340 0 0 {name=l90 lab=upb}
C {lab_pin.sym} 1160 1370 0 1 {name=l91 lab=source}
C {lab_pin.sym} 1160 1340 0 1 {name=l92 lab=vdd}
T {low threshold and wide, the drop at full scale eats the
source headroom} 1250 1320 0 0 0.2 0.2 {}
C {nfet.sym} 1660 1340 0 0 {name=Ndn model=nmos_slvt l=21n nfin=40}
C {lab_pin.sym} 1680 1310 0 1 {name=l93 lab=out}
C {lab_pin.sym} 1640 1340 0 0 {name=l94 lab=dn}
C {lab_pin.sym} 1680 1370 0 1 {name=l95 lab=sink}
C {lab_pin.sym} 1680 1340 0 1 {name=l96 lab=vss}
T {low threshold and wide, as the up switch} 1770 1320 0 0 0.2 0.2 {}
C {nfet.sym} 100 1600 0 0 {name=Nsink_top model=nmos_slvt l=21n nfin=112}
C {lab_pin.sym} 120 1570 0 1 {name=l97 lab=sink}
C {lab_pin.sym} 80 1600 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 120 1630 0 1 {name=l99 lab=sink_mid}
C {lab_pin.sym} 120 1600 0 1 {name=l100 lab=vss}
T {self-cascode as the source, single devices gave 5 % per
0.1 V} 210 1580 0 0 0.2 0.2 {}
C {nfet.sym} 620 1600 0 0 {name=Nsink model=nmos_rvt l=21n nfin=112}
C {lab_pin.sym} 640 1570 0 1 {name=l101 lab=sink_mid}
C {lab_pin.sym} 600 1600 0 0 {name=l102 lab=nbias}
C {lab_pin.sym} 640 1630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 640 1600 0 1 {name=l104 lab=vss}
T {regular threshold lifts nbias toward the middle of the
vrest range} 730 1580 0 0 0.2 0.2 {}
C {pfet.sym} 1140 1600 0 0 {name=Nup_dump model=pmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1160 1570 0 1 {name=l105 lab=dump}
C {lab_pin.sym} 1120 1600 0 0 {name=l106 lab=up}
C {lab_pin.sym} 1160 1630 0 1 {name=l107 lab=source}
C {lab_pin.sym} 1160 1600 0 1 {name=l108 lab=vdd}
T {carries the source current to dump while up is low, so
source idles at the level it has when up closes} 1250 1580 0 0 0.2 0.2 {}
C {pfet.sym} 1660 1600 0 0 {name=Ndn_dump model=pmos_slvt l=21n nfin=32}
C {lab_pin.sym} 1680 1570 0 1 {name=l109 lab=sink}
C {lab_pin.sym} 1640 1600 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 1680 1630 0 1 {name=l111 lab=dump}
C {lab_pin.sym} 1680 1600 0 1 {name=l112 lab=vdd}
T {a PMOS so that dn drives it directly. 32 fins give sink
the same idle level as with the dn switch closed} 1770 1580 0 0 0.2 0.2 {}
C {nfet.sym} 100 1860 0 0 {name=Nbuf_tail model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 120 1830 0 1 {name=l113 lab=buf_tail}
C {lab_pin.sym} 80 1860 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 120 1890 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 120 1860 0 1 {name=l116 lab=vss}
T {tail on nbias, about a fourteenth of the sink, so it
scales with the code and stops with en} 210 1840 0 0 0.2 0.2 {}
C {nfet.sym} 620 1860 0 0 {name=Nbuf_in model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 640 1830 0 1 {name=l117 lab=buf_mirror}
C {lab_pin.sym} 600 1860 0 0 {name=l118 lab=out}
C {lab_pin.sym} 640 1890 0 1 {name=l119 lab=buf_tail}
C {lab_pin.sym} 640 1860 0 1 {name=l120 lab=vss}
T {follower input, four fins to keep the load on out small} 730 1840 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1860 0 0 {name=Nbuf_fb model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 1160 1830 0 1 {name=l121 lab=dump}
C {lab_pin.sym} 1120 1860 0 0 {name=l122 lab=dump}
C {lab_pin.sym} 1160 1890 0 1 {name=l123 lab=buf_tail}
C {lab_pin.sym} 1160 1860 0 1 {name=l124 lab=vss}
T {unity feedback, dump follows out} 1250 1840 0 0 0.2 0.2 {}
C {pfet.sym} 1660 1860 0 0 {name=Nbuf_diode model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1680 1830 0 1 {name=l125 lab=buf_mirror}
C {lab_pin.sym} 1640 1860 0 0 {name=l126 lab=buf_mirror}
C {lab_pin.sym} 1680 1890 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1680 1860 0 1 {name=l128 lab=vdd}
T {mirror load} 1770 1840 0 0 0.2 0.2 {}
C {pfet.sym} 100 2120 0 0 {name=Nbuf_load model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 120 2090 0 1 {name=l129 lab=dump}
C {lab_pin.sym} 80 2120 0 0 {name=l130 lab=buf_mirror}
C {lab_pin.sym} 120 2150 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 120 2120 0 1 {name=l132 lab=vdd}
T {mirror load} 210 2100 0 0 0.2 0.2 {}
C {pfet.sym} 620 2120 0 0 {name=Nup_invp model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 640 2090 0 1 {name=l133 lab=upb}
C {lab_pin.sym} 600 2120 0 0 {name=l134 lab=up}
C {lab_pin.sym} 640 2150 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 640 2120 0 1 {name=l136 lab=vdd}
T {the up switch is a PMOS, 64 fins of gate to drive} 730 2100 0 0 0.2 0.2 {}
C {nfet.sym} 1140 2120 0 0 {name=Nup_invn model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1160 2090 0 1 {name=l137 lab=upb}
C {lab_pin.sym} 1120 2120 0 0 {name=l138 lab=up}
C {lab_pin.sym} 1160 2150 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1160 2120 0 1 {name=l140 lab=vss}
T {the up switch is a PMOS, 64 fins of gate to drive} 1250 2100 0 0 0.2 0.2 {}
C {pfet.sym} 1660 2120 0 0 {name=Nen_invp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1680 2090 0 1 {name=l141 lab=enb}
C {lab_pin.sym} 1640 2120 0 0 {name=l142 lab=en}
C {lab_pin.sym} 1680 2150 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1680 2120 0 1 {name=l144 lab=vdd}
T {static, one fin} 1770 2100 0 0 0.2 0.2 {}
C {nfet.sym} 100 2380 0 0 {name=Nen_invn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 2350 0 1 {name=l145 lab=enb}
C {lab_pin.sym} 80 2380 0 0 {name=l146 lab=en}
C {lab_pin.sym} 120 2410 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 120 2380 0 1 {name=l148 lab=vss}
T {static, one fin} 210 2360 0 0 0.2 0.2 {}
C {pfet.sym} 620 2380 0 0 {name=Noff_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 2350 0 1 {name=l149 lab=pbias}
C {lab_pin.sym} 600 2380 0 0 {name=l150 lab=en}
C {lab_pin.sym} 640 2410 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 640 2380 0 1 {name=l152 lab=vdd}
T {turns the sources off when en is low} 730 2360 0 0 0.2 0.2 {}
C {nfet.sym} 1140 2380 0 0 {name=Noff_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 2350 0 1 {name=l153 lab=nbias}
C {lab_pin.sym} 1120 2380 0 0 {name=l154 lab=enb}
C {lab_pin.sym} 1160 2410 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1160 2380 0 1 {name=l156 lab=vss}
T {turns the sinks off when en is low} 1250 2360 0 0 0.2 0.2 {}
C {res.sym} 1660 2380 0 0 {name=Rreplica value=\{32k*rscale\} m=1}
C {lab_pin.sym} 1660 2350 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1660 2410 0 1 {name=l158 lab=replica}
T {replica of the loop resistor, sets the 10 uA unit so
that Icp times R holds over corners} 1770 2360 0 0 0.2 0.2 {}
C {capa.sym} 100 2640 0 0 {name=Cdump value=\{40f*cscale\} m=1}
C {lab_pin.sym} 100 2610 0 1 {name=l159 lab=dump}
C {lab_pin.sym} 100 2670 0 1 {name=l160 lab=vss}
T {holds dump while one side idles through a phase error,
the follower is slow and restores it between comparisons} 210 2620 0 0 0.2 0.2 {}
C {code_shown.sym} 40 2900 0 0 {name=wires only_toplevel=false value="Cw_replica replica vss \{cwire*cscale\}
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
Cw_enb enb vss \{cwire*cscale\}
Cw_dump dump vss \{cwire*cscale\}
Cw_buf_tail buf_tail vss \{cwire*cscale\}
Cw_buf_mirror buf_mirror vss \{cwire*cscale\}"}
