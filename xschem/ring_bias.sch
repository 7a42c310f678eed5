v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}
T {Replica bias of the ring, swing amplifier, bias filter and vrest} 0 -120 0 0 0.4 0.4 {}
C {opin.sym} -300 40 0 0 {name=p0 lab=vbn}
C {opin.sym} -300 80 0 0 {name=p1 lab=vbp}
C {opin.sym} -300 120 0 0 {name=p2 lab=vrest}
C {ipin.sym} -300 160 0 0 {name=p3 lab=range0}
C {ipin.sym} -300 200 0 0 {name=p4 lab=range1}
C {ipin.sym} -300 240 0 0 {name=p5 lab=bias_fast}
C {iopin.sym} -300 280 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p7 lab=vss}

T {reference} 0 -40 0 0 0.3 0.3 {}
N 120 40 320 40 {lab=pbias}
N 320 40 560 40 {lab=pbias}
N 560 40 800 40 {lab=pbias}
N 800 40 1040 40 {lab=pbias}
N 1040 40 1520 40 {lab=pbias}
N 120 40 120 100 {lab=pbias}
N 120 100 120 130 {lab=pbias}
N 80 130 120 130 {lab=pbias}
N 320 40 320 100 {lab=pbias}
N 560 40 560 100 {lab=pbias}
N 800 40 800 100 {lab=pbias}
N 1040 40 1040 100 {lab=pbias}
C {lab_pin.sym} 120 40 0 0 {name=l1 lab=pbias}
C {pfet.sym} 100 100 2 0 {name=N1 model=pmos_lvt l=42n nfin=64}
C {lab_pin.sym} 80 70 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l3 lab=vdd}
T {mirror diode at the density of
the 16-fin unit, so every mirror
runs in weak inversion with 0.1 V
to spare. 64 fins hold the pbias
pole up against the gates of N3
and N42, without which the loop
rang for 3 ns after a warm start} 140 140 0 0 0.15 0.15 {}
C {pfet.sym} 340 100 2 1 {name=N2 model=pmos_lvt l=42n nfin=16}
C {lab_pin.sym} 360 70 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 360 100 0 1 {name=l5 lab=vdd}
T {feeds N8 at the R1 current} 380 110 0 0 0.15 0.15 {}
C {pfet.sym} 580 100 2 1 {name=N3 model=pmos_lvt l=84n nfin=256}
C {lab_pin.sym} 600 70 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 600 100 0 1 {name=l7 lab=vdd}
T {feeds R1, matched to N42; 256 fins
keep their offset small, 84 nm gives
8.8 times the N2 current} 620 110 0 0 0.15 0.15 {}
C {pfet.sym} 820 100 2 1 {name=N4 model=pmos_lvt l=42n nfin=16}
C {lab_pin.sym} 840 70 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 840 100 0 1 {name=l9 lab=vdd}
T {one reference current into
the nbias diode} 860 110 0 0 0.15 0.15 {}
C {pfet.sym} 1060 100 2 1 {name=N5 model=pmos_lvt l=42n nfin=16}
C {lab_pin.sym} 1080 70 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1080 100 0 1 {name=l11 lab=vdd}
T {one reference current into
R2 for the cascode gates} 1100 110 0 0 0.15 0.15 {}

N 80 130 80 270 {lab=pbias}
C {nfet.sym} 60 300 0 0 {name=N6 model=nmos_lvt l=42n nfin=32}
C {lab_pin.sym} 40 300 0 0 {name=l12 lab=ref_drain}
C {lab_pin.sym} 80 330 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 80 300 0 1 {name=l14 lab=vss}
T {error amplifier of the
reference loop, drives the
mirror diode N1; 32 fins for
its four unit currents} -60 350 0 0 0.15 0.15 {}

N 360 130 360 200 {lab=ref_drain}
N 360 200 360 270 {lab=ref_drain}
N 360 200 440 200 {lab=ref_drain}
C {lab_pin.sym} 360 200 0 0 {name=l15 lab=ref_drain}
C {capa.sym} 440 230 0 0 {name=C1 value='0.3p*cscale' m=1}
C {lab_pin.sym} 440 260 0 1 {name=l16 lab=vss}
T {sets the dominant pole of
the reference loop; 0.15 pF
rings at ff} 460 250 0 0 0.15 0.15 {}
C {nfet.sym} 340 300 0 0 {name=N7 model=nmos_lvt l=42n nfin=32}
C {lab_pin.sym} 320 300 0 0 {name=l17 lab=cascode}
C {lab_pin.sym} 360 300 0 1 {name=l18 lab=vss}
T {cascode, holds the N8 drain
near its gate voltage} 200 340 0 0 0.15 0.15 {}
N 360 330 360 400 {lab=ref_source}
N 360 400 360 470 {lab=ref_source}
C {lab_pin.sym} 360 400 0 1 {name=l19 lab=ref_source}
C {nfet.sym} 340 500 0 0 {name=N8 model=nmos_lvt l=42n nfin=32}
C {lab_pin.sym} 320 500 0 0 {name=l20 lab=ref_gate}
C {lab_pin.sym} 360 530 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 360 500 0 1 {name=l22 lab=vss}
T {threshold reference, 32 fins
in weak inversion so the R1
spread moves Vgs by only ~8 mV} 200 545 0 0 0.15 0.15 {}

