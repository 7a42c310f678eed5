CPU time of the sign-off run
============================

The clean-clone ``.ci/run`` of commit 6804c85 took 202 CPU minutes (user plus system) and 45 minutes of
wall time on 8 cores, against the 150 CPU minutes that CI may take. The run of commit d5fec7c, with the
same benches and the earlier ring bias, took 95 CPU minutes on the machine of that session.

Cause
-----

The machine was slower. Each bench took 1.7 to 2.6 times its CPU time of the earlier run, for example
``dco_push`` at tt 1.93 against 1.1 minutes and ``loop`` at tt 32.1 against 14.0 minutes. The design
changes of 6804c85 add little. The loop filter does not change the transistor count, and the rebuilt ring
bias adds one device to the 585 of the loop deck. A ``dco_push`` run at tt beside three other runs
took 2.16 CPU minutes, and 2.42 in a batch of nine, so most of the factor is the machine. Some is the
load of the parallel benches: ``loop`` at tt beside four other runs took 22.6 CPU minutes from a cached
characterisation, against 26.7 without the characterisation in the sign-off run.

The ``loop`` bench takes half of the run (100 of 202 CPU minutes). At tt its settling run took 13.4
minutes for 192 reference cycles at the 2 ps step limit that the detector needs (loop note "Time step of
the settling run"). The check took 11.8 minutes, of which the transistor placement run (9.2 ns) was about
a quarter. The characterisation that the ``model`` bench shares took 5.4 minutes. ``dco_fine`` (36) and
``dco_tune`` (26) come next.

Fix
---

No bench was shortened for the budget. The clean-clone ``.ci/run`` of commit 43b6ca2 (empty HOME, 8
cores) took 125.2 CPU minutes (user 7430 s, system 82 s) and 28.5 minutes of wall time, with
``make loop`` running on one more core beside it. The settled start shortened the loop bench: its
settling and check runs no longer follow a drifting ring, and each bench's characterisation replaced the
shared one. The CPU minutes of that run, as the benches print them:

=================  =======  =======  =======
Bench              tt       ss       ff
=================  =======  =======  =======
``loop``           13.9     24.2     15.1
``model``          5.52     4.60     6.88
``dco_fine``       8.99     7.71     12.54
``dco_tune``       4.34     4.51     4.86
``dco_push``       0.72     0.54     1.05
``divider``        1.16     1.09     1.22
``pump_offset``    1.19     1.20     1.18
``logic``          2.01, once
=================  =======  =======  =======

The loop bench at ss holds the second pair of runs at N = 8 (about 9 CPU minutes). The rest of the run
(netlists, the integral and co-simulation benches and the unit tests) took under a minute.

The clean-clone run of commit b767986 an hour later, on the same code with nothing else running, took
169.6 CPU minutes (user 10070 s, system 104 s) and 32.5 minutes of wall time. Every bench took about 1.4
times its CPU of the run above (``loop`` 19.3, 29.5 and 18.9 minutes, ``dco_fine`` 12.84, 11.01 and 17.69),
so the machine's speed moved between the two runs. That run is over the budget, and the item stands on
``signoff/pending`` as ``ci_cpu``.

Waste taken out
---------------

We took out work that no figure uses, in three changes that leave every written file or every solved
point exactly as it was, so that no figure can move. No limit, row, seed count, ratio, corner, time step,
settle or circuit changed.

================================  ========  =====================================================================
Change                            Commit    Saving
================================  ========  =====================================================================
``save`` of only the written      9b513db   3 to 5 % of each long deck (below), nothing in the short stepped
vectors                                     DCO decks
numpy's reader for wrdata files   1fd63f9   6 CPU seconds a read of a settling file, three reads a settling run
operating point of range 0 at     17b1142   64 CPU seconds in each band sweep at ff (model and loop benches)
−40 °C straight from the sweep
================================  ========  =====================================================================

Without a ``save`` line ngspice keeps every node voltage and device current of a run in memory. Each deck
now saves the vectors that it writes, except a stepped DCO deck that writes its raw file for a warm start
and the operating point sweeps made from it, which keep everything. We measured each kind of deck on a
copy of a deck of the bench, with and without the line, the two side by side (user plus system CPU):

=============================================  ===========  ==========  ==========================
Deck                                           Without      With        Memory
=============================================  ===========  ==========  ==========================
band sweep, ``loop`` at ss (40.7 ns)           109.1 s      104.2 s     172 MB to 18 MB
open-loop transistor run, ``loop`` at ss       81.4 s       77.0 s      124 MB to 31 MB
settling deck, ``loop`` at ss, first 80 ns     71.8 s       69.7 s      301 MB to 68 MB
seed 1 of ``dco_fine`` at ff (12.9 ns)         35.5 s       35.4 s      71 MB to 18 MB
=============================================  ===========  ==========  ==========================

The decks are those of ``signoff sim signoff/txpll.toml loop --corner ss`` on commit 8c9bf0e and of
``signoff sim signoff/txpll.toml dco_fine --corner ff`` on commit 17b1142. In every pair the written file
was the same byte for byte.

The loop bench read each settling file (216 MB at ss, 259176 rows of 52 columns) three times with a loop
over the fields, 7.5 CPU seconds a read. ``np.loadtxt`` takes 1.5 s and returns the same arrays. At ff
Newton never finds the band sweep's operating point in range 0, and ngspice spent 64.7 CPU seconds on gmin
and source stepping and a transient operating point before the sweep of ``range0`` that the run then used.
The sweep alone takes 1.1 s and gives the same 186 node voltages. The stepped DCO decks of the DCO benches
fail the same way for some codes at ff, but only after about 5 CPU seconds, and not for every code, so they
still try Newton first.

The benches on the new code give the same figures to the last printed digit. The loop bench at ss, run as
``signoff sim signoff/txpll.toml loop --corner ss`` on commit 8c9bf0e and again on commit 17b1142, wrote
the same table and response and printed the same figures. ``dco_fine`` at ff and ``model`` at tt were run
the same way on commit 17b1142, and we compare them with the clean-clone run of commit 43b6ca2, whose bench
code is that of 8c9bf0e.

========================================  ======  ==============  ==============
Figure                                    Corner  Before          After
========================================  ======  ==============  ==============
lock error, final 20 cycles (ps)          ss      3.968           3.968
sign changes, final 20 cycles             ss      12              12
start offset at closing (ps)              ss      −0.933          −0.933
reference spur (dBc)                      ss      −63.374         −63.374
cycle count error                         ss      0               0
power (mW)                                ss      3.63            3.63
model against transistors (%)             ss      4.61            4.61
lock error at N = 8 (ps)                  ss      2.99            2.99
sign changes at N = 8                     ss      0               0
cycle count error at N = 8                ss      0               0
fine reversals, 20 seeds                  ff      0               0
least fine step (LSB)                     ff      0.448           0.448
fine carry kick, 63 to 64 (ps)            ff      1.778           1.778
closed-loop bandwidth, N = 8 to 16 (MHz)  tt      10.53 to 11.63  10.53 to 11.63
peaking (dB)                              tt      0.221           0.221
lock time after the band search (µs)      tt      0.863           0.863
jitter at 4.8 GHz (ps)                    tt      1.755           1.755
jitter, assumed 1/f³ corner (ps)          tt      2.159           2.159
ring figure of merit (dBc/Hz)             tt      −150.3          −150.3
pump full scale over largest code used    tt      2.67            2.67
pump charge per ps over DC current        tt      0.961           0.961
========================================  ======  ==============  ==============

The machine was loaded by other runs (load average 6 to 13 on 8 cores), so the CPU minutes of whole
benches moved by more than these changes save. The loop bench at ss took 34.9 CPU minutes before and 33.7
after as it printed them (user plus system 35.0 and 33.8), with its settling run at N = 16 up from 6.60 to
7.55 minutes and every other part down. ``dco_fine`` at ff took 17.11 CPU minutes, against 17.69 in the
slower clean-clone run of commit b767986. ``model`` at tt took 6.67 (characterisation 4.87, noise runs
1.77), and we made no run of it on the old code in the same hour.

Together the three changes take about 5 CPU minutes out of a run on a fast hour: 3 to 5 % of the loop
decks and the characterisation, about 1 minute of reading in the loop benches and 2 minutes at ff. That
is well short of the 30 minutes that the budget needs on a slow hour, so ``ci_cpu`` stands until a full
CI run decides it. The rest of the time goes into runs that every row needs as it is measured today, chiefly
the settling runs at a 2 ps limit (note "Time step of the settling run"), the transistor checks, which
repeat the preamble of their open-loop runs, and the 20 seeds of ``dco_fine``.

The clean-clone run of commit b641439, with the cuts above and the mismatch seeds of the detector, flop and
pump at tt (``pump_offset`` 4.2 and ``model`` 4.27 CPU minutes for the seeds), took 163.9 CPU minutes (user
9759 s, system 74 s) and 35.8 minutes of wall time. The benches took about a quarter longer than in the
run of commit 43b6ca2 (``loop`` 17.4, 28.6 and 16.9 minutes against 13.9, 24.2 and 15.1), so the machine
was on a slower hour again. The clean-clone run of commit 25d765e, which only simplifies an import of the
model bench, gave the same figures in 161.7 CPU minutes (user 9634 s, system 67 s) and 31.5 minutes of wall
time. Both runs stay over the budget, and ``ci_cpu`` stays on ``signoff/pending``.

The clean-clone run of commit 7032486, whose band sweep also reads the varactor's curve at every range and
whose code runs hold vctrl at the pump probe's two levels, took 210.3 CPU minutes (user 12519 s, system
100 s) and 47.5 minutes of wall time, with one ``make loop`` running beside it. Benches whose code did not
change took about 20 % longer than in the run of commit b641439 (``dco_fine`` 13.24, 11.69 and 18.64
minutes against 11.79, 10.30 and 16.00, ``dco_tune`` 7.12, 7.55 and 7.91 against 5.86, 6.11 and 6.52).
The curves and the probe's dwells add about 2 minutes to each of the six characterisations of the
``model`` and ``loop`` benches (``loop`` 7.43, 8.99 and 6.95 minutes), so the change itself costs about 12
CPU minutes. ``ci_cpu`` stays on ``signoff/pending``.

The clean-clone run of commit c32976c, whose model benches add the two handover runs and whose logic bench
waits for the bias filters in every search and has three more cases, took 391.4 CPU minutes (user
23344 s, system 141 s) and 68.3 minutes of wall time with nothing else running. Benches whose code did not
change took about 1.8 times as long as in the run of commit 7032486 (``loop`` 41.9, 61.1 and 40.3 minutes
against 22.9, 40.3 and 22.8, ``dco_fine`` 25.63, 26.81 and 38.00 against 13.24, 11.69 and 18.64), so the
machine ran that much slower. The handover runs took 0.95 to 1.46 minutes each (7.7 in all), and the logic
bench 10.46 minutes. In the run of commit 89b1895 before it, on the same slow machine, ``pump_offset`` at
tt was stopped by its 10-minute time-out at its ninth seed, so the time-outs of ``pump_offset`` and
``dco_fine`` rose to 20 and 60 minutes. ``ci_cpu`` stays on ``signoff/pending``.
