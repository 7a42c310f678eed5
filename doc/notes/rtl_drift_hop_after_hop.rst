Loss of lock after a coarse hop in the drift case
=================================================

The logic bench's case ``drift_coarse_hop`` drifts the plant up by 16 kHz a cycle in lock at N = 16 and
expects one coarse hop down with the fine code moved by the measured codes per unit. It passed on the tt
table of the earlier netlists. On the tt table that ``make model-tables`` wrote after the vbp filter
switch change and the later Kvp dwell, the search measured 58 codes per unit, the hop came as expected,
and the lock detector then flagged a loss of lock 382 cycles after the hop (coarse 26, fine 56).

The cause is not found yet. A likely one is a frequency step at the hop that is larger than the fine move,
so that the tracking step needs more than two lock windows to walk the difference back and the signs
stay one-sided for that long. The case stays in the bench as a listed miss.
