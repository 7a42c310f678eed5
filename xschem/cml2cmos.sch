v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} -300 -600 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 300 0 0 {name=p1 lab=inn}
C {opin.sym} 580 300 0 0 {name=p2 lab=outp}
C {opin.sym} 580 -300 0 0 {name=p3 lab=outn}
C {iopin.sym} -300 -520 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 560 0 0 {name=p5 lab=vss}
C {capa.sym} -230 -300 1 0 {name=Cp value=\{20f*cscale\} m=1}
N -300 -300 -260 -300 {lab=inp}
N -200 -300 -140 -300 {lab=gp}
C {lab_wire.sym} -170 -300 0 0 {name=l1 lab=gp}
C {pfet.sym} -100 -360 2 1 {name=NP1p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -80 -390 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -360 0 1 {name=l3 lab=vdd}
C {nfet.sym} -100 -240 0 0 {name=NN1p model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -80 -210 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -80 -240 0 1 {name=l5 lab=vss}
N -140 -360 -140 -300 {lab=gp}
N -140 -300 -140 -240 {lab=gp}
N -140 -360 -120 -360 {lab=gp}
N -140 -240 -120 -240 {lab=gp}
N -80 -330 -80 -300 {lab=ap}
N -80 -300 -80 -270 {lab=ap}
C {res.sym} -90 -440 1 0 {name=Rp value=\{100k*rscale\} m=1}
N -140 -440 -120 -440 {lab=gp}
N -140 -440 -140 -360 {lab=gp}
N -60 -440 -40 -440 {lab=ap}
N -40 -440 -40 -300 {lab=ap}
N -80 -300 -40 -300 {lab=ap}
N -40 -300 20 -300 {lab=ap}
C {lab_wire.sym} -10 -300 0 0 {name=l6 lab=ap}
T {Cp, Cn: 20 fF, about 15 times the gate they drive,
so little swing is lost} -320 -200 0 0 0.2 0.2 {}
T {Rp, Rn: 100 kOhm hold each first inverter at its
trip point, high-pass corner near 0.5 GHz} -200 -520 0 0 0.2 0.2 {}
T {NP1p, NN1p and the n side: 2 fins,
self-biased gain stage} -200 -180 0 0 0.2 0.2 {}
C {pfet.sym} 60 -360 2 1 {name=NP2p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 80 -390 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 80 -360 0 1 {name=l8 lab=vdd}
C {nfet.sym} 60 -240 0 0 {name=NN2p model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 80 -210 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 80 -240 0 1 {name=l10 lab=vss}
N 20 -360 20 -300 {lab=ap}
N 20 -300 20 -240 {lab=ap}
N 20 -360 40 -360 {lab=ap}
N 20 -240 40 -240 {lab=ap}
N 80 -330 80 -300 {lab=bp}
N 80 -300 80 -270 {lab=bp}
T {NP2p, NN2p and the n side: same P to N
ratio as the gain stage} 20 -460 0 0 0.2 0.2 {}
N 80 -300 300 -300 {lab=bp}
N 300 -300 440 -300 {lab=bp}
C {lab_wire.sym} 120 -300 0 0 {name=l11 lab=bp}
N 300 -300 300 -100 {lab=bp}
N 260 -100 300 -100 {lab=bp}
N 300 -100 300 0 {lab=bp}
N 300 0 160 0 {lab=bp}
N 160 0 160 100 {lab=bp}
N 160 100 200 100 {lab=bp}
C {pfet.sym} 240 -160 2 1 {name=NPXp model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 260 -190 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 260 -160 0 1 {name=l13 lab=vdd}
C {nfet.sym} 240 -40 0 0 {name=NNXp model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 260 -10 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 260 -40 0 1 {name=l15 lab=vss}
N 200 -160 200 -100 {lab=bn}
N 200 -100 200 -40 {lab=bn}
N 200 -160 220 -160 {lab=bn}
N 200 -40 220 -40 {lab=bn}
N 260 -130 260 -100 {lab=bp}
N 260 -100 260 -70 {lab=bp}
C {pfet.sym} 240 40 2 1 {name=NPXn model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 260 10 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 260 40 0 1 {name=l17 lab=vdd}
C {nfet.sym} 240 160 0 0 {name=NNXn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 260 190 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 260 160 0 1 {name=l19 lab=vss}
N 200 40 200 100 {lab=bp}
N 200 100 200 160 {lab=bp}
N 200 40 220 40 {lab=bp}
N 200 160 220 160 {lab=bp}
N 260 70 260 100 {lab=bn}
N 260 100 260 130 {lab=bn}
N 260 100 340 100 {lab=bn}
T {NPXp, NNXp, NPXn, NNXn: one fin, the latch pulls
the edges together and holds the outputs at the
rails when the input stops} 320 -160 0 0 0.2 0.2 {}
N 80 300 340 300 {lab=bn}
N 340 300 440 300 {lab=bn}
C {lab_wire.sym} 120 300 0 0 {name=l20 lab=bn}
N 340 300 340 100 {lab=bn}
N 340 100 340 20 {lab=bn}
N 340 20 140 20 {lab=bn}
N 140 20 140 -100 {lab=bn}
N 140 -100 200 -100 {lab=bn}
C {pfet.sym} 480 -360 2 1 {name=NP3n model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 500 -390 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 500 -360 0 1 {name=l22 lab=vdd}
C {nfet.sym} 480 -240 0 0 {name=NN3n model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 500 -210 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 500 -240 0 1 {name=l24 lab=vss}
N 440 -360 440 -300 {lab=bp}
N 440 -300 440 -240 {lab=bp}
N 440 -360 460 -360 {lab=bp}
N 440 -240 460 -240 {lab=bp}
N 500 -330 500 -300 {lab=outn}
N 500 -300 500 -270 {lab=outn}
N 500 -300 580 -300 {lab=outn}
T {NP3n, NN3n: 4 fins, the same as the outp side so the
two edges match, though outn drives one clk_buf only} 420 -460 0 0 0.2 0.2 {}
C {pfet.sym} 480 240 2 1 {name=NP3p model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 500 210 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 500 240 0 1 {name=l26 lab=vdd}
C {nfet.sym} 480 360 0 0 {name=NN3p model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 500 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 500 360 0 1 {name=l28 lab=vss}
N 440 240 440 300 {lab=bn}
N 440 300 440 360 {lab=bn}
N 440 240 460 240 {lab=bn}
N 440 360 460 360 {lab=bn}
N 500 270 500 300 {lab=outp}
N 500 300 500 330 {lab=outp}
N 500 300 580 300 {lab=outp}
T {NP3p, NN3p: 4 fins for outp, which clocks
the divider and one clk_buf} 420 420 0 0 0.2 0.2 {}
C {capa.sym} -230 300 1 0 {name=Cn value=\{20f*cscale\} m=1}
N -300 300 -260 300 {lab=inn}
N -200 300 -140 300 {lab=gn}
C {lab_wire.sym} -170 300 0 0 {name=l29 lab=gn}
C {pfet.sym} -100 240 2 1 {name=NP1n model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -80 210 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -80 240 0 1 {name=l31 lab=vdd}
C {nfet.sym} -100 360 0 0 {name=NN1n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -80 390 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -80 360 0 1 {name=l33 lab=vss}
N -140 240 -140 300 {lab=gn}
N -140 300 -140 360 {lab=gn}
N -140 240 -120 240 {lab=gn}
N -140 360 -120 360 {lab=gn}
N -80 270 -80 300 {lab=an}
N -80 300 -80 330 {lab=an}
C {res.sym} -90 440 1 0 {name=Rn value=\{100k*rscale\} m=1}
N -140 440 -120 440 {lab=gn}
N -140 360 -140 440 {lab=gn}
N -60 440 -40 440 {lab=an}
N -40 300 -40 440 {lab=an}
N -80 300 -40 300 {lab=an}
N -40 300 20 300 {lab=an}
C {lab_wire.sym} -10 300 0 0 {name=l34 lab=an}
C {pfet.sym} 60 240 2 1 {name=NP2n model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 80 210 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 80 240 0 1 {name=l36 lab=vdd}
C {nfet.sym} 60 360 0 0 {name=NN2n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 80 390 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 80 360 0 1 {name=l38 lab=vss}
N 20 240 20 300 {lab=an}
N 20 300 20 360 {lab=an}
N 20 240 40 240 {lab=an}
N 20 360 40 360 {lab=an}
N 80 270 80 300 {lab=bn}
N 80 300 80 330 {lab=bn}
C {code_shown.sym} -300 600 0 0 {name=wires only_toplevel=false value="Cw_gp gp vss \{cwire*max(cscale,1)\}
Cw_gn gn vss \{cwire*max(cscale,1)\}
Cw_ap ap vss \{cwire*max(cscale,1)\}
Cw_an an vss \{cwire*max(cscale,1)\}
Cw_bp bp vss \{cwire*max(cscale,1)\}
Cw_bn bn vss \{cwire*max(cscale,1)\}
Cw_outp outp vss \{cwire*max(cscale,1)\}
Cw_outn outn vss \{cwire*max(cscale,1)\}"}
