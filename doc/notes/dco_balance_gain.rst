Ring held at its balanced point
===============================

With the swing amplifier in place, the first ring (diode half 208 fins, biased half 416 fins, about 1 mA a
stage) did not start at tt. Every stage sat at its balanced point with both outputs 45 mV under vdd. The
amplifier had pulled vbp down so that the full tail current gave 175 mV, below the swing that this load
would give by itself, and at the balanced point the strong biased half ran in triode. The small-signal gain
of a stage there was 0.98 to 1.29 across the corners, against the 1.24 that five stages need.

We then made the diode half the larger one (416 against 152 fins), as in the published cell, and lowered
the current to 0.43 to 0.94 mA a stage at tt. The ring then started everywhere except at ss in range 0,
where a kick on outp decayed by a factor of 100 in 16 ns. There the current is lowest and the weak
biased half carries almost nothing at the balanced point, so the gain was 1.40 by the operating point of
a ring held at balance, and the extra poles of a real stage need more. Range 1 at ss, with 1.61, ran.

The halves are now 336 and 176 fins. The gain at the balanced point is 1.53 to 2.76 at tt, ss and ff in
every range and 1.37 at the lowest case, the fast-passive crossing in range 3, and the ring starts from a
100 uA, 50 ps kick in all of them (``benches/bias_dco.sp``).
