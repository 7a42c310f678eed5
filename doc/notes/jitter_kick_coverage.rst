Kicks that left part of the cycle unmeasured
============================================

The kick times are set before the run from the table's frequency at the 4.8 GHz code, one kick every
3.05 periods and (k + 0.5)/20 of a period later each time. In the noise deck the ring runs slower than
the table says, by 0.37 % at tt and 0.60 % at ff, and over the 61 periods of the kicks that error adds up
to a fifth or a third of a cycle. The kicks then crowd together, and in the model bench runs before the
fix the largest gap between neighbouring kick phases was 0.18 of a cycle at tt and 0.33 at ff. The
impulse sensitivity was interpolated straight across that gap.

The kicks now step through 1.75 cycles instead of one, 3.0875 periods apart. For period errors up to 1 %
either way this keeps every gap at or under a tenth of a cycle (0.086 at tt and 0.078 at ff in the runs
after the fix), at the price of a coarser grid when the table is exact. The largest gap is printed as
``noise_kick_gap``, and above 0.15 of a cycle the estimate is refused.

On the same tt table and netlists the better covered sensitivity gave 0.25 dB more ring phase noise at
1 MHz (-81.30 against -81.55 dBc/Hz) and 2.14 ps instead of 2.09 ps of jitter, which moves the figure of
merit from -150.06 to -149.81 dBc/Hz, just outside the range that the estimate accepts.
