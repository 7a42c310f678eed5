Detector and pump under mismatch
================================

Seed runs
---------

The pump offset bench runs ten fixed mismatch seeds after its nominal runs. For each seed every
BSIM-CMG device of ``pfd``, ``bb_flop`` and ``charge_pump`` (93 devices) gets ``delvtrand`` of 15 mV
times a standard normal draw over the root of its fin count. The copy is written by the same function
that makes the DCO's seeds (``benches/mismatch.py``), with the draws in netlist order from the seed, so
the DCO's seeds are unchanged. The model bench runs the same ten seeds at its own corner, at the pump
code that the band search picks at N = 16, and locks the loop model with the worst seed's points.

A seed is cheap because it needs only points near the nominal ones. It runs at the model's comparison
period of 1.2 ns instead of 3.33 ns, with two settling comparisons and six measured ones at −2.5,
−1, −0.35, 0.35, 1 and 2.5 ps around the middle of the nominal zero-charge and decision points. The
idle pump current is about 1 nA at tt, so the shorter period moves the zero-charge point by well under
0.1 ps (−1.283 ps at 1.2 ns in an exploratory run of the bench's deck against −1.289 ps at 3.33 ns,
nominal devices at tt). Where the line of the charges crosses zero outside the six offsets, or ``early``
does not change over them, the seed is run again around the missing point, up to five runs. Tens of
picoseconds out the charge bends, so there a sign change between two neighbouring offsets at most
1.5 ps apart is taken as the zero, and a wider one sets the next centre. A seed that stops with "timestep too small" at a
clock edge is run again with a maximum step of 0.9 ps and then 0.8 ps. In an exploratory run seed 1 at
tt with the first follower change below stopped at 11.19 ns with the 1 ps limit and ran at 0.9 ps. No
seed of the runs below needed it.

A seed that needs one run takes 11 to 14 CPU seconds at tt, so ten such seeds and the nominal runs
(1.44 minutes) would fit in about 3.5 CPU minutes. The seeds of the present pump mostly need two to
four runs, and the bench took 6.37 CPU minutes at tt.

Results
-------

Zero-charge point and flop decision less zero-charge point of every seed (ps, feedback less reference),
code 6, ``signoff sim signoff/txpll.toml pump_offset --corner C`` on commit 0682c9c (tt, ss) and
28aafb3 (ff):

==== ======= ======= ======= ======= ======= ========
Seed tt zero tt flop ss zero ss flop ff zero ff flop
==== ======= ======= ======= ======= ======= ========
1    −0.340  −0.267  1.708   −2.909  −0.836  0.691
2    96.587  −97.203 59.199  −60.410 111.719 −111.874
3    −14.059 15.225  −7.615  8.179   −16.540 17.493
4    6.539   −5.380  8.735   −7.500  5.623   −4.679
5    22.698  −22.600 22.990  −22.414 37.658  −37.774
6    3.237   −3.849  2.854   −4.060  3.841   −3.992
7    −18.134 19.285  −15.538 16.091  −17.319 18.254
8    −1.952  3.129   −0.179  2.506   −1.838  2.801
9    25.030  −24.932 25.790  −25.211 fails
10   19.610  −19.534 22.749  −22.194 19.997  −19.059
==== ======= ======= ======= ======= ======= ========

Worst of the ten seeds against the nominal points (ps), and the CPU time of the whole bench:

====== ============ ============ ================= ================= ============ ============ =========
Corner Nominal zero Nominal flop Worst zero (seed) Worst flop (seed) Zero outside Flop outside CPU (min)
====== ============ ============ ================= ================= ============ ============ =========
tt     −1.289       1.382        96.587 (2)        −97.203 (2)       8 of 10      9 of 10      6.37
ss     0.997        −0.883       59.199 (2)        −60.410 (2)       7 of 10      10 of 10     7.35
ff     −1.724       1.818        not given         not given         7 of 9       8 of 9       6.90
====== ============ ============ ================= ================= ============ ============ =========

At ff seed 9 cannot be measured. Its charge at zero offset is −2.4 fC, and beyond 40 ps it creeps toward
zero (−0.007 fC at 44.3 ps after five runs), so the bench gives no worst figures at ff and both rows
fail there for want of them, while the nominal rows stand. The measured seeds already reach 111.7 ps.

Every corner misses both rows by far. The flop decides within 2.3 ps of its nominal point in every seed,
so what moves is the pump's zero-charge point, by up to about a hundred picoseconds.

