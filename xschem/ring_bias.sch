v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}

T {Replica bias of the ring and vrest
Drawn by xschem/draw.py from xschem/cells/ring_bias.py} -320 -160 0 0 0.4 0.4 {}
C {opin.sym} -300 40 0 0 {name=p0 lab=vbn}
C {opin.sym} -300 80 0 0 {name=p1 lab=vbp}
C {opin.sym} -300 120 0 0 {name=p2 lab=vrest}
C {ipin.sym} -300 160 0 0 {name=p3 lab=range0}
C {ipin.sym} -300 200 0 0 {name=p4 lab=range1}
C {iopin.sym} -300 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p6 lab=vss}
C {nfet.sym} 100 40 0 0 {name=N1 model=nmos_lvt l=42n nfin=10}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=fb}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vss}
T {threshold reference: its gate-source voltage across R1
sets the current, which rises when cold} 210 20 0 0 0.2 0.2 {}
C {nfet.sym} 620 40 0 0 {name=N2 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=gate}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vss}
T {closes the loop that holds N1 at the R1 current} 730 20 0 0 0.2 0.2 {}
C {res.sym} 1140 40 0 0 {name=R1 value=\'10k*rscale\' m=1}
C {lab_pin.sym} 1140 10 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 1140 70 0 1 {name=l10 lab=vss}
T {sets the reference current, Vgs of N1 over R1} 1250 20 0 0 0.2 0.2 {}
C {pfet.sym} 1660 40 0 0 {name=N3 model=pmos_lvt l=42n nfin=16}
C {lab_pin.sym} 1680 10 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 1640 40 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 1680 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1680 40 0 1 {name=l14 lab=vdd}
T {reference mirror diode} 1770 20 0 0 0.2 0.2 {}
C {pfet.sym} 100 300 0 0 {name=N4 model=pmos_lvt l=42n nfin=16}
C {lab_pin.sym} 120 270 0 1 {name=l15 lab=fb}
C {lab_pin.sym} 80 300 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 120 330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 120 300 0 1 {name=l18 lab=vdd}
T {mirror into N1} 210 280 0 0 0.2 0.2 {}
C {pfet.sym} 620 300 0 0 {name=N5 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 640 270 0 1 {name=l19 lab=start}
C {lab_pin.sym} 600 300 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 640 330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 640 300 0 1 {name=l22 lab=vdd}
T {weak pull-up, so the start-up inverter trips low and
lets go once the gate node rises} 730 280 0 0 0.2 0.2 {}
C {nfet.sym} 1140 300 0 0 {name=N6 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1160 270 0 1 {name=l23 lab=start}
C {lab_pin.sym} 1120 300 0 0 {name=l24 lab=gate}
C {lab_pin.sym} 1160 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1160 300 0 1 {name=l26 lab=vss}
T {start-up inverter pull-down} 1250 280 0 0 0.2 0.2 {}
C {nfet.sym} 1660 300 0 0 {name=N7 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1680 270 0 1 {name=l27 lab=pb}
C {lab_pin.sym} 1640 300 0 0 {name=l28 lab=start}
C {lab_pin.sym} 1680 330 0 1 {name=l29 lab=gate}
C {lab_pin.sym} 1680 300 0 1 {name=l30 lab=vss}
T {start-up leak, pulls pb down and feeds R1 while the
reference is off} 1770 280 0 0 0.2 0.2 {}
C {pfet.sym} 100 560 0 0 {name=N8 model=pmos_lvt l=42n nfin=30}
C {lab_pin.sym} 120 530 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 80 560 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 120 590 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 120 560 0 1 {name=l34 lab=vdd}
T {range 0 current into the tail replica} 210 540 0 0 0.2 0.2 {}
C {pfet.sym} 620 560 0 0 {name=N9 model=pmos_lvt l=42n nfin=6}
C {lab_pin.sym} 640 530 0 1 {name=l35 lab=leg0}
C {lab_pin.sym} 600 560 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 640 590 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 640 560 0 1 {name=l38 lab=vdd}
T {range0 leg, 20 % of N8} 730 540 0 0 0.2 0.2 {}
C {nfet.sym} 1140 560 0 0 {name=N10 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 1160 530 0 1 {name=l39 lab=leg0}
C {lab_pin.sym} 1120 560 0 0 {name=l40 lab=range0}
C {lab_pin.sym} 1160 590 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} 1160 560 0 1 {name=l42 lab=vss}
T {range0 switch, slvt to pass vbn} 1250 540 0 0 0.2 0.2 {}
C {pfet.sym} 1660 560 0 0 {name=N11 model=pmos_lvt l=42n nfin=14}
C {lab_pin.sym} 1680 530 0 1 {name=l43 lab=leg1}
C {lab_pin.sym} 1640 560 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 1680 590 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1680 560 0 1 {name=l46 lab=vdd}
T {range1 leg, 47 % of N8} 1770 540 0 0 0.2 0.2 {}
C {nfet.sym} 100 820 0 0 {name=N12 model=nmos_slvt l=21n nfin=8}
C {lab_pin.sym} 120 790 0 1 {name=l47 lab=leg1}
C {lab_pin.sym} 80 820 0 0 {name=l48 lab=range1}
C {lab_pin.sym} 120 850 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 120 820 0 1 {name=l50 lab=vss}
T {range1 switch} 210 800 0 0 0.2 0.2 {}
C {nfet.sym} 620 820 0 0 {name=N13 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 640 790 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} 600 820 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 640 850 0 1 {name=l53 lab=sn}
C {lab_pin.sym} 640 820 0 1 {name=l54 lab=vss}
T {pair replica at 1/8, gate high like the on side of a
stage} 730 800 0 0 0.2 0.2 {}
C {nfet.sym} 1140 820 0 0 {name=N14 model=nmos_lvt l=42n nfin=16}
C {lab_pin.sym} 1160 790 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 1120 820 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1160 850 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1160 820 0 1 {name=l58 lab=vss}
T {tail replica at 1/8, its gate from its own pair drain so
its drain sits where a stage tail does} 1250 800 0 0 0.2 0.2 {}
C {pfet.sym} 1660 820 0 0 {name=N15 model=pmos_slvt l=21n nfin=48}
C {lab_pin.sym} 1680 790 0 1 {name=l59 lab=vbp}
C {lab_pin.sym} 1640 820 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 1680 850 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1680 820 0 1 {name=l62 lab=vdd}
T {load replica at 1/8, diode and bias halves in one; vbp
is the low level of a stage} 1770 800 0 0 0.2 0.2 {}
C {nfet.sym} 100 1080 0 0 {name=N16 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 120 1050 0 1 {name=l63 lab=vbp}
C {lab_pin.sym} 80 1080 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 120 1110 0 1 {name=l65 lab=sp}
C {lab_pin.sym} 120 1080 0 1 {name=l66 lab=vss}
T {pair replica of the vbp leg} 210 1060 0 0 0.2 0.2 {}
C {nfet.sym} 620 1080 0 0 {name=N17 model=nmos_lvt l=42n nfin=16}
C {lab_pin.sym} 640 1050 0 1 {name=l67 lab=sp}
C {lab_pin.sym} 600 1080 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 640 1110 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 640 1080 0 1 {name=l70 lab=vss}
T {tail replica of the vbp leg} 730 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1080 0 0 {name=N18 model=nmos_lvt l=42n nfin=28}
C {lab_pin.sym} 1160 1050 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1120 1080 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1160 1110 0 1 {name=l73 lab=vrest}
C {lab_pin.sym} 1160 1080 0 1 {name=l74 lab=vss}
T {vrest follower, same flavour and length as the varactor
so vrest tracks its threshold} 1250 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1660 1080 0 0 {name=N19 model=nmos_lvt l=42n nfin=12}
C {lab_pin.sym} 1680 1050 0 1 {name=l75 lab=vrest}
C {lab_pin.sym} 1640 1080 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 1680 1110 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1680 1080 0 1 {name=l78 lab=vss}
T {follower sink from vbn; vrest must stay low in impedance
as the far end of the loop resistor} 1770 1060 0 0 0.2 0.2 {}
C {code_shown.sym} 40 1340 0 0 {name=wires only_toplevel=false value="Cw_fb fb vss \{cwire*cscale\}
Cw_gate gate vss \{cwire*cscale\}
Cw_pb pb vss \{cwire*cscale\}
Cw_start start vss \{cwire*cscale\}
Cw_leg0 leg0 vss \{cwire*cscale\}
Cw_leg1 leg1 vss \{cwire*cscale\}
Cw_vbn vbn vss \{cwire*cscale\}
Cw_sn sn vss \{cwire*cscale\}
Cw_vbp vbp vss \{cwire*cscale\}
Cw_sp sp vss \{cwire*cscale\}
Cw_vrest vrest vss \{cwire*cscale\}"}
