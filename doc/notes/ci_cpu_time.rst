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

None yet, and the item stands on ``signoff/pending`` as ``ci_cpu``. The settling run's offsets show the
pull-in done within 20 cycles and the walk to the flop's decision point within about 100 at every corner.
The 40 cycles after the phase step and part of the 100-cycle settling margin would save about 6 CPU
minutes a corner on this machine, and those would have to be checked against the lock rows first. That
is far from the 52 minutes needed.
