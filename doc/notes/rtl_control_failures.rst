Control logic: failures met on the logic bench
===============================================

Search after the tracking entry used the entry's codes
------------------------------------------------------

In the ``tracking_entry`` case the loop locked from the loaded codes, lost lock after a 6 % frequency
step and searched again, but never locked after that search. The flag that marks the tracking entry
was cleared only by a start without ``hold_band``, so after the search the sequencer still loaded the
fine code from FINE and the pump code from ICP instead of the search's results. A recalibration now
clears the flag, and the case locks after its search.

Lock lost after a coarse hop
----------------------------

In ``drift_coarse_hop`` the hop moved the fine code by the measured 53 codes, and lock was lost 114
cycles later with the fine code still at 67. The hop's own error was a code or two, but the
proportional path alone leaves a static phase error for any frequency error, so the signs stayed
one-sided until the integral path had removed it. At tracking shift 6 that takes about 64 cycles a
code and at shift 8 about 256, while two one-sided windows of 64 cycles end the lock. For four lock
windows after a hop the logic now runs at the acquisition gain and does not count one-sided windows
(the rail criterion stays). The case then holds lock through the hop.

Register writes lost in reset
-----------------------------

The first bench wrote DIV on the first rising edge after ``rst_n`` rose, which the reset
synchroniser still held, so the write was lost and every search ran at N = 16. The lock cases at
other ratios then failed against the model's search. The bench now waits three cycles after the
release before it writes.

Step bound of the rail case
---------------------------

Held beyond the upper rail at an acquisition step of 1/4, ``fine + dither`` moved by 2 at 63 to 64,
79 to 80 and 95 to 96, against a bound of the step plus one. The accumulator was right: a carry of
the fine code can meet a dither bit going from 0 to 1 in the same cycle. The case now bounds the fine
code's move by the step plus one and the move of ``fine + dither`` by one more, which still catches a
wrap from 127 to 0.

Range at the edge of a count
----------------------------

With the slow corner's table at N = 14 the top code of range 0 gives 4.193 GHz at fine 64 against a
target of 4.2 GHz. A count over 64 cycles can read 64 or 63 there, depending on where the feedback
edges fall, and the logic kept range 0 and locked at coarse 31, fine 66. The bench had compared the
range with the model's search, which takes the exact frequency and chose range 1. Both choices are
right. The case now checks the range against the table to within one count and compares the coarse
code with the model's only when the ranges agree.