N 600 130 600 200 {lab=ref_gate}
N 600 200 600 270 {lab=ref_gate}
C {lab_pin.sym} 600 200 0 1 {name=l23 lab=ref_gate}
C {res.sym} 600 300 0 0 {name=R1 value='1.38k*rscale' m=1}
C {lab_pin.sym} 600 330 0 1 {name=l24 lab=vss}
T {Vgs of N8 over R1, carried by N3
at 8.8 unit currents,
while N2 and the other unit
mirrors carry about 20 uA} 620 340 0 0 0.15 0.15 {}

N 840 130 840 200 {lab=nbias}
N 840 200 840 270 {lab=nbias}
N 800 200 840 200 {lab=nbias}
N 800 200 800 300 {lab=nbias}
C {lab_pin.sym} 840 200 0 1 {name=l25 lab=nbias}
C {nfet.sym} 820 300 0 0 {name=N9 model=nmos_lvt l=42n nfin=32}
C {lab_pin.sym} 840 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 840 300 0 1 {name=l27 lab=vss}
T {nbias diode; the big NMOS
mirrors hang here and not on
ref_gate, whose pole they
would pull down to 400 MHz} 760 345 0 0 0.15 0.15 {}

N 1080 130 1080 200 {lab=cascode}
N 1080 200 1080 270 {lab=cascode}
C {lab_pin.sym} 1080 200 0 1 {name=l28 lab=cascode}
C {res.sym} 1080 300 0 0 {name=R2 value='25k*rscale' m=1}
C {lab_pin.sym} 1080 330 0 1 {name=l29 lab=vss}
T {cascode gate near 0.5 V} 1100 340 0 0 0.15 0.15 {}

