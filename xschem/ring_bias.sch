v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}

C {opin.sym} -400 -300 0 0 {name=p1 lab=vbn}
C {opin.sym} -400 -260 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 -220 0 0 {name=p3 lab=vrest}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=range0}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=range1}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=42n nfin=10 spiceprefix=}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {threshold reference: its gate-source voltage
across R1 sets the current, which rises when
cold} 40 40 0 0 0.2 0.2 {}
C {nfet.sym} 460 0 0 0 {name=N2 model=nmos_lvt l=42n nfin=8 spiceprefix=}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {closes the loop that holds N1 at the R1 current} 500 40 0 0 0.2 0.2 {}
C {res.sym} 920 0 0 0 {name=R1 value='10k*rscale' footprint=1206 device=resistor m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {sets the reference current, Vgs of N1 over R1} 960 40 0 0 0.2 0.2 {}
C {pfet.sym} 1380 0 0 0 {name=N3 model=pmos_lvt l=42n nfin=16 spiceprefix=}
C {lab_pin.sym} 1400 -30 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1360 0 0 0 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1400 30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {reference mirror diode} 1420 40 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N4 model=pmos_lvt l=42n nfin=16 spiceprefix=}
C {lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 300 0 0 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {mirror into N1} 40 340 0 0 0.2 0.2 {}
C {pfet.sym} 460 300 0 0 {name=N5 model=pmos_lvt l=42n nfin=1 spiceprefix=}
C {lab_pin.sym} 480 270 0 0 {name=l19 sig_type=std_logic lab=start}
C {lab_pin.sym} 440 300 0 0 {name=l20 sig_type=std_logic lab=gate}
C {lab_pin.sym} 480 330 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {weak pull-up, so the start-up inverter trips low
and lets go once the gate node rises} 500 340 0 0 0.2 0.2 {}
C {nfet.sym} 920 300 0 0 {name=N6 model=nmos_lvt l=21n nfin=4 spiceprefix=}
C {lab_pin.sym} 940 270 0 0 {name=l23 sig_type=std_logic lab=start}
C {lab_pin.sym} 900 300 0 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 940 330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {start-up inverter pull-down} 960 340 0 0 0.2 0.2 {}
C {nfet.sym} 1380 300 0 0 {name=N7 model=nmos_lvt l=21n nfin=1 spiceprefix=}
C {lab_pin.sym} 1400 270 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1360 300 0 0 {name=l28 sig_type=std_logic lab=start}
C {lab_pin.sym} 1400 330 0 0 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1400 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {start-up leak, pulls pb down and feeds R1 while
the reference is off} 1420 340 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N8 model=pmos_lvt l=42n nfin=30 spiceprefix=}
C {lab_pin.sym} 20 570 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l32 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {range 0 current into the tail replica} 40 640 0 0 0.2 0.2 {}
C {pfet.sym} 460 600 0 0 {name=N9 model=pmos_lvt l=42n nfin=6 spiceprefix=}
C {lab_pin.sym} 480 570 0 0 {name=l35 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 440 600 0 0 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 630 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {range0 leg, 20 % of N8} 500 640 0 0 0.2 0.2 {}
C {nfet.sym} 920 600 0 0 {name=N10 model=nmos_slvt l=21n nfin=8 spiceprefix=}
C {lab_pin.sym} 940 570 0 0 {name=l39 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 900 600 0 0 {name=l40 sig_type=std_logic lab=range0}
C {lab_pin.sym} 940 630 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 600 0 0 {name=l42 sig_type=std_logic lab=vss}
T {range0 switch, slvt to pass vbn} 960 640 0 0 0.2 0.2 {}
C {pfet.sym} 1380 600 0 0 {name=N11 model=pmos_lvt l=42n nfin=14 spiceprefix=}
C {lab_pin.sym} 1400 570 0 0 {name=l43 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1360 600 0 0 {name=l44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1400 630 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 600 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {range1 leg, 47 % of N8} 1420 640 0 0 0.2 0.2 {}
C {nfet.sym} 0 900 0 0 {name=N12 model=nmos_slvt l=21n nfin=8 spiceprefix=}
C {lab_pin.sym} 20 870 0 0 {name=l47 sig_type=std_logic lab=leg1}
C {lab_pin.sym} -20 900 0 0 {name=l48 sig_type=std_logic lab=range1}
C {lab_pin.sym} 20 930 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 900 0 0 {name=l50 sig_type=std_logic lab=vss}
T {range1 switch} 40 940 0 0 0.2 0.2 {}
C {nfet.sym} 460 900 0 0 {name=N13 model=nmos_lvt l=21n nfin=16 spiceprefix=}
C {lab_pin.sym} 480 870 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 900 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 930 0 0 {name=l53 sig_type=std_logic lab=sn}
C {lab_pin.sym} 480 900 0 0 {name=l54 sig_type=std_logic lab=vss}
T {pair replica at 1/8, gate high like the on side
of a stage} 500 940 0 0 0.2 0.2 {}
C {nfet.sym} 920 900 0 0 {name=N14 model=nmos_lvt l=42n nfin=16 spiceprefix=}
C {lab_pin.sym} 940 870 0 0 {name=l55 sig_type=std_logic lab=sn}
C {lab_pin.sym} 900 900 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 930 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 900 0 0 {name=l58 sig_type=std_logic lab=vss}
T {tail replica at 1/8, its gate from its own pair
drain so its drain sits where a stage tail does} 960 940 0 0 0.2 0.2 {}
C {pfet.sym} 1380 900 0 0 {name=N15 model=pmos_slvt l=21n nfin=48 spiceprefix=}
C {lab_pin.sym} 1400 870 0 0 {name=l59 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1360 900 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 930 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 900 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {load replica at 1/8, diode and bias halves in
one; vbp is the low level of a stage} 1420 940 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=N16 model=nmos_lvt l=21n nfin=16 spiceprefix=}
C {lab_pin.sym} 20 1170 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 1200 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l65 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 1200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {pair replica of the vbp leg} 40 1240 0 0 0.2 0.2 {}
C {nfet.sym} 460 1200 0 0 {name=N17 model=nmos_lvt l=42n nfin=16 spiceprefix=}
C {lab_pin.sym} 480 1170 0 0 {name=l67 sig_type=std_logic lab=sp}
C {lab_pin.sym} 440 1200 0 0 {name=l68 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 1230 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l70 sig_type=std_logic lab=vss}
T {tail replica of the vbp leg} 500 1240 0 0 0.2 0.2 {}
C {nfet.sym} 920 1200 0 0 {name=N18 model=nmos_lvt l=42n nfin=28 spiceprefix=}
C {lab_pin.sym} 940 1170 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1230 0 0 {name=l73 sig_type=std_logic lab=vrest}
C {lab_pin.sym} 940 1200 0 0 {name=l74 sig_type=std_logic lab=vss}
T {vrest follower, same flavour and length as the
varactor so vrest tracks its threshold} 960 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1380 1200 0 0 {name=N19 model=nmos_lvt l=42n nfin=12 spiceprefix=}
C {lab_pin.sym} 1400 1170 0 0 {name=l75 sig_type=std_logic lab=vrest}
C {lab_pin.sym} 1360 1200 0 0 {name=l76 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1400 1230 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1200 0 0 {name=l78 sig_type=std_logic lab=vss}
T {follower sink from vbn; vrest must stay low in
impedance as the far end of the loop resistor} 1420 1240 0 0 0.2 0.2 {}
C {code_shown.sym} -400 1560 0 0 {name=wires only_toplevel=false value="Cw_fb fb vss \{cwire*cscale\}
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
