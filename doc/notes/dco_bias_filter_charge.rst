Bias filters charged through the replica follower
=================================================

With bias_fast high the ring took vbn_drive and vbp_drive directly, but the filter capacitors still
charged through R5 and R6 from those same nodes. C3 (200 pF on vbn_filter) drew up to 47 uA through R5,
and the follower N23, biased at about 7 uA, had to source all of it. Its gate voltage rose by some 50 mV,
which pushed vbn_replica up and the tail legs towards triode, so vbn_drive sagged. C4 drew up to 19 uA
through R6 from the swing amplifier's output, which moved its input by a few mV. Both errors decayed
with the filters' own time constant of 1.6 us (2.3 us at ss), so every bench of a few tens of ns that
powered up with bias_fast high saw a ring about 5 % slow and drifting.

A power-up run of the bias with the five stages held in one state (the old bias in the deck that is now
``benches/bias_startup.sp``, SS models at -40 C and 0.665 V, range 2) showed how far the drive nodes sat
from their final levels:

============ ========== ========== ========== ========== ==========
Time         5 ns       100 ns     1 us       4 us       13 us
============ ========== ========== ========== ========== ==========
vbn (mV)     -2.5       -2.9       -1.7       -0.64      0.005
vbp (mV)     +7.0       +4.0       +5.4       +2.1       -0.44
============ ========== ========== ========== ========== ==========

At 13 us, about the end of the bypass, vbn_filter was still 1.4 mV and vbp_filter 2.2 mV from the drive
levels.

Fix
---

Each filter now has a charging path of its own while bias_fast is high, and its resistor is open:

* N45, a copy of N23 on the same gate, with N46, a copy of its 7 uA sink, drives vbn_charge, which N47
  connects to vbn_filter.
* A small follower amplifier (N48 to N52) copies vbp_drive onto vbp_charge, which N53 connects to
  vbp_filter.
* N54 and N55 open R5 and R6 at their drive ends, so the drive nodes carry no charging current at all.

When bias_fast falls, N47 and N53 open and N54 and N55 close, so the filter is R5 and C3, and R6 and C4,
as before, with the on resistance of a 128-fin switch added to each resistor. The copies leave the
filters within a fraction of a millivolt of the drive levels (see the note "Ring bias redesign" for the
figures), and that remainder decays through R5 and R6 after the switch-over.

Opening the resistors took away the damping that they gave the replica loop and the swing amplifier,
which then rang after a code step (see the note "Bias loops rang with the filter resistors open").