The model bench runs the same seeds at the pump code that the search picks at N = 16 and locks the loop
model with the worst seed's points. The spur is read from the model's DCO edges over the final 100 of
1200 cycles, and the closed form is 20 log10(Kvp |q| R / sqrt(1 + (2 pi f_ref R C)^2)) for the residual
charge q. The model's detector starts dn no earlier than the DCO edge, so a zero-charge point beyond the
divider delay gives less charge there than the closed form. The figures are from ``signoff sim
signoff/txpll.toml model --corner C`` on commit 005a335 (tt, ss) and 5553954 (ff). At ff seeds 5 and 9
could not be measured, so that run gives no spur:

====== ==== ========== ========= ============= ============= ========== ================= ============= ===============
Corner Code Worst seed Zero (ps) Decision (ps) Residual (fC) Spur (dBc) Closed form (dBc) Nominal (dBc) Seeds CPU (min)
====== ==== ========== ========= ============= ============= ========== ================= ============= ===============
tt     7    2          79.51     −0.7635       −10.84        −32.5      −28.3             −62.64        4.85
ss     8    2          41.56     −1.365        −5.921        −35.53     −35.58            −70.45        4.21
ff     5    none       −         −             −             −          −                 −             −
====== ==== ========== ========= ============= ============= ========== ================= ============= ===============

Cause
-----

The operating points and attempts in this section were exploratory runs outside sign-off, with the
bench's seed netlists made from the schematic netlists of commit 0682c9c.

While a switch is open its current source is steered into ``dump``, so the idle up current flows through
``dump`` into the idle sink. The follower that holds ``dump`` at ``out`` has to supply the difference of
the two, and it is a small five-device amplifier whose tail is a 16-fin copy of the sink. We held
``dump`` at ``out`` with a source in an operating point of the pump alone and read that difference over
20 seeds of the pump only, at code 6:

======== ============== ============ =================== ===================
Corner   rms (uA)       largest (uA) share of code 6     reset overlap (ps)
======== ============== ============ =================== ===================
tt       7.8            16.0         6.4 %               66
ss       5.0            11.0         5.4 %               97
ff       13.0           25.7         7.9 %               46
======== ============== ============ =================== ===================

That is more than the follower can take, so ``dump`` runs away until a current source leaves
saturation. In seed 2 at tt ``dump`` sits at 255 mV against 387 mV at ``out``, and ``sink`` idles at
117 mV instead of about 370 mV, so closing the dn switch pulls about 5.6 fC out of ``out`` (about 50 ps
of phase error). Over the 20 pump-only seeds ``dump`` sat from −120 to +118 mV off ``out``.

Even with ``dump`` held perfectly, the same current difference flows for the whole reset overlap. At the
rms of the table that alone moves the zero-charge point by about 4 to 5 ps (6.4 % of 66 ps at tt,
5.4 % of 97 ps at ss), which is more than the ±3 ps of the row.

The drive of the switches (three inverters to the up switch, two to the dn switch) was the first
suspect. With mismatch on one group of seed 7 at a time (tt, with the larger follower of attempt 1),
the switch drive chains alone gave −2.75 ps and the follower and steering switches alone −2.70 ps,
against about −2.7 ps for that pump without mismatch, while the current sources and their bias alone
gave −10.3 ps. The switch drive is not what moves the point.

Attempts
--------

1. Follower tail from 16 to 64 fins, input pair and load mirror from 8 to 32 fins. In the operating
   points ``dump`` then sat from −26 to +24 mV off ``out`` over the 20 pump-only seeds. In the bench at
   tt seed 1 went from −0.34 to −2.73 ps, seed 6 from 3.24 to −1.75 ps and seed 7 from −18.1 to
   −10.3 ps, while the nominal zero-charge point moved from −1.29 to about −2.7 ps, so the steering
   switches would need a new trim. Not kept, because seed 7 still misses by 7 ps.
2. Follower tail of 128 fins, pair and mirror of 64. ``dump`` within ±14 mV of ``out`` in the operating
   points. Its bench run at tt stopped with "timestep too small" before the step-limit retry existed,
   and it was not run again. Not kept.

No circuit change is committed, so no other bench moves. A pump change would touch the loop, model and
divider benches, which all carry the pump.

What is left
------------

The pump needs its up and dn currents matched about three times better at code 6 (near 2 % rms)
before a follower of any size can hold the row. The replica branch (``Npcopy``, 48 fins, and ``Nnsum``,
56 fins, against 192 and 224 in the output) and the low overdrive of the bias set most of that
spread. A larger replica, more overdrive in the current sources, or a pump that does not pass the
difference current during the overlap are the choices, and each needs the zero-charge trim redone at
every corner.
