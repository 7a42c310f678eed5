Loss of lock after a coarse hop in the drift case
=================================================

The logic bench's case ``drift_coarse_hop`` drifts the plant up by 16 kHz a cycle in lock at N = 16 and
expects one coarse hop down with the fine code moved by the measured codes per unit. On the tt table that
``make model-tables`` wrote after the vbp filter switch change and the later Kvp dwell, the search
measured 58 codes per unit, the hop came as expected, and the lock detector flagged a loss of lock 382
cycles after the hop (coarse 26, fine 56).

Cause
-----

The fault was in the plant, not in the logic. The table measures coarse 0 and 31 of every range and the
chosen code (coarse 27 of range 2 at tt), and fills in the other coarse codes with the period linear
between those points. At fine 0 the measured period of coarse 27 sits 2.0 ps above the straight line
from coarse 0 to 31 (0.2 ps at fine 127). The interpolation therefore puts a kink at coarse 27. The
period step is 7.62 ps a unit across range 2 except for 5.62 ps from 26 to 27 and 9.62 ps from 27 to 28.
At fine 64 that is 45.9 fine codes a unit below coarse 27 and 57.1 above it. The coarse units are
identical cells, so the hardware cannot change its step by a quarter at exactly the code we happened to
measure.

The search counts the unit from coarse 27 up to 28 and got 58. The hop goes down, from fine 15 of
coarse 27 to fine 73 of coarse 26, and in the kinked plant the same frequency sits at fine 55 of coarse
26, so the hop overshot by 18 codes. The plant ran at 4.8004 GHz before the hop and 4.8578 GHz after it,
57 MHz high with fine steps of about 3.2 MHz. The fine code then walked 17 codes back (73 to 56) in 382
cycles and was still 5.3 MHz high when lock was lost. That fits the four lock windows of 64 cycles after
a hop in which one-sided windows are not counted, followed by two one-sided windows.

Fix
---

``Dco`` in the loop model now refits the period of the chosen code's range as a parabola in the coarse
code through its three measured codes, separately at fine 0 and at fine 127. The measured codes keep
their table values. At tt the unit becomes 49.9 codes below coarse 27 and 51.2 above it, and a hop down
from fine 15 of coarse 27 needs a move of 49 codes. The logic, the case and the tables are unchanged.
``tests/test_model.py`` builds a table the way the characterisation does from a period quadratic in
the coarse code and checks that the plant gives back the quadratic at codes 0, 9, 10, 11, 20 and 31. That test
fails on the plant as it was.

The shape between the measured codes is still an assumption. A DCO run at coarse 26 and 28 of range 2
would show whether the real unit is nearer 50 codes on both sides.

Results
-------

The first and third rows come from the plant as it was, the others from the refitted one. The rows
with an offset were run with a local copy of the case that adds -50 MHz to the plant, so that the search
at N = 16 lands on coarse 27 again. With the refitted plant and no offset, the count of 64 cycles at
fine 64 of coarse 27 comes out above the target and the search keeps coarse 26.

=========== ======== ============ ============= ======= ====================== =====================
Plant       Offset   Lock at      Codes a unit  Hop     After the hop (GHz)    Result
=========== ======== ============ ============= ======= ====================== =====================
kinked      0        27, fine 49  58            27→26   4.8578                 lost after 382 cycles
refitted    0        26, fine 97  50            26→25   4.8075                 held
kinked      -50 MHz  27, fine 63  57            27→26   4.8546                 lost after 326 cycles
refitted    -50 MHz  27, fine 63  51            27→26   4.8071                 held
=========== ======== ============ ============= ======= ====================== =====================

Each run took under 0.1 CPU minute. The whole logic bench with the refitted plant
(``signoff sim signoff/txpll.toml logic --corner tt``) gave ``failures = 0`` and
``reset_unknowns = 0``.
