Bias loops rang with the filter resistors open
==============================================

The first version of the filter charging paths opened R5 and R6 while bias_fast was high. The
``dco_tune`` probe at ss then failed its settling check: after the step from coarse 0, fine 0 to coarse
31, fine 127 in range 0, the periods ran 365, 319, 344, 334 and 336 ps, where the old bias gave 346 and
then 342 ps flat.

Cause
-----

In the old bias, R5 in series with C3 and R6 in series with C4 hung on vbn_drive and vbp_drive. Above
100 kHz the capacitors are shorts, so the two nodes saw 8 and 16 kOhm to AC ground, and that load damped
the replica loop and the swing amplifier. With the resistors open, a code step kicked the ring's
common-mode charge into vbn and vbp and both loops rang at about 1.4 GHz for 3 ns. The gate of N45 on
vbn_replica, which doubles the gate area there, made it a little worse.

We confirmed it with a code-step deck (power-up with bias_fast high, the coarse and fine codes stepped at
6 ns, SS models at 125 C). Shorting N54 and N55 removed the ringing, and shrinking N45 or the follower
amplifier's input pair did not.

Fix
---

R7 with C5 on vbn_drive and R8 with C6 on vbp_drive give back the same resistive load above a few
hundred MHz. Their capacitors must be small, because they start empty at power-up and charge from the
drive nodes. We tried three sizes (C5, with C6 at half of it):

========== ================================================ =======================================
C5 (pF)    periods after the step at ss (ps)                vbp at 8 ns after power-up, tt, range 0
========== ================================================ =======================================
none       459, 348, 330, 346, 335, 341, 338, 339           not run
5          506, 343, 341, 340, 340, 340                     a slope of 0.3 % of the ring frequency
                                                            in 10 ns
0.5        482, 335, 344, 340, 341, 341, 341, 340           1.04 mV from its final level
0.25       471, 339, 342, 339, 340, 340, 339, 339           0.11 mV from its final level
========== ================================================ =======================================

We kept 0.25 pF and 0.125 pF. With 0.5 pF the ``dco_push`` bench, which powers up and reads the ring at
8 ns, found the period moving by 0.03 to 0.1 % within its window at tt, ss and ff and gave no figure.
