Traps of the model's block runs
===============================

Detector run stopped with a time step too small
-----------------------------------------------

The detector run puts the feedback edge a few ps from the reference edge, each with its own PWL source.
With a 1 or 2 ps step limit, ngspice stopped at tt with "Timestep too small" at the start of a
reference edge, first naming the held output's branch and, with a series resistor added, a pump code
source. The place moved with the step limit and the shunt option, and the same deck ran with a 0.5 ps
limit. The run now uses 0.5 ps and a period of 1.2 ns, which keeps it near 25 CPU seconds.

DCO windows too short at the slowest codes
------------------------------------------

The first band sweep measured every code over 0.7 ns. Range 0 at coarse 0 runs near 1.8 GHz at tt, so a
window held only one or two zero crossings and the run failed. Each range now has its own window, long
enough for three crossings at its coarse 0 at the slow corner, shortened in proportion at the higher
coarse codes.

Sampling flop outside the detector run's offsets
------------------------------------------------

With the first sampling flop the sign was 1 at every offset from −6 to 6 ps, because that flop decides
with the feedback 4 to 6 ps early (5.5 ps at ss). The offsets now run from −14 to 8 ps, and a sign that
does not turn exactly once over them fails the run instead of giving an edge value.

Time step stalled on vctrl at ff
--------------------------------

The DCO runs set vctrl with a source from vrest. At ff, ngspice stopped with "Timestep too small" on
vctrl, at times that moved with every change of the deck, with the committed netlists as well as the work
tree. The cause was the two output buffers, whose outputs were left bare. With 20 fF on each (the wire
of the serializer load) the run goes through. We also keep a 1 kΩ resistor between the source and vctrl,
which adds about 30 ps with the varactors and settles well inside the 200 ps before each window.

False dither step at ff
-----------------------

The first code runs stepped from fine 127 down to the chosen code and then set the dither bit. At ff
the ring was still settling 0.3 ns after the large step, and the dither step came out at 16.5 MHz
against a fine step of 5.1 MHz. The run now starts at the chosen code, so the start-up settles it, takes
the small steps first (dither, then vctrl either side of vrest) and ends with fine 0 and 127.

Two later runs at tt on the same netlists still gave 2.72 and 4.04 MHz for the dither step. The dither
moves the frequency by under 0.1 %, and over a window of 0.75 ns a crossing error of 0.1 ps is already
0.013 %, so the two dither dwells now last 2.5 ns each.

Longer windows alone did not cure it. On the bias with the damped replica loop, the ring was still
falling 1 to 2 MHz a ns when the first window opened at 3 ns, because the ``uic`` start upsets the
damping nodes of the bias (8 kΩ with 0.25 pF, and 16 kΩ with 0.125 pF, about 2 ns at tt and 2.9 ns at
ss) and the ring follows them back. The tt run on the tree of commit 6355109 read 4768.1 MHz without
dither and 4769.5 MHz with it, a dither step of 1.42 MHz against 3.84 MHz for a fine step, and the ss run
read −1.37 MHz and stopped. The lock time at tt rose from 0.863 to 2.57 µs with that table, because a
dither step well under a fine step leaves frequencies that no accumulator value reaches.

The code run now waits 8 ns before its first window and reads its own code again between the steps:
plain, dither, plain, vctrl low and high, plain, fine 0, fine 127, plain. The drift between the plain
readings is taken as linear in time and divided out of every dwell, and fine 0 and 127 get 0.8 ns each
after their large steps. The band sweep waits 5 ns at the start and 2.5 ns after each range change.

============== ============ ============ ============ ================= ==================
Corner         dither step  fine step    drift, run   drift, worst      drift, band sweep
                                                      window
============== ============ ============ ============ ================= ==================
tt             3.905 MHz    3.78 MHz     −5.0 ppm/ns  −11.8 ppm/ns      58.5 ppm/ns
ss             2.729 MHz    2.77 MHz     −17.8 ppm/ns −43.8 ppm/ns      2.61 ppm/ns
ff             5.719 MHz    4.88 MHz     0.80 ppm/ns  3.3 ppm/ns        13.3 ppm/ns
============== ============ ============ ============ ================= ==================

