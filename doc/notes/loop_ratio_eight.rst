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
run at N = 16. A longer margin at N = 8 or a start nearer the decision point has not been tried yet.
