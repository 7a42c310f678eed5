v {xschem version=3.4.7 file_version=1.2}
G {}
K {
}
V {}
S {}
E {}
T {Charge pump with a replica-resistor reference} -700 -640 0 0 0.4 0.4 {}
T {Reference and current DAC} 0 -460 0 0 0.3 0.3 {}
T {Rreplica: replica of the loop resistor. It sets the unit of about
10 uA, so Icp times R holds over corners} -650 -310 0 0 0.2 0.2 {}
T {Nenable: two fins, stops the reference current when en is low} -650 -210 0 0 0.2 0.2 {}
T {Nref: unit diode, 10 uA in two fins} -650 -120 0 0 0.2 0.2 {}
T {Nbit0: 2 fins, weight 1
Nbit0_sw: as its source} 340 0 0 0 0.15 0.15 {}
T {Nbit1: 4 fins, weight 2
Nbit1_sw: as its source} 640 0 0 0 0.15 0.15 {}
T {Nbit2: 8 fins, weight 4
Nbit2_sw: as its source} 940 0 0 0 0.15 0.15 {}
T {Nbit3: 16 fins, weight 8
Nbit3_sw: as its source} 1240 0 0 0 0.15 0.15 {}
T {Nbit4: 32 fins, weight 16
Nbit4_sw: as its source} 1540 0 0 0 0.15 0.15 {}
T {Two fins a unit. The switches are slvt and as wide as their sources, so their drop
leaves the mirrors in saturation at full scale} 340 60 0 0 0.2 0.2 {}
T {Sum diode, replica branch and output branch} 2100 -460 0 0 0.3 0.3 {}
T {Npsum, Npsum_top: 96 fins, half the up source, and a self-cascode like it so the 1:2 ratio holds} 2100 300 0 0 0.2 0.2 {}
T {Npcopy, Npcopy_top: 48 fins, a quarter of the up source} 2100 330 0 0 0.2 0.2 {}
T {Nup_replica: 32 fins, always on, a quarter of the up switch} 2100 360 0 0 0.2 0.2 {}
T {Ndn_replica: 20 fins, always on, a quarter of the dn switch} 2100 390 0 0 0.2 0.2 {}
T {Nnsum_top, Nnsum: 56 fins, a quarter of the sink. This diode sets nbias, so up equals dn when out sits at nbias} 2100 420 0 0 0.2 0.2 {}
T {Nsource, Nsource_top: 192 fins. The low current density keeps the up source out of triode with out 100 mV above vrest at 0.665 V} 2100 450 0 0 0.2 0.2 {}
T {Nsink_top, Nsink: 224 fins for the same reason. The rvt bottom lifts nbias toward the middle of the vctrl span} 2100 480 0 0 0.2 0.2 {}
T {Nup, Ndn: slvt, 128 and 80 fins, so the switch drop at full scale stays near 40 mV} 2100 510 0 0 0.2 0.2 {}
T {Nup_dump: 28 fins, carries the idle source current into dump. Its size sets how far source idles above dump
and trims the zero-charge point, mostly at ss} 2100 540 0 0 0.2 0.2 {}
T {Ndn_dump: 50 fins. Its size sets how far sink idles below dump and moves the zero-charge point at every corner.
The two sizes centre the hot and cold cases on the flop's decision} 2100 600 0 0 0.2 0.2 {}
T {Follower that holds dump at out} 3450 -460 0 0 0.3 0.3 {}
T {Nbuf_tail: 16 fins on nbias, about a fourteenth of the sink, so it scales with the code and stops with en} 3450 120 0 0 0.2 0.2 {}
T {Nbuf_in, Nbuf_fb: 8 fins, small so that the pair loads out little} 3450 150 0 0 0.2 0.2 {}
T {Nbuf_diode, Nbuf_load: 8 fins, mirror load} 3450 180 0 0 0.2 0.2 {}
T {Cdump: holds dump while one side idles through a phase error. The follower is slow
and restores it between comparisons} 3450 210 0 0 0.2 0.2 {}
T {Input buffers and enable} 200 680 0 0 0.3 0.3 {}
T {Nup_in_p, Nup_in_n, Ndn_in_p, Ndn_in_n: 16 and 12 fins. up and dn each see one such inverter,
so the detector outputs carry equal loads and the flop sees matched edges} 200 980 0 0 0.2 0.2 {}
T {Nup_buf_p, Nup_buf_n, Ndn_buf_p, Ndn_buf_n: 16 and 12 fins, they drive the dump switches and, on the dn side, the
80-fin switch. The steering switch of each side moves one inverter ahead of its main switch, as in the first pump} 200 1040 0 0 0.2 0.2 {}
T {Nup_drv_p, Nup_drv_n: 16 and 12 fins, drive the 128-fin up switch} 200 1100 0 0 0.2 0.2 {}
T {Nen_inv_p, Nen_inv_n: static, one fin} 2400 980 0 0 0.2 0.2 {}
T {Noff_p, Noff_n: two fins, pull pbias to vdd and nbias to vss when en is low} 2800 980 0 0 0.2 0.2 {}
T {Nprobe: 1 fin, weight 1/2, so the probe
holds half a unit on up and dn
Nprobe_sw: as its source} 1840 0 0 0 0.15 0.15 {}
N 100 -270 100 -230 {lab=replica}
N 100 -170 100 -155 {lab=nref}
N 100 -155 100 -140 {lab=nref}
N 60 -155 100 -155 {lab=nref}
N 60 -155 60 -110 {lab=nref}
N 60 -110 60 -50 {lab=nref}
N 420 -170 420 -140 {lab=bit0}
N 720 -170 720 -140 {lab=bit1}
N 1020 -170 1020 -140 {lab=bit2}
N 1320 -170 1320 -140 {lab=bit3}
N 1620 -170 1620 -140 {lab=bit4}
N 380 -110 380 -50 {lab=nref}
N 680 -110 680 -50 {lab=nref}
N 980 -110 980 -50 {lab=nref}
N 1280 -110 1280 -50 {lab=nref}
N 1580 -110 1580 -50 {lab=nref}
N 60 -50 380 -50 {lab=nref}
N 380 -50 680 -50 {lab=nref}
N 680 -50 980 -50 {lab=nref}
N 980 -50 1280 -50 {lab=nref}
N 1280 -50 1580 -50 {lab=nref}
N 420 -260 420 -230 {lab=pbias}
N 720 -260 720 -230 {lab=pbias}
N 1020 -260 1020 -230 {lab=pbias}
N 1320 -260 1320 -230 {lab=pbias}
N 1620 -260 1620 -230 {lab=pbias}
N 420 -260 720 -260 {lab=pbias}
N 720 -260 1020 -260 {lab=pbias}
N 1020 -260 1320 -260 {lab=pbias}
N 1320 -260 1620 -260 {lab=pbias}
N 2220 -270 2220 -240 {lab=sum_mid}
N 2220 -180 2220 -150 {lab=pbias}
N 2180 -150 2220 -150 {lab=pbias}
N 2180 -210 2180 -150 {lab=pbias}
N 2180 -300 2180 -210 {lab=pbias}
N 2180 -360 2180 -300 {lab=pbias}
N 2180 -360 2480 -360 {lab=pbias}
N 2480 -360 2480 -300 {lab=pbias}
N 2480 -300 2480 -210 {lab=pbias}
N 2480 -360 2880 -360 {lab=pbias}
N 2520 -270 2520 -240 {lab=copy_mid}
N 2520 -180 2520 -150 {lab=copy}
N 2520 -90 2520 -60 {lab=nbias}
N 2520 -60 2520 -30 {lab=nbias}
N 2520 30 2520 60 {lab=sink_copy}
N 2520 120 2520 150 {lab=sink_copy_mid}
N 2440 -60 2520 -60 {lab=nbias}
N 2440 -60 2440 240 {lab=nbias}
N 2480 90 2480 180 {lab=nbias}
N 2480 180 2480 240 {lab=nbias}
N 2440 240 2480 240 {lab=nbias}
N 2480 240 2880 240 {lab=nbias}
N 2880 -360 2880 -300 {lab=pbias}
N 2880 -300 2880 -210 {lab=pbias}
N 2920 -270 2920 -240 {lab=source_mid}
N 2920 -180 2920 -165 {lab=source}
N 2920 -165 2920 -150 {lab=source}
N 2920 -165 3170 -165 {lab=source}
N 3170 -165 3170 -150 {lab=source}
N 2920 -90 2920 -60 {lab=out}
N 2920 -60 2920 -30 {lab=out}
N 2920 -60 3000 -60 {lab=out}
N 3170 -90 3170 -30 {lab=dump}
N 2920 30 2920 45 {lab=sink}
N 2920 45 2920 60 {lab=sink}
N 2920 45 3170 45 {lab=sink}
N 3170 30 3170 45 {lab=sink}
N 2920 120 2920 150 {lab=sink_mid}
N 2880 90 2880 180 {lab=nbias}
N 2880 180 2880 240 {lab=nbias}
N 3520 -210 3600 -210 {lab=buf_mirror}
N 3600 -210 3680 -210 {lab=buf_mirror}
N 3600 -210 3600 -150 {lab=buf_mirror}
N 3480 -150 3600 -150 {lab=buf_mirror}
N 3480 -180 3480 -150 {lab=buf_mirror}
N 3480 -150 3480 -120 {lab=buf_mirror}
N 3720 -180 3720 -140 {lab=dump}
N 3720 -140 3720 -120 {lab=dump}
N 3680 -140 3720 -140 {lab=dump}
N 3680 -140 3680 -90 {lab=dump}
N 3720 -140 3800 -140 {lab=dump}
N 3480 -60 3480 -30 {lab=buf_tail}
N 3480 -30 3600 -30 {lab=buf_tail}
N 3600 -30 3720 -30 {lab=buf_tail}
N 3720 -60 3720 -30 {lab=buf_tail}
N 3600 -30 3600 0 {lab=buf_tail}
N 320 830 320 850 {lab=up_in_b}
N 320 850 320 870 {lab=up_in_b}
N 280 800 280 850 {lab=up}
N 280 850 280 900 {lab=up}
N 720 830 720 850 {lab=up_buf}
N 720 850 720 870 {lab=up_buf}
N 680 800 680 850 {lab=up_in_b}
N 680 850 680 900 {lab=up_in_b}
N 1120 830 1120 850 {lab=upb}
N 1120 850 1120 870 {lab=upb}
N 1080 800 1080 850 {lab=up_buf}
N 1080 850 1080 900 {lab=up_buf}
N 1620 830 1620 850 {lab=dn_in_b}
N 1620 850 1620 870 {lab=dn_in_b}
N 1580 800 1580 850 {lab=dn}
N 1580 850 1580 900 {lab=dn}
N 2020 830 2020 850 {lab=dn_buf}
N 2020 850 2020 870 {lab=dn_buf}
N 1980 800 1980 850 {lab=dn_in_b}
N 1980 850 1980 900 {lab=dn_in_b}
N 2520 830 2520 850 {lab=enb}
N 2520 850 2520 870 {lab=enb}
N 2480 800 2480 850 {lab=en}
N 2480 850 2480 900 {lab=en}
N 1920 -170 1920 -140 {lab=probe_leg}
N 1880 -110 1880 -50 {lab=nref}
N 1580 -50 1880 -50 {lab=nref}
N 1920 -260 1920 -230 {lab=pbias}
N 1620 -260 1920 -260 {lab=pbias}
C {ipin.sym} -680 -560 0 0 {name=p1 lab=up}
C {ipin.sym} -680 -530 0 0 {name=p2 lab=dn}
C {ipin.sym} -680 -500 0 0 {name=p3 lab=en}
C {ipin.sym} -680 -470 0 0 {name=p4 lab=icp0}
C {ipin.sym} -680 -440 0 0 {name=p5 lab=icp1}
C {ipin.sym} -680 -410 0 0 {name=p6 lab=icp2}
C {ipin.sym} -680 -380 0 0 {name=p7 lab=icp3}
C {ipin.sym} -680 -350 0 0 {name=p8 lab=icp4}
C {ipin.sym} -680 -320 0 0 {name=p12 lab=probe}
C {iopin.sym} -560 -560 0 0 {name=p9 lab=out}
C {iopin.sym} -560 -530 0 0 {name=p10 lab=vdd}
C {res.sym} 100 -300 0 0 {name=Rreplica value=\{32k*rscale\} m=1}
C {nfet.sym} 80 -200 0 0 {name=Nenable model=nmos_slvt l=21n nfin=2}
C {nfet.sym} 80 -110 0 0 {name=Nref model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 100 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -270 0 1 {name=l2 lab=replica}
C {lab_pin.sym} 60 -200 0 0 {name=l3 lab=en}
C {lab_pin.sym} 100 -200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 60 -155 0 0 {name=l5 lab=nref}
C {lab_pin.sym} 100 -110 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 100 -80 0 1 {name=l7 lab=vss}
C {nfet.sym} 400 -200 0 0 {name=Nbit0_sw model=nmos_slvt l=21n nfin=2}
C {nfet.sym} 400 -110 0 0 {name=Nbit0 model=nmos_lvt l=21n nfin=2}
C {nfet.sym} 700 -200 0 0 {name=Nbit1_sw model=nmos_slvt l=21n nfin=4}
C {nfet.sym} 700 -110 0 0 {name=Nbit1 model=nmos_lvt l=21n nfin=4}
C {nfet.sym} 1000 -200 0 0 {name=Nbit2_sw model=nmos_slvt l=21n nfin=8}
C {nfet.sym} 1000 -110 0 0 {name=Nbit2 model=nmos_lvt l=21n nfin=8}
C {nfet.sym} 1300 -200 0 0 {name=Nbit3_sw model=nmos_slvt l=21n nfin=16}
C {nfet.sym} 1300 -110 0 0 {name=Nbit3 model=nmos_lvt l=21n nfin=16}
C {nfet.sym} 1600 -200 0 0 {name=Nbit4_sw model=nmos_slvt l=21n nfin=32}
C {nfet.sym} 1600 -110 0 0 {name=Nbit4 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=icp0}
C {lab_pin.sym} 680 -200 0 0 {name=l10 lab=icp1}
C {lab_pin.sym} 980 -200 0 0 {name=l11 lab=icp2}
C {lab_pin.sym} 1280 -200 0 0 {name=l12 lab=icp3}
C {lab_pin.sym} 1580 -200 0 0 {name=l13 lab=icp4}
C {lab_pin.sym} 420 -200 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1320 -200 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=bit0}
C {lab_pin.sym} 720 -170 0 1 {name=l20 lab=bit1}
C {lab_pin.sym} 1020 -170 0 1 {name=l21 lab=bit2}
C {lab_pin.sym} 1320 -170 0 1 {name=l22 lab=bit3}
C {lab_pin.sym} 1620 -170 0 1 {name=l23 lab=bit4}
C {lab_pin.sym} 420 -110 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 720 -110 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1020 -110 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1320 -110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1620 -110 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 420 -80 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 720 -80 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1020 -80 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1320 -80 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1620 -80 0 1 {name=l33 lab=vss}
C {pfet.sym} 2200 -300 2 1 {name=Npsum model=pmos_lvt l=21n nfin=96}
C {pfet.sym} 2200 -210 2 1 {name=Npsum_top model=pmos_slvt l=21n nfin=96}
C {lab_pin.sym} 2220 -330 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2220 -300 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2220 -270 0 1 {name=l36 lab=sum_mid}
C {lab_pin.sym} 2220 -210 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2220 -150 0 1 {name=l38 lab=pbias}
C {pfet.sym} 2500 -300 2 1 {name=Npcopy model=pmos_lvt l=21n nfin=48}
C {pfet.sym} 2500 -210 2 1 {name=Npcopy_top model=pmos_slvt l=21n nfin=48}
C {pfet.sym} 2500 -120 2 1 {name=Nup_replica model=pmos_slvt l=21n nfin=32}
C {nfet.sym} 2500 0 0 0 {name=Ndn_replica model=nmos_slvt l=21n nfin=20}
C {nfet.sym} 2500 90 0 0 {name=Nnsum_top model=nmos_slvt l=21n nfin=56}
C {nfet.sym} 2500 180 0 0 {name=Nnsum model=nmos_rvt l=21n nfin=56}
C {lab_pin.sym} 2520 -330 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2520 -300 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2520 -270 0 1 {name=l41 lab=copy_mid}
C {lab_pin.sym} 2520 -210 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2520 -180 0 1 {name=l43 lab=copy}
C {lab_pin.sym} 2480 -120 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 2520 -120 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2440 -60 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 2480 0 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2520 0 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2520 60 0 1 {name=l49 lab=sink_copy}
C {lab_pin.sym} 2520 90 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2520 150 0 1 {name=l51 lab=sink_copy_mid}
C {lab_pin.sym} 2520 180 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2520 210 0 1 {name=l53 lab=vss}
C {pfet.sym} 2900 -300 2 1 {name=Nsource model=pmos_lvt l=21n nfin=192}
C {pfet.sym} 2900 -210 2 1 {name=Nsource_top model=pmos_slvt l=21n nfin=192}
C {pfet.sym} 2900 -120 2 1 {name=Nup model=pmos_slvt l=21n nfin=128}
C {nfet.sym} 2900 0 0 0 {name=Ndn model=nmos_slvt l=21n nfin=80}
C {nfet.sym} 2900 90 0 0 {name=Nsink_top model=nmos_slvt l=21n nfin=224}
C {nfet.sym} 2900 180 0 0 {name=Nsink model=nmos_rvt l=21n nfin=224}
C {pfet.sym} 3150 -120 2 1 {name=Nup_dump model=pmos_slvt l=21n nfin=28}
C {pfet.sym} 3150 0 2 1 {name=Ndn_dump model=pmos_slvt l=21n nfin=50}
C {lab_pin.sym} 2920 -330 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2920 -300 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2920 -270 0 1 {name=l56 lab=source_mid}
C {lab_pin.sym} 2920 -210 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2880 -120 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 2920 -120 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3170 -165 0 1 {name=l60 lab=source}
C {lab_pin.sym} 3130 -120 0 0 {name=l61 lab=up_buf}
C {lab_pin.sym} 3170 -120 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 3000 -60 0 1 {name=l63 lab=out}
C {lab_pin.sym} 3170 -60 0 1 {name=l64 lab=dump}
C {lab_pin.sym} 2880 0 0 0 {name=l65 lab=dn_buf}
C {lab_pin.sym} 2920 0 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 3130 0 0 0 {name=l67 lab=dn_buf}
C {lab_pin.sym} 3170 0 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 3170 45 0 1 {name=l69 lab=sink}
C {lab_pin.sym} 2920 90 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2920 120 0 1 {name=l71 lab=sink_mid}
C {lab_pin.sym} 2920 180 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2920 210 0 1 {name=l73 lab=vss}
C {pfet.sym} 3500 -210 2 0 {name=Nbuf_diode model=pmos_lvt l=21n nfin=8}
C {pfet.sym} 3700 -210 2 1 {name=Nbuf_load model=pmos_lvt l=21n nfin=8}
C {nfet.sym} 3500 -90 0 1 {name=Nbuf_in model=nmos_slvt l=21n nfin=8}
C {nfet.sym} 3700 -90 0 0 {name=Nbuf_fb model=nmos_slvt l=21n nfin=8}
C {nfet.sym} 3580 30 0 0 {name=Nbuf_tail model=nmos_rvt l=21n nfin=16}
C {capa.sym} 3900 -60 0 0 {name=Cdump value=\{80f*cscale\} m=1}
C {lab_pin.sym} 3480 -240 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 3480 -210 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 3720 -240 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 3720 -210 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3480 -150 0 0 {name=l78 lab=buf_mirror}
C {lab_pin.sym} 3520 -90 0 1 {name=l79 lab=out}
C {lab_pin.sym} 3480 -90 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 3720 -90 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 3800 -140 0 1 {name=l82 lab=dump}
C {lab_pin.sym} 3600 0 0 1 {name=l83 lab=buf_tail}
C {lab_pin.sym} 3560 30 0 0 {name=l84 lab=nbias}
C {lab_pin.sym} 3600 30 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 3600 60 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 3900 -90 0 1 {name=l87 lab=dump}
C {lab_pin.sym} 3900 -30 0 1 {name=l88 lab=vss}
C {pfet.sym} 300 800 2 1 {name=Nup_in_p model=pmos_lvt l=21n nfin=16}
C {nfet.sym} 300 900 0 0 {name=Nup_in_n model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 280 850 0 0 {name=l89 lab=up}
C {lab_pin.sym} 320 850 0 1 {name=l90 lab=up_in_b}
C {lab_pin.sym} 320 770 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 320 800 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 320 900 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 320 930 0 1 {name=l94 lab=vss}
C {pfet.sym} 700 800 2 1 {name=Nup_buf_p model=pmos_lvt l=21n nfin=16}
C {nfet.sym} 700 900 0 0 {name=Nup_buf_n model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 680 850 0 0 {name=l95 lab=up_in_b}
C {lab_pin.sym} 720 850 0 1 {name=l96 lab=up_buf}
C {lab_pin.sym} 720 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 720 800 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 720 900 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 720 930 0 1 {name=l100 lab=vss}
C {pfet.sym} 1100 800 2 1 {name=Nup_drv_p model=pmos_lvt l=21n nfin=16}
C {nfet.sym} 1100 900 0 0 {name=Nup_drv_n model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 1080 850 0 0 {name=l101 lab=up_buf}
C {lab_pin.sym} 1120 850 0 1 {name=l102 lab=upb}
C {lab_pin.sym} 1120 770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1120 800 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1120 900 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1120 930 0 1 {name=l106 lab=vss}
C {pfet.sym} 1600 800 2 1 {name=Ndn_in_p model=pmos_lvt l=21n nfin=16}
C {nfet.sym} 1600 900 0 0 {name=Ndn_in_n model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 1580 850 0 0 {name=l107 lab=dn}
C {lab_pin.sym} 1620 850 0 1 {name=l108 lab=dn_in_b}
C {lab_pin.sym} 1620 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1620 800 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1620 930 0 1 {name=l112 lab=vss}
C {pfet.sym} 2000 800 2 1 {name=Ndn_buf_p model=pmos_lvt l=21n nfin=16}
C {nfet.sym} 2000 900 0 0 {name=Ndn_buf_n model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 1980 850 0 0 {name=l113 lab=dn_in_b}
C {lab_pin.sym} 2020 850 0 1 {name=l114 lab=dn_buf}
C {lab_pin.sym} 2020 770 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 800 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 2020 900 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2020 930 0 1 {name=l118 lab=vss}
C {pfet.sym} 2500 800 2 1 {name=Nen_inv_p model=pmos_lvt l=21n nfin=1}
C {nfet.sym} 2500 900 0 0 {name=Nen_inv_n model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2480 850 0 0 {name=l119 lab=en}
C {lab_pin.sym} 2520 850 0 1 {name=l120 lab=enb}
C {lab_pin.sym} 2520 770 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2520 800 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2520 900 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2520 930 0 1 {name=l124 lab=vss}
C {pfet.sym} 2900 800 2 1 {name=Noff_p model=pmos_lvt l=21n nfin=2}
C {nfet.sym} 3300 900 0 0 {name=Noff_n model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2920 770 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2920 800 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2880 800 0 0 {name=l127 lab=en}
C {lab_pin.sym} 2920 830 0 1 {name=l128 lab=pbias}
C {lab_pin.sym} 3320 870 0 1 {name=l129 lab=nbias}
C {lab_pin.sym} 3280 900 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 3320 900 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3320 930 0 1 {name=l132 lab=vss}
C {code_shown.sym} -700 1200 0 0 {name=wires only_toplevel=false value="Cw_replica replica vss \{cwire*max(cscale,1)\}
Cw_nref nref vss \{cwire*max(cscale,1)\}
Cw_bit0 bit0 vss \{cwire*max(cscale,1)\}
Cw_bit1 bit1 vss \{cwire*max(cscale,1)\}
Cw_bit2 bit2 vss \{cwire*max(cscale,1)\}
Cw_bit3 bit3 vss \{cwire*max(cscale,1)\}
Cw_bit4 bit4 vss \{cwire*max(cscale,1)\}
Cw_probe_leg probe_leg vss \{cwire*max(cscale,1)\}
Cw_pbias pbias vss \{cwire*max(cscale,1)\}
Cw_sum_mid sum_mid vss \{cwire*max(cscale,1)\}
Cw_nbias nbias vss \{cwire*max(cscale,1)\}
Cw_copy copy vss \{cwire*max(cscale,1)\}
Cw_copy_mid copy_mid vss \{cwire*max(cscale,1)\}
Cw_sink_copy sink_copy vss \{cwire*max(cscale,1)\}
Cw_sink_copy_mid sink_copy_mid vss \{cwire*max(cscale,1)\}
Cw_source_mid source_mid vss \{cwire*max(cscale,1)\}
Cw_sink_mid sink_mid vss \{cwire*max(cscale,1)\}
Cw_source source vss \{cwire*max(cscale,1)\}
Cw_sink sink vss \{cwire*max(cscale,1)\}
Cw_out out vss \{cwire*max(cscale,1)\}
Cw_upb upb vss \{cwire*max(cscale,1)\}
Cw_up_in_b up_in_b vss \{cwire*max(cscale,1)\}
Cw_up_buf up_buf vss \{cwire*max(cscale,1)\}
Cw_dn_in_b dn_in_b vss \{cwire*max(cscale,1)\}
Cw_dn_buf dn_buf vss \{cwire*max(cscale,1)\}
Cw_enb enb vss \{cwire*max(cscale,1)\}
Cw_dump dump vss \{cwire*max(cscale,1)\}
Cw_buf_tail buf_tail vss \{cwire*max(cscale,1)\}
Cw_buf_mirror buf_mirror vss \{cwire*max(cscale,1)\}"}
C {iopin.sym} -560 -500 0 0 {name=p11 lab=vss}
C {nfet.sym} 1900 -200 0 0 {name=Nprobe_sw model=nmos_slvt l=21n nfin=1}
C {nfet.sym} 1900 -110 0 0 {name=Nprobe model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1920 -260 0 1 {name=l8 lab=pbias}
C {lab_pin.sym} 1880 -200 0 0 {name=l134 lab=probe}
C {lab_pin.sym} 1920 -200 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1920 -170 0 1 {name=l136 lab=probe_leg}
C {lab_pin.sym} 1920 -110 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1920 -80 0 1 {name=l138 lab=vss}