T {start-up} 0 400 0 0 0.3 0.3 {}
C {res.sym} 80 460 0 0 {name=R3 value='400k*rscale' m=1}
C {lab_pin.sym} 80 430 0 0 {name=l30 lab=vdd}
N 80 490 80 530 {lab=start}
N 80 530 80 570 {lab=start}
C {lab_pin.sym} 80 530 0 0 {name=l31 lab=start}
T {weak pull-up, under 2 uA} 100 450 0 0 0.15 0.15 {}
C {nfet.sym} 60 600 0 0 {name=N10 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 40 600 0 0 {name=l32 lab=ref_gate}
C {lab_pin.sym} 80 630 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 80 600 0 1 {name=l34 lab=vss}
T {senses the reference: a copy of
N8 at its own Vgs, so it beats
R3 by 3x at every corner} -60 645 0 0 0.15 0.15 {}
C {nfet.sym} 580 600 0 0 {name=N11 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 600 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 560 600 0 0 {name=l36 lab=start}
C {lab_pin.sym} 600 630 0 1 {name=l37 lab=ref_drain}
C {lab_pin.sym} 600 600 0 1 {name=l38 lab=vss}
T {pulls ref_drain up while the
reference is off; off once
start falls} 620 610 0 0 0.15 0.15 {}

T {swing reference} 1260 -40 0 0 0.3 0.3 {}
C {res.sym} 1320 160 0 0 {name=R4 value='1.00k*rscale' m=1}
C {lab_pin.sym} 1320 130 0 1 {name=l39 lab=vdd}
T {swing target = N13 current x R4,
which follows Vgs of N8 over R1} 1340 150 0 0 0.15 0.15 {}
C {pfet.sym} 1200 160 2 1 {name=N44 model=pmos_slvt l=21n nfin=16}
C {lab_pin.sym} 1220 130 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1220 160 0 1 {name=l148 lab=vdd}
N 1220 190 1220 230 {lab=swing_ref}
N 1220 230 1320 230 {lab=swing_ref}
N 1180 160 1180 230 {lab=swing_ref}
N 1180 230 1220 230 {lab=swing_ref}
T {load flavour across R4. Hot it
takes 10 % of the R4 current and
holds the swing near |Vtp|; cold it
lets go, so the swing grows with
|Vtp| and the diode half of the
stage load still conducts at the
low level} 1000 250 0 0 0.15 0.15 {}
N 1320 190 1320 230 {lab=swing_ref}
N 1320 230 1320 270 {lab=swing_ref}
C {lab_pin.sym} 1320 230 0 1 {name=l40 lab=swing_ref}
C {nfet.sym} 1300 300 0 0 {name=N13 model=nmos_lvt l=336n nfin=256}
C {lab_pin.sym} 1280 300 0 0 {name=l44 lab=swing_gate}
C {lab_pin.sym} 1320 330 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l46 lab=vss}
T {copy of N43; at 336 nm vdd on
its drain moves it little, so
it needs no cascode} 1340 320 0 0 0.15 0.15 {}

T {tail replica and current ranges} 1500 -40 0 0 0.3 0.3 {}
N 1520 40 1520 100 {lab=pbias}
C {pfet.sym} 1540 100 2 1 {name=N14 model=pmos_lvt l=42n nfin=40}
C {lab_pin.sym} 1560 70 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1560 100 0 1 {name=l48 lab=vdd}
T {base leg, range 0} 1580 110 0 0 0.15 0.15 {}
C {pfet.sym} 1780 100 2 1 {name=N15 model=pmos_lvt l=42n nfin=15}
C {lab_pin.sym} 1760 100 0 0 {name=l49 lab=leg0_gate}
C {lab_pin.sym} 1800 70 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1800 100 0 1 {name=l51 lab=vdd}
T {range0 leg, 15/40 of N14} 1820 110 0 0 0.15 0.15 {}
C {pfet.sym} 2020 100 2 1 {name=N16 model=pmos_lvt l=42n nfin=34}
C {lab_pin.sym} 2000 100 0 0 {name=l52 lab=leg1_gate}
C {lab_pin.sym} 2040 70 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2040 100 0 1 {name=l54 lab=vdd}
T {range1 leg; by fin ratio the ranges give
1, 1.38, 1.85 and 2.23 times range 0} 2060 110 0 0 0.15 0.15 {}
N 1560 130 1560 200 {lab=vbn_replica}
N 1800 130 1800 200 {lab=vbn_replica}
N 2040 130 2040 200 {lab=vbn_replica}
N 1560 200 1680 200 {lab=vbn_replica}
N 1680 200 1800 200 {lab=vbn_replica}
N 1800 200 2040 200 {lab=vbn_replica}
C {lab_pin.sym} 2040 200 0 1 {name=l55 lab=vbn_replica}
N 1560 200 1560 270 {lab=vbn_replica}
C {nfet.sym} 1540 300 0 0 {name=N21 model=nmos_lvt l=21n nfin=26}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1560 300 0 1 {name=l57 lab=vss}
T {pair replica at 1/8, gate at vdd
like the on side of a stage} 1420 345 0 0 0.15 0.15 {}
N 1560 330 1560 400 {lab=replica_tail}
N 1560 400 1560 470 {lab=replica_tail}
C {lab_pin.sym} 1560 400 0 0 {name=l58 lab=replica_tail}
C {nfet.sym} 1540 500 0 0 {name=N22 model=nmos_lvt l=42n nfin=26}
C {lab_pin.sym} 1520 500 0 0 {name=l59 lab=vbn_drive}
C {lab_pin.sym} 1560 530 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1560 500 0 1 {name=l61 lab=vss}
T {tail replica at 1/8; its drain
sits where a stage tail does} 1420 545 0 0 0.15 0.15 {}
N 1680 200 1680 250 {lab=vbn_replica}
N 1680 250 1760 250 {lab=vbn_replica}
N 1760 250 1760 300 {lab=vbn_replica}
C {nfet.sym} 1780 300 0 0 {name=N23 model=nmos_slvt l=21n nfin=512}
C {lab_pin.sym} 1800 270 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1800 300 0 1 {name=l63 lab=vss}
T {follower closes the replica loop
with little drop, so the legs keep
their headroom; 512 fins run
deep in weak inversion} 1820 300 0 0 0.15 0.15 {}
N 1800 330 1800 400 {lab=vbn_drive}
N 1800 400 1800 470 {lab=vbn_drive}
C {lab_pin.sym} 1800 400 0 1 {name=l64 lab=vbn_drive}
C {nfet.sym} 1780 500 0 0 {name=N24 model=nmos_lvt l=42n nfin=12}
C {lab_pin.sym} 1760 500 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 1800 530 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1800 500 0 1 {name=l67 lab=vss}
T {follower bias, about 7 uA} 1820 510 0 0 0.15 0.15 {}

C {pfet.sym} 2260 100 2 1 {name=N17 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2240 100 0 0 {name=l68 lab=range0}
C {lab_pin.sym} 2280 70 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2280 100 0 1 {name=l70 lab=vdd}
N 2280 130 2280 200 {lab=leg0_gate}
N 2280 200 2280 270 {lab=leg0_gate}
C {lab_pin.sym} 2280 200 0 1 {name=l71 lab=leg0_gate}
C {nfet.sym} 2260 300 0 0 {name=N18 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2240 300 0 0 {name=l72 lab=range0}
C {lab_pin.sym} 2280 330 0 1 {name=l73 lab=pbias}
C {lab_pin.sym} 2280 300 0 1 {name=l74 lab=vss}
T {switch the leg gate between
pbias and vdd, so no switch
sits in the current path} 2200 345 0 0 0.15 0.15 {}
C {pfet.sym} 2500 100 2 1 {name=N19 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2480 100 0 0 {name=l75 lab=range1}
C {lab_pin.sym} 2520 70 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2520 100 0 1 {name=l77 lab=vdd}
N 2520 130 2520 200 {lab=leg1_gate}
N 2520 200 2520 270 {lab=leg1_gate}
C {lab_pin.sym} 2520 200 0 1 {name=l78 lab=leg1_gate}
C {nfet.sym} 2500 300 0 0 {name=N20 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2480 300 0 0 {name=l79 lab=range1}
C {lab_pin.sym} 2520 330 0 1 {name=l80 lab=pbias}
C {lab_pin.sym} 2520 300 0 1 {name=l81 lab=vss}
T {as N17 and N18} 2540 310 0 0 0.15 0.15 {}

T {load replica and swing amplifier} 2740 -40 0 0 0.3 0.3 {}
C {pfet.sym} 2780 100 2 0 {name=N25 model=pmos_slvt l=21n nfin=168}
C {lab_pin.sym} 2760 70 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2760 100 0 0 {name=l83 lab=vdd}
T {diode half at 1/2} 2700 20 0 0 0.15 0.15 {}
C {pfet.sym} 2900 100 2 1 {name=N26 model=pmos_slvt l=21n nfin=88}
C {lab_pin.sym} 2880 100 0 0 {name=l84 lab=vbp_drive}
C {lab_pin.sym} 2920 70 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2920 100 0 1 {name=l86 lab=vdd}
T {biased half at 1/2; at 1/8 the
offsets of N26 and N28 against
the stages moved the gain most} 2940 110 0 0 0.15 0.15 {}
N 2800 100 2800 130 {lab=replica}
N 2760 130 2800 130 {lab=replica}
N 2800 130 2840 130 {lab=replica}
N 2840 130 2920 130 {lab=replica}
N 2840 130 2840 200 {lab=replica}
N 2840 200 2840 270 {lab=replica}
C {lab_pin.sym} 2840 200 0 1 {name=l87 lab=replica}
C {nfet.sym} 2820 300 0 0 {name=N27 model=nmos_lvt l=21n nfin=104}
C {lab_pin.sym} 2800 300 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2840 300 0 1 {name=l89 lab=vss}
T {pair replica, on side} 2860 320 0 0 0.15 0.15 {}
N 2840 330 2840 400 {lab=load_tail}
N 2840 400 2840 470 {lab=load_tail}
C {lab_pin.sym} 2840 400 0 1 {name=l90 lab=load_tail}
C {nfet.sym} 2820 500 0 0 {name=N28 model=nmos_lvt l=42n nfin=104}
C {lab_pin.sym} 2800 500 0 0 {name=l91 lab=vbn_drive}
C {lab_pin.sym} 2840 530 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2840 500 0 1 {name=l93 lab=vss}
T {tail replica, the stage current
at 1/2} 2860 510 0 0 0.15 0.15 {}

C {pfet.sym} 3100 100 2 0 {name=N29 model=pmos_slvt l=84n nfin=256}
C {lab_pin.sym} 3080 70 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 3080 100 0 0 {name=l95 lab=vdd}
C {pfet.sym} 3260 100 2 1 {name=N30 model=pmos_slvt l=84n nfin=256}
C {lab_pin.sym} 3280 70 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 3280 100 0 1 {name=l97 lab=vdd}
T {mirror load, wide so amp_mirror sits
near the middle of the vbp range and
the systematic offset stays within
+-9 mV; 84 nm for gain} 3300 110 0 0 0.15 0.15 {}
N 3120 100 3240 100 {lab=amp_mirror}
N 3120 100 3120 130 {lab=amp_mirror}
N 3080 130 3120 130 {lab=amp_mirror}
N 3080 130 3080 200 {lab=amp_mirror}
N 3080 200 3080 270 {lab=amp_mirror}
C {lab_pin.sym} 3080 200 0 0 {name=l98 lab=amp_mirror}
C {nfet.sym} 3060 300 0 0 {name=N31 model=nmos_lvt l=84n nfin=256}
C {lab_pin.sym} 3040 300 0 0 {name=l99 lab=replica}
C {lab_pin.sym} 3080 300 0 1 {name=l100 lab=vss}
C {nfet.sym} 3300 300 0 1 {name=N32 model=nmos_lvt l=84n nfin=256}
C {lab_pin.sym} 3320 300 0 1 {name=l101 lab=swing_ref}
C {lab_pin.sym} 3280 300 0 0 {name=l102 lab=vss}
T {input pair; a replica low level
above swing_ref raises vbp. 256
fins for a small offset} 3340 330 0 0 0.15 0.15 {}
N 3280 130 3280 200 {lab=vbp_drive}
N 3280 200 3280 270 {lab=vbp_drive}
N 3280 200 3400 200 {lab=vbp_drive}
C {lab_pin.sym} 3280 200 0 0 {name=l103 lab=vbp_drive}
C {capa.sym} 3400 230 0 0 {name=C2 value='20f*cscale' m=1}
C {lab_pin.sym} 3400 260 0 1 {name=l104 lab=vss}
N 3080 330 3080 400 {lab=amp_tail}
N 3080 400 3180 400 {lab=amp_tail}
N 3180 400 3280 400 {lab=amp_tail}
N 3280 400 3280 330 {lab=amp_tail}
N 3180 400 3180 470 {lab=amp_tail}
C {lab_pin.sym} 3180 400 0 1 {name=l105 lab=amp_tail}
C {nfet.sym} 3160 500 0 0 {name=N33 model=nmos_lvt l=42n nfin=512}
C {lab_pin.sym} 3140 500 0 0 {name=l106 lab=nbias}
C {lab_pin.sym} 3180 530 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3180 500 0 1 {name=l108 lab=vss}
T {16 reference currents: the
amplifier drives vbp and the
vbp filter resistor directly} 3200 510 0 0 0.15 0.15 {}

T {bias filter and bypass} 3620 -40 0 0 0.3 0.3 {}
C {pfet.sym} 3660 100 2 1 {name=N34 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3680 70 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3680 100 0 1 {name=l110 lab=vdd}
N 3680 130 3680 200 {lab=bias_slow}
N 3680 200 3680 270 {lab=bias_slow}
C {lab_pin.sym} 3680 200 0 1 {name=l111 lab=bias_slow}
N 3640 100 3640 200 {lab=bias_fast}
N 3640 200 3640 300 {lab=bias_fast}
C {lab_pin.sym} 3640 200 0 0 {name=l112 lab=bias_fast}
C {nfet.sym} 3660 300 0 0 {name=N35 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3680 330 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 3680 300 0 1 {name=l114 lab=vss}
T {bias_fast inverted} 3560 345 0 0 0.15 0.15 {}

C {res.sym} 3920 160 0 0 {name=R5 value='8k*rscale' m=1}
C {lab_pin.sym} 3920 130 0 0 {name=l115 lab=vbn_resistor}
C {nfet.sym} 3760 130 0 0 {name=N54 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 3780 100 0 1 {name=l175 lab=vbn_drive}
C {lab_pin.sym} 3740 130 0 0 {name=l176 lab=bias_slow}
C {lab_pin.sym} 3780 160 0 1 {name=l177 lab=vbn_resistor}
C {lab_pin.sym} 3780 130 0 1 {name=l178 lab=vss}
T {N54 and N55 open the filter
resistors while bias_fast is high,
so the drive nodes carry no
charging current at all} 3440 160 0 0 0.15 0.15 {}
T {filter pole near 100 kHz} 3760 20 0 0 0.15 0.15 {}
N 3920 190 3920 250 {lab=vbn_filter}
N 3920 250 3920 300 {lab=vbn_filter}
N 3920 250 3980 250 {lab=vbn_filter}
N 3980 250 3980 340 {lab=vbn_filter}
N 3980 340 4060 340 {lab=vbn_filter}
N 4060 340 4060 310 {lab=vbn_filter}
C {lab_pin.sym} 3920 250 0 0 {name=l116 lab=vbn_filter}
C {capa.sym} 3920 330 0 0 {name=C3 value='200p*cscale' m=1}
C {lab_pin.sym} 3920 360 0 0 {name=l117 lab=vss}
T {200 pF keeps R5 at 8 kOhm, so
its own noise stays low} 3760 380 0 0 0.15 0.15 {}
C {nfet.sym} 4040 280 0 0 {name=N36 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 4020 280 0 0 {name=l118 lab=bias_slow}
C {lab_pin.sym} 4060 280 0 1 {name=l119 lab=vss}
N 4060 250 4060 150 {lab=vbn}
N 4060 150 4120 150 {lab=vbn}
N 4120 150 4180 150 {lab=vbn}
N 4180 150 4180 250 {lab=vbn}
C {lab_pin.sym} 4120 150 0 0 {name=l120 lab=vbn}
C {nfet.sym} 4160 280 0 0 {name=N37 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 4140 280 0 0 {name=l121 lab=bias_fast}
C {lab_pin.sym} 4180 310 0 1 {name=l122 lab=vbn_drive}
C {lab_pin.sym} 4180 280 0 1 {name=l123 lab=vss}
T {N36 joins the filtered node, N37
bypasses it while bias_fast is high.
Both are wide: the on switch is in
series with C3 and its noise is not
filtered} 4080 380 0 0 0.15 0.15 {}

C {res.sym} 3920 560 0 0 {name=R6 value='16k*rscale' m=1}
C {lab_pin.sym} 3920 530 0 0 {name=l124 lab=vbp_resistor}
C {pfet.sym} 3760 530 0 0 {name=N55 model=pmos_slvt l=21n nfin=128}
C {lab_pin.sym} 3780 500 0 1 {name=l179 lab=vbp_drive}
C {lab_pin.sym} 3740 530 0 0 {name=l180 lab=bias_fast}
C {lab_pin.sym} 3780 560 0 1 {name=l181 lab=vbp_resistor}
C {lab_pin.sym} 3780 530 0 1 {name=l182 lab=vdd}
T {16 kOhm with 100 pF, the
same pole as R5 and C3} 3620 440 0 0 0.15 0.15 {}
N 3920 590 3920 650 {lab=vbp_filter}
N 3920 650 3920 700 {lab=vbp_filter}
N 3920 650 3980 650 {lab=vbp_filter}
N 3980 650 3980 740 {lab=vbp_filter}
N 3980 740 4060 740 {lab=vbp_filter}
N 4060 740 4060 710 {lab=vbp_filter}
C {lab_pin.sym} 3920 650 0 0 {name=l125 lab=vbp_filter}
C {capa.sym} 3920 730 0 0 {name=C4 value='100p*cscale' m=1}
C {lab_pin.sym} 3920 760 0 0 {name=l126 lab=vdd}
T {to vdd, as the loads are} 3760 780 0 0 0.15 0.15 {}
C {pfet.sym} 4040 680 0 0 {name=N38 model=pmos_lvt l=42n nfin=512}
C {lab_pin.sym} 4020 680 0 0 {name=l127 lab=bias_fast}
C {lab_pin.sym} 4060 680 0 1 {name=l128 lab=vdd}
N 4060 650 4060 550 {lab=vbp}
N 4060 550 4120 550 {lab=vbp}
N 4120 550 4180 550 {lab=vbp}
N 4180 550 4180 650 {lab=vbp}
C {lab_pin.sym} 4120 550 0 0 {name=l129 lab=vbp}
C {pfet.sym} 4160 680 0 0 {name=N39 model=pmos_slvt l=21n nfin=256}
C {lab_pin.sym} 4140 680 0 0 {name=l130 lab=bias_slow}
C {lab_pin.sym} 4180 710 0 1 {name=l131 lab=vbp_drive}
C {lab_pin.sym} 4180 680 0 1 {name=l132 lab=vdd}
T {as N36 and N37, PMOS for the
higher vbp level} 4200 720 0 0 0.15 0.15 {}
T {N38 is lvt at 42 nm with 512 fins. Right after
power-up vbp_filter sits near vdd, and an slvt
switch there leaked into vbp and lifted it by
about 5 mV at ss. 512 fins keep its noise in
slow mode at that of the slvt switch} 3760 820 0 0 0.15 0.15 {}

T {vrest} 4380 -40 0 0 0.3 0.3 {}
C {nfet.sym} 4420 300 0 0 {name=N40 model=nmos_lvt l=42n nfin=28}
C {lab_pin.sym} 4440 270 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 4400 300 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 4440 300 0 1 {name=l135 lab=vss}
T {follower of the varactor's flavour
and length, so vrest tracks its
threshold} 4460 310 0 0 0.15 0.15 {}
N 4440 330 4440 400 {lab=vrest}
N 4440 400 4440 470 {lab=vrest}
C {lab_pin.sym} 4440 400 0 1 {name=l136 lab=vrest}
C {nfet.sym} 4420 500 0 0 {name=N41 model=nmos_lvt l=42n nfin=12}
C {lab_pin.sym} 4400 500 0 0 {name=l137 lab=vbn_drive}
C {lab_pin.sym} 4440 530 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 4440 500 0 1 {name=l139 lab=vss}
T {sink from the replica, keeps vrest
low in impedance as the far end
of the loop resistor} 4460 510 0 0 0.15 0.15 {}

C {pfet.sym} 1300 440 2 1 {name=N42 model=pmos_lvt l=84n nfin=256}
C {lab_pin.sym} 1280 440 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 1320 410 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1320 440 0 1 {name=l142 lab=vdd}
T {copy of N3, so the swing follows
the R1 current as the tails do,
with no weak-inversion ratio
between them} 1340 420 0 0 0.15 0.15 {}
N 1320 470 1320 530 {lab=swing_gate}
N 1320 530 1320 570 {lab=swing_gate}
C {lab_pin.sym} 1320 530 0 1 {name=l143 lab=swing_gate}
C {nfet.sym} 1300 600 0 0 {name=N43 model=nmos_lvt l=336n nfin=256}
C {lab_pin.sym} 1280 600 0 0 {name=l144 lab=swing_gate}
C {lab_pin.sym} 1320 630 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l146 lab=vss}
T {swing diode; 336 nm takes it
towards strong inversion, which
shrinks the current error of an
offset. At 672 nm its gate voltage
left N42 near triode at 125 C with
fast passives} 1340 620 0 0 0.15 0.15 {}

C {res.sym} 3440 560 0 0 {name=R7 value='8k*rscale' m=1}
C {lab_pin.sym} 3440 530 0 0 {name=l183 lab=vbn_drive}
N 3440 590 3440 620 {lab=vbn_damp}
C {lab_pin.sym} 3440 605 0 0 {name=l184 lab=vbn_damp}
C {capa.sym} 3440 650 0 0 {name=C5 value='0.25p*cscale' m=1}
C {lab_pin.sym} 3440 680 0 0 {name=l185 lab=vss}
C {res.sym} 3540 560 0 0 {name=R8 value='16k*rscale' m=1}
C {lab_pin.sym} 3540 530 0 1 {name=l186 lab=vbp_drive}
N 3540 590 3540 620 {lab=vbp_damp}
C {lab_pin.sym} 3540 605 0 1 {name=l187 lab=vbp_damp}
C {capa.sym} 3540 650 0 0 {name=C6 value='0.125p*cscale' m=1}
C {lab_pin.sym} 3540 680 0 1 {name=l188 lab=vdd}
T {With the filter resistors open in fast
mode, the replica loop and the swing
amplifier rang for 3 ns after a code step
at ss. R7 with C5 and R8 with C6 put back
the resistive load that R5 and R6 gave
them. Their capacitors are small, so they
charge in 2 ns and leave the drive nodes
still within 0.1 mV at 8 ns} 3360 700 0 0 0.15 0.15 {}

T {C3 charges from a copy of the
follower while bias_fast is high,
so N23 and the tail legs never
carry that current} 3620 980 0 0 0.15 0.15 {}
C {nfet.sym} 3700 1100 0 0 {name=N45 model=nmos_slvt l=21n nfin=512}
C {lab_pin.sym} 3680 1100 0 0 {name=l149 lab=vbn_replica}
C {lab_pin.sym} 3720 1070 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 3720 1100 0 1 {name=l151 lab=vss}
T {copy of N23} 3740 1110 0 0 0.15 0.15 {}
N 3720 1130 3720 1200 {lab=vbn_charge}
N 3720 1200 3880 1200 {lab=vbn_charge}
C {lab_pin.sym} 3800 1200 3 0 {name=l152 lab=vbn_charge}
C {nfet.sym} 3700 1230 0 0 {name=N46 model=nmos_lvt l=42n nfin=12}
C {lab_pin.sym} 3680 1230 0 0 {name=l153 lab=nbias}
C {lab_pin.sym} 3720 1260 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 3720 1230 0 1 {name=l155 lab=vss}
T {copy of N24, so vbn_charge
settles on vbn_drive} 3560 1280 0 0 0.15 0.15 {}
C {nfet.sym} 3860 1230 0 0 {name=N47 model=nmos_slvt l=21n nfin=128}
C {lab_pin.sym} 3840 1230 0 0 {name=l156 lab=bias_fast}
C {lab_pin.sym} 3880 1260 0 1 {name=l157 lab=vbn_filter}
C {lab_pin.sym} 3880 1230 0 1 {name=l158 lab=vss}
T {open with bias_fast low, so only
R5 feeds C3; 128 fins as N36} 3900 1200 0 0 0.15 0.15 {}

T {C4 charges from a follower of
the amplifier output for the same
reason} 3620 1380 0 0 0.15 0.15 {}
C {pfet.sym} 3700 1480 2 0 {name=N50 model=pmos_slvt l=84n nfin=60}
C {lab_pin.sym} 3680 1450 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 3680 1480 0 0 {name=l160 lab=vdd}
C {pfet.sym} 3860 1480 2 1 {name=N51 model=pmos_slvt l=84n nfin=60}
C {lab_pin.sym} 3880 1450 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 3880 1480 0 1 {name=l162 lab=vdd}
T {The gain is only about 13 at 125 C, so
the offset follows the gap between the
mirror diode and vbp. 60 fins centre it,
from -1.8 mV hot to +2.1 mV at ss} 3900 1430 0 0 0.15 0.15 {}
N 3720 1480 3840 1480 {lab=charge_mirror}
N 3720 1480 3720 1510 {lab=charge_mirror}
N 3680 1510 3720 1510 {lab=charge_mirror}
N 3680 1510 3680 1650 {lab=charge_mirror}
C {lab_pin.sym} 3680 1580 0 0 {name=l163 lab=charge_mirror}
C {nfet.sym} 3660 1680 0 0 {name=N48 model=nmos_slvt l=84n nfin=64}
C {lab_pin.sym} 3640 1680 0 0 {name=l164 lab=vbp_drive}
C {lab_pin.sym} 3680 1680 0 1 {name=l165 lab=vss}
C {nfet.sym} 3900 1680 0 1 {name=N49 model=nmos_slvt l=84n nfin=64}
C {lab_pin.sym} 3880 1680 0 0 {name=l166 lab=vss}
T {slvt input pair, so the tail
keeps its headroom at the lowest
vbp (SS, -40 C)} 3940 1700 0 0 0.15 0.15 {}
N 3880 1510 3880 1650 {lab=vbp_charge}
N 3880 1580 3960 1580 {lab=vbp_charge}
N 3960 1580 3960 1680 {lab=vbp_charge}
N 3920 1680 3960 1680 {lab=vbp_charge}
N 3960 1580 4080 1580 {lab=vbp_charge}
C {lab_pin.sym} 3880 1580 0 0 {name=l167 lab=vbp_charge}
N 3680 1710 3680 1760 {lab=charge_tail}
N 3680 1760 3780 1760 {lab=charge_tail}
N 3780 1760 3880 1760 {lab=charge_tail}
N 3880 1760 3880 1710 {lab=charge_tail}
N 3780 1760 3780 1800 {lab=charge_tail}
C {lab_pin.sym} 3780 1760 3 0 {name=l168 lab=charge_tail}
C {nfet.sym} 3760 1830 0 0 {name=N52 model=nmos_lvt l=42n nfin=128}
C {lab_pin.sym} 3740 1830 0 0 {name=l169 lab=nbias}
C {lab_pin.sym} 3780 1860 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 3780 1830 0 1 {name=l171 lab=vss}
T {four reference currents, which slew C4 over
its 0.3 V in about 0.4 us} 3800 1850 0 0 0.15 0.15 {}
C {pfet.sym} 4100 1610 0 0 {name=N53 model=pmos_slvt l=21n nfin=64}
C {lab_pin.sym} 4080 1610 0 0 {name=l172 lab=bias_slow}
C {lab_pin.sym} 4120 1640 0 1 {name=l173 lab=vbp_filter}
C {lab_pin.sym} 4120 1610 0 1 {name=l174 lab=vdd}
N 4080 1580 4120 1580 {lab=vbp_charge}
T {open with bias_fast low, as N47} 4140 1600 0 0 0.15 0.15 {}

C {code_shown.sym} 0 900 0 0 {name=wires only_toplevel=false value="Cw_pbias pbias vss \{cwire*max(cscale,1)\}
Cw_ref_drain ref_drain vss \{cwire*max(cscale,1)\}
Cw_ref_source ref_source vss \{cwire*max(cscale,1)\}
Cw_ref_gate ref_gate vss \{cwire*max(cscale,1)\}
Cw_start start vss \{cwire*max(cscale,1)\}
Cw_cascode cascode vss \{cwire*max(cscale,1)\}
Cw_nbias nbias vss \{cwire*max(cscale,1)\}
Cw_swing_ref swing_ref vss \{cwire*max(cscale,1)\}
Cw_swing_gate swing_gate vss \{cwire*max(cscale,1)\}
Cw_vbn_replica vbn_replica vss \{cwire*max(cscale,1)\}
Cw_replica_tail replica_tail vss \{cwire*max(cscale,1)\}
Cw_vbn_drive vbn_drive vss \{cwire*max(cscale,1)\}
Cw_leg0_gate leg0_gate vss \{cwire*max(cscale,1)\}
Cw_leg1_gate leg1_gate vss \{cwire*max(cscale,1)\}
Cw_replica replica vss \{cwire*max(cscale,1)\}
Cw_load_tail load_tail vss \{cwire*max(cscale,1)\}
Cw_amp_mirror amp_mirror vss \{cwire*max(cscale,1)\}
Cw_amp_tail amp_tail vss \{cwire*max(cscale,1)\}
Cw_vbp_drive vbp_drive vss \{cwire*max(cscale,1)\}
Cw_bias_slow bias_slow vss \{cwire*max(cscale,1)\}
Cw_vbn_filter vbn_filter vss \{cwire*max(cscale,1)\}
Cw_vbn_charge vbn_charge vss \{cwire*max(cscale,1)\}
Cw_vbn_damp vbn_damp vss \{cwire*max(cscale,1)\}
Cw_vbp_damp vbp_damp vss \{cwire*max(cscale,1)\}
Cw_vbn_resistor vbn_resistor vss \{cwire*max(cscale,1)\}
Cw_vbp_resistor vbp_resistor vss \{cwire*max(cscale,1)\}
Cw_vbp_charge vbp_charge vss \{cwire*max(cscale,1)\}
Cw_charge_mirror charge_mirror vss \{cwire*max(cscale,1)\}
Cw_charge_tail charge_tail vss \{cwire*max(cscale,1)\}
Cw_vbp_filter vbp_filter vss \{cwire*max(cscale,1)\}
Cw_vbn vbn vss \{cwire*max(cscale,1)\}
Cw_vbp vbp vss \{cwire*max(cscale,1)\}
Cw_vrest vrest vss \{cwire*max(cscale,1)\}"}
