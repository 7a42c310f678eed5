v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}
T {Sampling flop, an arbiter of up against dn} -500 -440 0 0 0.4 0.4 {}
C {ipin.sym} -480 -360 0 0 {name=p1 lab=up}
C {ipin.sym} -480 -330 0 0 {name=p2 lab=dn}
C {opin.sym} -400 -360 0 0 {name=p3 lab=early}
C {iopin.sym} -400 -330 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vss}

T {Arbiter} 200 -300 0 0 0.3 0.3 {}
C {pfet.sym} 300 -200 2 0 {name=Nup_pre_top model=pmos_lvt l=21n nfin=1}
C {pfet.sym} 300 -110 2 0 {name=Nup_pre model=pmos_lvt l=21n nfin=1}
C {pfet.sym} 120 -110 2 0 {name=Nup_hold model=pmos_lvt l=21n nfin=1}
C {nfet.sym} 300 0 0 1 {name=Nup_sense model=nmos_lvt l=21n nfin=2}
C {nfet.sym} 300 90 0 1 {name=Nup_foot model=nmos_lvt l=21n nfin=2}
C {pfet.sym} 500 -200 2 1 {name=Ndn_pre_top model=pmos_lvt l=21n nfin=1}
C {pfet.sym} 500 -110 2 1 {name=Ndn_pre model=pmos_lvt l=21n nfin=1}
C {pfet.sym} 680 -110 2 1 {name=Ndn_hold model=pmos_lvt l=21n nfin=1}
C {nfet.sym} 500 0 0 0 {name=Ndn_sense model=nmos_lvt l=21n nfin=2}
C {nfet.sym} 500 90 0 0 {name=Ndn_foot model=nmos_lvt l=21n nfin=2}
N 280 -170 280 -140 {lab=up_pre}
N 280 -80 280 -55 {lab=up_wins_b}
N 280 -55 280 -30 {lab=up_wins_b}
N 100 -80 280 -80 {lab=up_wins_b}
N 280 30 280 60 {lab=up_foot}
N 520 -170 520 -140 {lab=dn_pre}
N 520 -80 520 -45 {lab=dn_wins_b}
N 520 -45 520 -30 {lab=dn_wins_b}
N 520 -80 700 -80 {lab=dn_wins_b}
N 520 30 520 60 {lab=dn_foot}
N 280 -55 460 -55 {lab=up_wins_b}
N 460 -55 460 0 {lab=up_wins_b}
N 460 0 480 0 {lab=up_wins_b}
N 520 -45 340 -45 {lab=dn_wins_b}
N 340 -45 340 0 {lab=dn_wins_b}
N 340 0 320 0 {lab=dn_wins_b}
C {lab_pin.sym} 280 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l3 lab=up}
C {lab_pin.sym} 280 -170 0 0 {name=l4 lab=up_pre}
C {lab_pin.sym} 280 -110 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -110 0 1 {name=l6 lab=dn}
C {lab_pin.sym} 100 -140 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 100 -110 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 140 -110 0 1 {name=l9 lab=dn_wins_b}
C {lab_pin.sym} 100 -80 0 0 {name=l10 lab=up_wins_b}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l12 lab=up_foot}
C {lab_pin.sym} 280 90 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l14 lab=up}
C {lab_pin.sym} 280 120 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -230 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 520 -200 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 520 -170 0 1 {name=l19 lab=dn_pre}
C {lab_pin.sym} 520 -110 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 480 -110 0 0 {name=l21 lab=up}
C {lab_pin.sym} 700 -140 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 700 -110 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 660 -110 0 0 {name=l24 lab=up_wins_b}
C {lab_pin.sym} 700 -80 0 1 {name=l25 lab=dn_wins_b}
C {lab_pin.sym} 520 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 520 60 0 1 {name=l27 lab=dn_foot}
C {lab_pin.sym} 520 90 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 480 90 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 520 120 0 1 {name=l30 lab=vss}
T {Nup_pre_top: one fin, the precharge has the rest of the period} -500 -215 0 0 0.2 0.2 {}
T {Nup_pre: one fin, in series with the other input so that the winner
stays low until up and dn have both fallen} -500 -150 0 0 0.2 0.2 {}
T {Nup_hold: one fin, it only keeps the losing side high} -500 -95 0 0 0.2 0.2 {}
T {Nup_sense: two fins, the cross-coupled pair sets how fast a close call resolves} -500 -15 0 0 0.2 0.2 {}
T {Nup_foot: two fins as the pair, up itself is the clocked foot} -500 75 0 0 0.2 0.2 {}
T {Ndn_pre_top: one fin, mirror of Nup_pre_top} 760 -215 0 0 0.2 0.2 {}
T {Ndn_pre: one fin, mirror of Nup_pre} 760 -150 0 0 0.2 0.2 {}
T {Ndn_hold: one fin, mirror of Nup_hold} 760 -95 0 0 0.2 0.2 {}
T {Ndn_sense: two fins, mirror of Nup_sense} 760 -15 0 0 0.2 0.2 {}
T {Ndn_foot: two fins, mirror of Nup_foot. Both halves and both
input loads must match, because any difference moves the decision} 760 75 0 0 0.2 0.2 {}

