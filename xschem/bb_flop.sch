v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}

T {Sampling flop, up taken on the rise of dn
Drawn by xschem/draw.py from xschem/cells/bb_flop.py} -320 -160 0 0 0.4 0.4 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=up}
C {ipin.sym} -300 80 0 0 {name=p1 lab=dn}
C {opin.sym} -300 120 0 0 {name=p2 lab=early}
C {iopin.sym} -300 160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p4 lab=vss}
C {pfet.sym} 100 40 0 0 {name=Nsample_pd model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=sample_mid}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=up}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {first stage is transparent while dn is low} 210 20 0 0 0.2 0.2 {}
C {pfet.sym} 620 40 0 0 {name=Nsample_pc model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 640 10 0 1 {name=l5 lab=sample}
C {lab_pin.sym} 600 40 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 640 70 0 1 {name=l7 lab=sample_mid}
C {lab_pin.sym} 640 40 0 1 {name=l8 lab=vdd}
T {one fin, sample only needs to rise before dn} 730 20 0 0 0.2 0.2 {}
C {nfet.sym} 1140 40 0 0 {name=Nsample_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1160 10 0 1 {name=l9 lab=sample}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=up}
C {lab_pin.sym} 1160 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1160 40 0 1 {name=l12 lab=vss}
T {one fin, up is long compared with its delay} 1250 20 0 0 0.2 0.2 {}
C {pfet.sym} 1660 40 0 0 {name=Neval_p model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1680 10 0 1 {name=l13 lab=eval}
C {lab_pin.sym} 1640 40 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 1680 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1680 40 0 1 {name=l16 lab=vdd}
T {precharge, evaluates on the rise of dn} 1770 20 0 0 0.2 0.2 {}
C {nfet.sym} 100 300 0 0 {name=Neval_ns model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=eval}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=sample}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=eval_mid}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=vss}
T {two fins so the late case resolves before up rises} 210 280 0 0 0.2 0.2 {}
C {nfet.sym} 620 300 0 0 {name=Neval_nc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 270 0 1 {name=l21 lab=eval_mid}
C {lab_pin.sym} 600 300 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 640 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l24 lab=vss}
T {two fins, as its pair} 730 280 0 0 0.2 0.2 {}
C {pfet.sym} 1140 300 0 0 {name=Nstore_p model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 270 0 1 {name=l25 lab=store}
C {lab_pin.sym} 1120 300 0 0 {name=l26 lab=eval}
C {lab_pin.sym} 1160 330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1160 300 0 1 {name=l28 lab=vdd}
T {output stage, must overpower the keeper} 1250 280 0 0 0.2 0.2 {}
C {nfet.sym} 1660 300 0 0 {name=Nstore_nc model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1680 270 0 1 {name=l29 lab=store}
C {lab_pin.sym} 1640 300 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 1680 330 0 1 {name=l31 lab=store_mid}
C {lab_pin.sym} 1680 300 0 1 {name=l32 lab=vss}
T {two fins against the keeper} 1770 280 0 0 0.2 0.2 {}
C {nfet.sym} 100 560 0 0 {name=Nstore_ne model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 120 530 0 1 {name=l33 lab=store_mid}
C {lab_pin.sym} 80 560 0 0 {name=l34 lab=eval}
C {lab_pin.sym} 120 590 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 560 0 1 {name=l36 lab=vss}
T {two fins against the keeper} 210 540 0 0 0.2 0.2 {}
C {pfet.sym} 620 560 0 0 {name=Noutp model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 640 530 0 1 {name=l37 lab=early}
C {lab_pin.sym} 600 560 0 0 {name=l38 lab=store}
C {lab_pin.sym} 640 590 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 640 560 0 1 {name=l40 lab=vdd}
T {restores the sense, early high when up was high} 730 540 0 0 0.2 0.2 {}
C {nfet.sym} 1140 560 0 0 {name=Noutn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1160 530 0 1 {name=l41 lab=early}
C {lab_pin.sym} 1120 560 0 0 {name=l42 lab=store}
C {lab_pin.sym} 1160 590 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1160 560 0 1 {name=l44 lab=vss}
T {two fins into the logic input} 1250 540 0 0 0.2 0.2 {}
C {pfet.sym} 1660 560 0 0 {name=Nkeep_p model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1680 530 0 1 {name=l45 lab=store}
C {lab_pin.sym} 1640 560 0 0 {name=l46 lab=early}
C {lab_pin.sym} 1680 590 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1680 560 0 1 {name=l48 lab=vdd}
T {weak keeper, because store floats for most of the
reference period} 1770 540 0 0 0.2 0.2 {}
C {nfet.sym} 100 820 0 0 {name=Nkeep_n model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 120 790 0 1 {name=l49 lab=store}
C {lab_pin.sym} 80 820 0 0 {name=l50 lab=early}
C {lab_pin.sym} 120 850 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 820 0 1 {name=l52 lab=vss}
T {weak keeper, one fin at twice minimum length} 210 800 0 0 0.2 0.2 {}
C {code_shown.sym} 40 1080 0 0 {name=wires only_toplevel=false value="Cw_sample_mid sample_mid vss \{cwire*cscale\}
Cw_sample sample vss \{cwire*cscale\}
Cw_eval eval vss \{cwire*cscale\}
Cw_eval_mid eval_mid vss \{cwire*cscale\}
Cw_store store vss \{cwire*cscale\}
Cw_store_mid store_mid vss \{cwire*cscale\}
Cw_early early vss \{cwire*cscale\}"}
