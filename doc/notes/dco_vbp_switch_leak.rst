vbp filter switch leaked in fast mode
=====================================

While bias_fast is high, N38 in the ring bias is off with its gate at vdd, and the filter capacitor C4
holds vbp_filter within a few mV of vdd, because it charges through R6 with a time constant of 1.6 us.
N38 was an slvt device with 256 fins. With its gate and source both near vdd it leaked enough into vbp to
lift it by 4 to 5 mV at ss, so the stages ran at a different vbp from the replica, and the frequency
followed the charge on C4 as well as the bias.

The pushing bench showed it. Its runs at 0.99 and 1.01 of the supply start from the node voltages of the
nominal run, so vbp_filter starts at its nominal level while vdd has moved by 6.65 mV. Through the leak
this moved vbp by about 1 mV and the frequency by 17 MHz at the highest code, and the bench read
0.662 %/% at ss. Runs of ``benches/bias_dco.py`` that power up at each supply gave 0.24 to 0.26 %/% for
the same code with the same converter load.

Fix
---

N38 is now lvt at 42 nm, which cuts the leak, with 512 fins so that its noise in slow mode, where it is
the switch in series with C4, stays at that of the slvt switch. N39 is not affected, since in slow mode
its source and drain are far below its gate.

``signoff sim signoff/txpll.toml dco_push --corner ss`` gave, in %/% (worst of the two supply steps):

=========================== ================ ===============
N38                         highest code     lowest code
=========================== ================ ===============
slvt, 21 nm, 256 fins       0.662            −0.452
lvt, 21 nm, 256 fins        0.406            −0.128
lvt, 42 nm, 256 fins        0.375            −0.111
lvt, 42 nm, 512 fins        0.405            −0.129
=========================== ================ ===============

With the 512-fin switch the same bench gives 0.342 %/% at tt and 0.288 %/% at ff, against 0.361 and 0.288
before. The 256-fin version at 42 nm pushes a little less, but it raised the vbp noise in slow mode at 10 MHz from
0.89 to 1.24 nV/rtHz at tt, so the 512-fin one was kept. With it, ``benches/bias_noise.sp`` gives the
same slow-mode vbp noise as before within 0.5 % at tt and ss (2.95 and 3.88 nV/rtHz at 1 MHz).

The rest of the 0.405 %/% is still partly the bench. Moving vbp_filter with the supply in the start of the
0.99 run raised its frequency from 5.2648 to 5.2719 GHz, which takes the figure below nominal from 0.366
to 0.23 %/% (with N38 lvt at 42 nm, 256 fins). That part reaches vbp through R6 and the amplifier
output, which moved by 0.38 mV. A
bench that starts vbp_filter at the same distance from vdd as in the nominal run, or powers up at each
supply, would not see it.

Effect on the stages
--------------------

The stages now see the vbp of the replica in fast mode, as they already did in slow mode. At the code
nearest 4.8 GHz, ``bias_dco.py`` gives:

========================= ============== ============== ==============
Run                       f (GHz)        swing (mV)     vbp (mV)
========================= ============== ============== ==============
tt, range 2, 27, 64       4.817          168.0          416.6
ss, range 3, 30, 64       4.890          128.7          430.7
ff, range 0, 31, 100      4.828          163.6          459.1
ss cold, range 2, 30, 64  4.859          174.1          348.5
ss fast passives, 1, 27   4.824          143.2          446.0
========================= ============== ============== ==============

At ss the swing is 5.5 mV smaller and the frequency 1.4 % higher than with the leaking switch, and with
fast passives 3 mV smaller. The cold corners do not change. The highest code at ss cold still pushes
1.07 %/% below and 0.93 %/% above its supply, and the lowest code with fast passives runs at 2.044 GHz.