T {Buffers} 200 200 0 0 0.3 0.3 {}
C {pfet.sym} 300 300 2 1 {name=Nup_inv_p model=pmos_lvt l=21n nfin=1}
C {nfet.sym} 300 400 0 0 {name=Nup_inv_n model=nmos_lvt l=21n nfin=1}
N 320 330 320 350 {lab=up_won}
N 320 350 320 370 {lab=up_won}
N 280 300 280 350 {lab=up_wins_b}
N 280 350 280 400 {lab=up_wins_b}
C {lab_pin.sym} 280 350 0 0 {name=l31 lab=up_wins_b}
C {lab_pin.sym} 320 350 0 1 {name=l32 lab=up_won}
C {lab_pin.sym} 320 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 320 400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 430 0 1 {name=l36 lab=vss}
C {pfet.sym} 600 300 2 1 {name=Ndn_inv_p model=pmos_lvt l=21n nfin=1}
C {nfet.sym} 600 400 0 0 {name=Ndn_inv_n model=nmos_lvt l=21n nfin=1}
N 620 330 620 350 {lab=dn_won}
N 620 350 620 370 {lab=dn_won}
N 580 300 580 350 {lab=dn_wins_b}
N 580 350 580 400 {lab=dn_wins_b}
C {lab_pin.sym} 580 350 0 0 {name=l37 lab=dn_wins_b}
C {lab_pin.sym} 620 350 0 1 {name=l38 lab=dn_won}
C {lab_pin.sym} 620 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 620 430 0 1 {name=l42 lab=vss}
T {Nup_inv_p, Nup_inv_n, Ndn_inv_p, Ndn_inv_n: one fin. They keep the
latch off the arbiter, since a load that follows the stored sign
would tilt the next decision} 240 470 0 0 0.2 0.2 {}

T {Latch} 900 160 0 0 0.3 0.3 {}
C {pfet.sym} 900 300 2 1 {name=Nearly_p model=pmos_lvt l=21n nfin=1}
C {nfet.sym} 900 400 0 0 {name=Nearly_n model=nmos_lvt l=21n nfin=1}
C {pfet.sym} 1100 300 2 1 {name=Nlate_p model=pmos_lvt l=21n nfin=1}
C {nfet.sym} 1100 400 0 0 {name=Nlate_n model=nmos_lvt l=21n nfin=1}
C {nfet.sym} 980 560 0 0 {name=Nreset model=nmos_lvt l=21n nfin=2}
C {nfet.sym} 1180 560 0 0 {name=Nset model=nmos_lvt l=21n nfin=2}
N 920 330 920 350 {lab=early}
N 920 350 920 370 {lab=early}
N 880 300 880 350 {lab=late}
N 880 350 880 400 {lab=late}
N 1120 330 1120 350 {lab=late}
N 1120 350 1120 370 {lab=late}
N 1080 300 1080 350 {lab=early}
N 1080 350 1080 400 {lab=early}
N 920 350 1000 350 {lab=early}
N 1000 350 1080 350 {lab=early}
N 1120 350 1200 350 {lab=late}
N 1200 350 1200 220 {lab=late}
N 1200 220 860 220 {lab=late}
N 860 220 860 350 {lab=late}
N 860 350 880 350 {lab=late}
N 1000 350 1000 530 {lab=early}
N 1200 350 1200 530 {lab=late}
C {lab_pin.sym} 920 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 920 400 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1120 270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1120 300 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1120 400 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1120 430 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1000 530 0 0 {name=l51 lab=early}
C {lab_pin.sym} 960 560 0 0 {name=l52 lab=dn_won}
C {lab_pin.sym} 1000 560 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1000 590 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1200 530 0 1 {name=l55 lab=late}
C {lab_pin.sym} 1160 560 0 0 {name=l56 lab=up_won}
C {lab_pin.sym} 1200 560 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1200 590 0 1 {name=l58 lab=vss}
T {Nearly_p, Nearly_n, Nlate_p, Nlate_n: one fin, they only hold
early until the next comparison} 1260 290 0 0 0.2 0.2 {}
T {Nset, Nreset: two fins, enough to overpower the one-fin latch} 1260 545 0 0 0.2 0.2 {}

C {code_shown.sym} -500 700 0 0 {name=wires only_toplevel=false value="Cw_up_pre up_pre vss \{cwire*max(cscale,1)\}
Cw_dn_pre dn_pre vss \{cwire*max(cscale,1)\}
Cw_up_wins_b up_wins_b vss \{cwire*max(cscale,1)\}
Cw_dn_wins_b dn_wins_b vss \{cwire*max(cscale,1)\}
Cw_up_foot up_foot vss \{cwire*max(cscale,1)\}
Cw_dn_foot dn_foot vss \{cwire*max(cscale,1)\}
Cw_up_won up_won vss \{cwire*max(cscale,1)\}
Cw_dn_won dn_won vss \{cwire*max(cscale,1)\}
Cw_early early vss \{cwire*max(cscale,1)\}
Cw_late late vss \{cwire*max(cscale,1)\}"}
