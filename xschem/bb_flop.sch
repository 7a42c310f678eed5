v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling flop, up taken on the rise of dn} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=up}
C {ipin.sym} -200 30 0 0 {name=p1 lab=dn}
C {opin.sym} -200 60 0 0 {name=p2 lab=early}
C {iopin.sym} -200 90 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 200 100 0 0 {name=Nsample_pd model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=sample_mid}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=up}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {first stage is transparent while dn is low} 270 60 0 0 0.18 0.18 {}
C {pfet.sym} 620 100 0 0 {name=Nsample_pc model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=sample}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 640 130 0 1 {name=l7 lab=sample_mid}
C {lab_pin.sym} 640 100 0 1 {name=l8 lab=vdd}
T {one fin, sample only needs to rise before dn} 690 60 0 0 0.18 0.18 {}
C {nfet.sym} 1040 100 0 0 {name=Nsample_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 70 0 1 {name=l9 lab=sample}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=up}
C {lab_pin.sym} 1060 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=l12 lab=vss}
T {one fin, up is long compared with its delay} 1110 60 0 0 0.18 0.18 {}
C {pfet.sym} 1460 100 0 0 {name=Neval_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1480 70 0 1 {name=l13 lab=eval}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 1480 130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 100 0 1 {name=l16 lab=vdd}
T {precharge, evaluates on the rise of dn} 1530 60 0 0 0.18 0.18 {}
C {nfet.sym} 200 360 0 0 {name=Neval_ns model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=eval}
C {lab_pin.sym} 180 360 0 0 {name=l18 lab=sample}
C {lab_pin.sym} 220 390 0 1 {name=l19 lab=eval_mid}
C {lab_pin.sym} 220 360 0 1 {name=l20 lab=vss}
T {two fins so the late case resolves before up rises} 270 320 0 0 0.18 0.18 {}
C {nfet.sym} 620 360 0 0 {name=Neval_nc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 330 0 1 {name=l21 lab=eval_mid}
C {lab_pin.sym} 600 360 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 640 390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 360 0 1 {name=l24 lab=vss}
T {two fins, as its pair} 690 320 0 0 0.18 0.18 {}
C {pfet.sym} 1040 360 0 0 {name=Nstore_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 330 0 1 {name=l25 lab=store}
C {lab_pin.sym} 1020 360 0 0 {name=l26 lab=eval}
C {lab_pin.sym} 1060 390 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 360 0 1 {name=l28 lab=vdd}
T {output stage, must overpower the keeper} 1110 320 0 0 0.18 0.18 {}
C {nfet.sym} 1460 360 0 0 {name=Nstore_nc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1480 330 0 1 {name=l29 lab=store}
C {lab_pin.sym} 1440 360 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 1480 390 0 1 {name=l31 lab=store_mid}
C {lab_pin.sym} 1480 360 0 1 {name=l32 lab=vss}
T {two fins against the keeper} 1530 320 0 0 0.18 0.18 {}
C {nfet.sym} 200 620 0 0 {name=Nstore_ne model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 590 0 1 {name=l33 lab=store_mid}
C {lab_pin.sym} 180 620 0 0 {name=l34 lab=eval}
C {lab_pin.sym} 220 650 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 620 0 1 {name=l36 lab=vss}
T {two fins against the keeper} 270 580 0 0 0.18 0.18 {}
C {pfet.sym} 620 620 0 0 {name=Noutp model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 590 0 1 {name=l37 lab=early}
C {lab_pin.sym} 600 620 0 0 {name=l38 lab=store}
C {lab_pin.sym} 640 650 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 640 620 0 1 {name=l40 lab=vdd}
T {restores the sense, early high when up was high} 690 580 0 0 0.18 0.18 {}
C {nfet.sym} 1040 620 0 0 {name=Noutn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 590 0 1 {name=l41 lab=early}
C {lab_pin.sym} 1020 620 0 0 {name=l42 lab=store}
C {lab_pin.sym} 1060 650 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 620 0 1 {name=l44 lab=vss}
T {two fins into the logic input} 1110 580 0 0 0.18 0.18 {}
C {pfet.sym} 1460 620 0 0 {name=Nkeep_p model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1480 590 0 1 {name=l45 lab=store}
C {lab_pin.sym} 1440 620 0 0 {name=l46 lab=early}
C {lab_pin.sym} 1480 650 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1480 620 0 1 {name=l48 lab=vdd}
T {weak keeper, because store floats for most of the reference period} 1530 580 0 0 0.18 0.18 {}
C {nfet.sym} 200 880 0 0 {name=Nkeep_n model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 220 850 0 1 {name=l49 lab=store}
C {lab_pin.sym} 180 880 0 0 {name=l50 lab=early}
C {lab_pin.sym} 220 910 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 880 0 1 {name=l52 lab=vss}
T {weak keeper, one fin at twice minimum length} 270 840 0 0 0.18 0.18 {}
C {code_shown.sym} 0 1340 0 0 {name=wires only_toplevel=false value="Cw_sample_mid sample_mid vss \{cwire*cscale\}
Cw_sample sample vss \{cwire*cscale\}
Cw_eval eval vss \{cwire*cscale\}
Cw_eval_mid eval_mid vss \{cwire*cscale\}
Cw_store store vss \{cwire*cscale\}
Cw_store_mid store_mid vss \{cwire*cscale\}
Cw_early early vss \{cwire*cscale\}"}
