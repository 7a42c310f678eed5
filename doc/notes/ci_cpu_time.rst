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
