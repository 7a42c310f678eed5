Kvp at range 0 read negative at ss
==================================

The model's band sweep at ss gave Kvp = −7.8 MHz/V at range 0, coarse 31, fine 64 (2.81 GHz), and the
model refused the ss table. The DCO itself has a positive Kvp at that code. With vctrl held at a fixed
offset from vrest for the whole 12 ns run (``benches/bias_dco.py ss 0 31 64 --vctrl OFFSET``), the
frequency rises with vctrl over the whole span we tried:

============== ========== ===================
vctrl − vrest  f (GHz)    slope (GHz/V)
============== ========== ===================
−100 mV        2.7307
−60 mV         2.7535     0.57
−20 mV         2.7735     0.50
+20 mV         2.7859     0.31
+60 mV         2.7916     0.14
============== ========== ===================

Cause
-----

The error comes from the ring's settling, not from the varactor. The sweep's first Kvp dwell (vctrl 20 mV below
vrest) comes straight after the dwell at fine 127, and its window opens 0.2 ns after the code change. The
ring needs about two periods to settle after a fine step. After a step from fine 127 to fine 64 at this
code, the first whole period still ran 21 to 27 MHz fast and the second came within 2.4 MHz. The window holds
those two periods, so the dwell read 2.8106 GHz against 2.7988 GHz once settled. That 11.7 MHz is larger
than the 11.2 MHz that the two Kvp dwells (±20 mV) are apart at this code, and the slope came out
negative. The second pair of Kvp dwells in the same run, at the same code, gives +0.28 GHz/V.

Range 0 is where this shows because Kvp falls about as f². The ±20 mV pair moves the frequency by 0.4 %
there, while the fine step that comes before it is about 4 %. Scaled to 4.8 GHz, Kvp at range 0 is in line with
the other ranges (0.93 GHz/V against 0.83 to 0.97 at ss).

We checked that vctrl itself is not the slow part. With the offset source referred to an ideal 415.6 mV
instead of vrest, the first pair read Kvp = −0.23 GHz/V, and with the 1 kOhm drive also replaced by 1 Ohm
it read +0.01 GHz/V. The bias nodes moved by less than 0.2 mV over the step.

Settled Kvp at coarse 31, fine 64
---------------------------------

From ``bias_dco.py`` runs at ±20 mV, in GHz/V, with the frequency at vrest in GHz:

======= ============== ============== ==============
Range   ss             tt             ff
======= ============== ============== ==============
0       0.311 at 2.78  0.571 at 3.21  1.532 at 4.64
1       0.495 at 3.42  0.933 at 4.33  2.517 at 6.40
2       0.720 at 4.30  1.408 at 5.66  3.575 at 8.36
3       0.891 at 4.96  1.772 at 6.65  4.276 at 9.73
======= ============== ============== ==============

Kvp is positive at every range and corner. Scaled to 4.8 GHz by f², it is 0.83 to 0.97 GHz/V at ss,
0.92 to 1.27 at tt and 1.04 to 1.64 at ff. These runs were made before N38 was changed (note "vbp filter
switch leaked in fast mode"), which raised the ss frequency at the 4.8 GHz code by 1.4 %.

Fix
---

The Kvp dwells must start at least two periods after a code change, or follow a dwell at the same code,
so that the ring has settled. This is a change of the characterisation and not of the DCO.

After N38 was changed, the model bench at ss read +0.212 GHz/V at range 0 (0.310 GHz/V from the second
pair of the same sweep), and the first dwell read 3.8 MHz high instead of 11.7 MHz. The first whole period
after the step from fine 127 to fine 64 still runs 24 MHz fast, though, so the reading still depends on
where the code change falls in the cycle, and the change of the characterisation is still needed.

The characterisation now opens the first Kvp dwell of every range 0.8 ns after the step to fine 64
(``KVP_SETTLE``), about two periods at ss range 0. The clean-clone sign-off run of commit 00229aa then
characterised ss and gave bandwidth, peaking, lock time and headroom figures there.

We tried to raise Kvp at range 0 in the circuit instead, and withdrew both attempts:

* vrest no longer follows the range. The vrest sink (N41 in the ring bias) was moved from vbn_drive to
  nbias with 80 fins, which holds vrest at its range 3 level (371 mV at ss) on every range and puts range 0
  on the steeper part of the varactor's slope. The sweep then read +0.26 GHz/V at ss, range 0 (0.47 GHz/V
  settled). But Kvp at the 4.8 GHz code rose from 1.65 to 2.21 GHz/V at ff (range 0, coarse 31, fine 100,
  where 1.65 is the same code with vctrl moved to the old vrest) and to 1.10 GHz/V at tt (range 2,
  coarse 27, fine 64), and the loop bandwidth at ff would rise with it.
* The same vrest with the proportional varactor cut from 73 to 55 fins, to hold ff. The sweep read only
  +0.07 GHz/V at ss, range 0, and by the fin ratio tt would fall to about 0.83 GHz/V at its 4.8 GHz code.

Runs
----

``bias_dco.py`` runs take 21 to 40 CPU s each. The sweep's timing was reproduced by calling the
characterisation's own sweep on the range 0 dwells of the band sweep, twice over at the Kvp code, which
takes 35 to 40 CPU s a run.
