Closed loop at N = 8 at the slow corner
=======================================

At ss the ``loop`` bench runs a second pair of runs at N = 8, where the band search takes range 0 and
Kvp is lowest. Its codes come from a code run at 2.4 GHz in the bench's own characterisation, and the
pump code from the band search at N = 8 on the same table. The figures carry the prefix ``n8_``.

Results
-------

Run: ``signoff sim signoff/txpll.toml loop --corner ss`` on the tree of commit 49a165e with the fix of
the predicted lock (the bias with its own filter charging paths), 20.4 CPU minutes for the whole bench.

================================ ========= ==========================================
Figure                           N = 8     N = 16 (same run)
================================ ========= ==========================================
lock error, final 20 cycles      3.55 ps   2.75 ps
sign changes, final 20 cycles    0         2
count error, transistor check    0         0
pump code                        16        13
settling run CPU minutes         4.45      4.27
transistor check CPU minutes     3.85      3.74
================================ ========= ==========================================

The N = 8 loop pulled in from 198 ps and held 0.8 to 3.6 ps, but its sign did not change over the final
20 cycles, so it had not yet reached the flop's decision point. The pull-in took about 40 cycles against
15 at N = 16, since range 0 has the lowest Kvp, and the settling margin of 60 cycles was set from the tt
run at N = 16.

Start off the decision point
----------------------------

The run on the tree of commit ae20aed, with the drift-corrected code runs, still gave no sign change at
N = 8. Its flop sign stayed at 1 for the last 119 cycles but for a burst after the phase step, and the
accumulator walked up at the tracking step (1/1024 code a cycle) from 56.23 to about 56.3, while the
N = 16 loop of the same run held its prediction (82.64) and changed sign 12 times. The phase sat at
+1.8 to +4 ps at N = 8 against −1.6 to −3.7 ps at N = 16, and vctrl sat 0.78 mV below vrest where the
prediction gave 0.55 mV.

The settling run starts at the accumulator where the pump's net charge at the flop's decision point holds
vctrl off vrest, and that charge uses the pump's zero-charge point at code 6 for every pump code. The
zero-charge point moves later as the code rises (note "Charge pump offset from charge sharing"), and the
N = 8 loop runs at code 15. The detector runs of the loop bench's characterisation at ss (tree of commit 81a4022,
below), at the table's vrest, gave these points. In separate runs with four
comparisons in a row at each offset, they were 1.07, 1.83 and 8.15 ps, so the point does not come from the
order of the comparisons.

=========== ============================
Pump code   Zero-charge point (fb − ref)
=========== ============================
6           0.80 ps
8           1.57 ps
15          8.1 ps
=========== ============================

We tried the prediction with the zero-charge point of the loop's own code (``signoff sim
signoff/txpll.toml loop --corner ss`` on the tree of commit 81a4022, 24.7 CPU minutes). The N = 8 start
moved from 56.23 to 57.12 codes, and the loop overshot: its phase sat at −5.5 ps with the sign at 0 for
the last 120 cycles, so still no sign change (``n8_sign_flips`` 0, ``n8_lock_error_ps`` 6.26). The N = 16
loop moved from 82.64 to 82.72 codes and its sign changes fell from 12 to 2. The decision point at N = 8
therefore lies between 56.23 and 57.12 codes, near 56.8 if the phase is linear in the accumulator, so the
loop sees about 64 % of the shift that the detector run gives. We have not found why. The charge slope at
code 15 is 0.97 of the DC current against 1.11 at code 6, which explains about a sixth of the gap. The
bench is back on the code 6 point. A walk of 0.57 code at the tracking step takes about 580 cycles, or
some 20 more CPU minutes of settling, which the CI budget does not allow, so the N = 8 loop still ends
before the decision point.

The run on the tree of commit 4348a77 (``signoff sim signoff/txpll.toml loop --corner ss``, 23.5 CPU
minutes, figures in the note "Closed loop in two runs") gave ``n8_sign_flips`` 0 and
``n8_lock_error_ps`` 2.99 again. The row ``lock_signs`` reads the N = 16 loop (12 changes), which the N = 8
loop would still miss.
