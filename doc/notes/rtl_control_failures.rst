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

Reference monitor fired in lock
-------------------------------

The first monitor toggled one flop on every reference edge and flagged the reference as missing after
eight feedback edges without a change. In ``lock_tt`` at N = 10 the plant's feedback edges fell near
the reference edge, so the bench gave two feedback pulses in every other cycle and none in between.
Both pulses of a pair sampled the same toggle value, and every pair sampled the value of the pair
before, so the monitor saw no change at all, held the pump and the loop never locked. A feedback clock
at half the reference rate, which the search can visit, does the same in hardware. The reference
domain now counts its edges in a 3-bit Gray code, which aliases only at an eighth of the rate, and the
limit is four feedback edges, which holds the pump 7 cycles into a stop instead of 9.

Tracking entry against the acquisition time-out
-----------------------------------------------

With a time-out of 32 lock windows (2048 cycles) ``tracking_entry`` failed. The entry runs at the
tracking gain from the start and locked after 2432 cycles, so the time-out took it for a loop that
would never lock and, with ``auto_recal``, started a search. The time-out is now 64 windows (4096
cycles after reset).

A shortened window ended with the old count
-------------------------------------------

The window end first compared with ``>=`` only, so a WINDOW write that shortened a running window
ended it at once. The first range window had then counted 150 cycles of feedback against a target of
16, range 0 passed, and the search ended in ``cal_fail`` at coarse 31 and fine 127. A change of the
window length now restarts the running window, in the search and in lock detection.

Skew of the probe gate's twin
-----------------------------

The first twin of the probe gate on the reference input had pin B of its NAND2 tied to vdd, while
the probe gate's pin B is driven by the probe's inverter. In a transient of the five gates into the
pfd leaf the feedback input then rose 0.46, 0.69 and 0.30 ps after the reference input at tt, ss and
ff. With pin B of the twin driven by an INVx1 as well, both rise within 0.001 ps.

Neighbour case after the nearest-code rule
------------------------------------------

``neighbour_tried`` put the target three quarters of the way from the chosen code to the next one
and narrowed the chosen band, so that the search had to move to the neighbour. With the nearer code
kept, the search took the next code straight away and the narrowed band was never checked. The target
now sits a third of the way, so the search keeps the narrowed code, fails its check and takes the
neighbour. Both neighbour cases moved from N = 14 to 13, because at N = 14 the search now keeps coarse
31 of range 1, which has no neighbour above.

pump_off in the bench's sequence checks
---------------------------------------

The bench checked in every cycle that ``pfd_rst`` is the inverse of ``pump_en``. With ``pump_off`` the
logic keeps the detector running and the pump off, because the sign still feeds the integral path,
so the check failed on correct behaviour. The sequence checks now rest while ``pump_off`` is set and
for 12 cycles after it changes, and the ``registers`` case checks the pump and detector itself.

Lock lost right after lock
--------------------------

With the corner tables of the drift-corrected characterisation (commit f9c7bfe), the model's lock time at
tt rose to 1.72 µs. The worst cases declared lock after 258 cycles and lost it at cycle 386 (note "Loop
model", section Lock time). At lock the gain drops from the acquisition step to the tracking step while the
accumulator still sits a few acquisition steps off its locked value, and the tracking step takes 64 to
170 cycles to walk that off. Two one-sided windows in that time read as a loss of lock, which with
``auto_recal`` set starts a new search. The lock detector now ignores one-sided windows for
``GRACE_WINDOWS`` (4) lock windows after lock, as it does after a coarse hop, and the model mirrors it. A
window on a rail still counts. On the committed tables the model's lock time is then 0.863, 0.863 and
1.077 µs at tt, ss and ff (``lock_figure()`` of ``model/bench.py`` run by hand on the tables of
commit f9c7bfe), with no loss after lock.

Start window on a bowed band
----------------------------

With the ff table of the same characterisation, ``lock_ff`` failed at N = 15. The search started at fine
34, against a stated window of 64 ± 29.3. The search interpolates the start code on the chord between its
counts at fine 0 and 127, while it picks the coarse code by its count at fine 64, and at range 1, coarse
28 that code sits 18 MHz (3.7 codes) below the chord. The window now adds that bow, read from the plant's
table (``start_window()`` in ``tb/logic_cases.py``), which gives 64 ± 33 there.

First comparison after a reference stop
---------------------------------------

With the longer search that waits for the bias filters, ``reference_stop_1000`` read −389.6 ps as the first
comparison after the return, against its 300 ps bound. The fault was in the bench. The plant switched
its pump and detector from ``pump_on`` and ``pfd_hold``, the values that the falling-edge flops take
next, without the monitor's flag that gates the pins. In the cycles after the reference returned, before
the sequencer saw the loss, the plant's detector therefore ran while the pins held it in reset, and its
comparisons counted as the first after the return (the fresh release itself gave −53.5 ps). The harness
now shows the flag and the plant takes the four values gated by it. The reference stop cases then read
−82.8, −109.0 and +46.5 ps.
