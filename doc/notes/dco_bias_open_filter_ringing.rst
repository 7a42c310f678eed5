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
hundred MHz. The capacitors are small (0.5 and 0.25 pF), so they charge in about 4 ns after power-up and
draw nothing afterwards. With 5 pF and 2.5 pF the ringing was gone as well, but their charge took
40 ns and still moved the ring by 0.3 % at 10 ns. With 0.2 and 0.1 pF the ring still moved by 0.5 % for
2 ns after the step.

================ ==========================================================
Damping          periods after the step at ss (ps)
================ ==========================================================
none             459, 348, 330, 346, 335, 341, 338, 339
0.5 and 0.25 pF  482, 335, 344, 340, 341, 341, 341, 340
================ ==========================================================