These are the ``model`` runs ``signoff sim signoff/txpll.toml model --corner C`` on the tree of commit
ae20aed (table characterisation 3.96, 3.48 and 4.77 CPU minutes, against 2.85 at tt before). The noise
estimate's own dither step, from two runs of the same operating point with and without the bit, gave
4.03 MHz at tt and 2.98 MHz at ss in the same runs. At ff the dither bit is 1.17 fine steps, where the
fine step is the mean over the whole bank, and we have not looked at why it differs from tt and ss. Before, the band sweep's repeat of its first dwell,
0.8 ns after the change from range 3 back to range 0, read 3.7 % low at tt (−1340 ppm/ns).

Operating point of range 0 at ff
--------------------------------

At ff the band sweep's operating point (range 0, coarse 0, fine 0) failed. Dynamic and true gmin
stepping, source stepping and the transient operating point all stopped, with singular-matrix warnings
at the inner nodes of idle bank capacitors, and rshunt at 1e8 with gmin at 1e-10 (which serves the
held noise deck) did not help. The DCO benches met the same point and take it from a DC sweep of
``range0`` from vdd down to 0, which Newton follows all the way. ``operating_point`` now does the same
whenever the direct point fails: the ``range0`` source becomes a unit sweep source scaled by vdd, and the
last point of the sweep is taken once its ``range0`` is checked to be at the code's level. The sweep of
the ff band deck takes about 1 CPU second, after some 80 s of failed attempts at the direct point.

Fine code not rising at ss
--------------------------

With the redesigned bias, the ss band sweep gave 1.7616 GHz at fine 0 and 1.7501 GHz at fine 127 at
range 0, coarse 0, the first dwell after power-up, and the table check refused it. The bias takes up to
2.6 ns to settle after power-up (design note "Bias reference rang after power-up") while the first window
opened at 2.0 ns, so the first window now opens at 3.0 ns and each range change gets 0.8 ns. The fault
stayed (1.7589 GHz at fine 0, 1.4928 GHz at fine 127). The ring at that code is nearly stopped, with a
differential swing of 53 mV against about 250 mV at every other code, and its period grows after the
fine step. The runs now fail on a swing under 100 mV and name the code. This is a fault of the DCO at
ss, and the table of that corner is not made from the work tree until it is mended.

Wire loads under 0.15 fF at ff
------------------------------

The local nets of the sweep and detector decks carried ``cwire*cscale``, which is 0.12 fF at ff, under
the 0.15 fF that the specification puts on every local net. They now carry ``cwire*max(cscale,1)``, so
the wire load follows the capacitor spread upward only. The nets inside the leaf cells, the txpll level,
the divider, the noise decks and the DCO benches' output loads carry the same floor, and the model's
vctrl capacitance adds ``cwire * max(cscale, 1)``.

Operating point lost with bias_fast as a PWL source
---------------------------------------------------

The handover run drives ``bias_fast`` through the dwells, so the sweep deck first gave it a PWL source in
every run. With one level that is the same voltage, but at ff (−40 °C) the DC sweep of range0 that gives
the code run's operating point then failed in source stepping (``make -j3 model-tables`` on commit
c13f6aa), where the same deck with a DC source converges. A run that holds ``bias_fast`` now gives it a
DC source, and only the handover run's transient drives it as a PWL source.

Lock time judged too soon
-------------------------

The bench judged each lock time over the 300 cycles after it, so a loss of lock a microsecond later went
unseen: with the bias filter's handover at the pump enable it reported 4.49 µs at tt while a lock run at
N = 8 lost lock twice after that (design note "Loss of lock at the bias filter's handover"). Every lock
time of the bench must now hold to the end of its 3000-cycle run.
