Start of the transistor check
=============================

The transistor check starts from the settled accumulator, vctrl and phase offset of the settling run, and
its response still drifts away from the model's. At tt with the accumulator loaded to 2^-12 the error
settled at −11 to −13 ps after the 30 ps step, where the model returns to −1 ps (``model_error_pct``
40.7). The runs at ss and ff settled at −17 to −19 ps (58.9 % and 68.5 %). The phase plateau is what a proportional path alone gives for a static frequency error, and a
first reading of the older check run (frequency of ``clk_p`` in 1 ns windows of the closed loop)
suggested a DCO still drifting by about 0.8 MHz a ns after power-up.

Two attempts
------------

We preset the bias's nodes to an operating point of ``ring_bias`` alone (bypass on, range 2, vrest
0.3851 V as in the table) and started the check deck from it. The ring did not start in 24 ns, and vbp
rose to about 1.0 V and fell slowly (0.74 V at 23 ns). This is the failure the note on the bias filter at
the tracking entry describes for the filter nodes. The run took 1.5 CPU minutes.

We then held the logic in reset for 20 ns before the preamble, in the check and its open-loop run. The
open-loop DCO ran at 4.7963 to 4.7989 GHz from 7 to 28 ns (3 ns windows, vctrl within 0.5 mV of vrest),
so it drifts by only about 0.1 MHz a ns there. The check still settled at −19 to −21 ps after the step
(``model_error_pct`` 65.8 with that run's table) and the wait cost 4 CPU minutes (check 9.1 against 5.1),
so it was taken out again.

Where it stands
---------------

The windows of the first reading held the closed loop's own correction, so the drift was smaller than it
looked. What remains is a static offset of 1.5 to 3 MHz between the transistor DCO at the settled
accumulator and the behavioural oscillator that settled it. The settling loop locks 0.3 to 0.4 codes
below the code search's 4.8 GHz code (see the note on the fine fraction), and the dither step of the table
(4.46 MHz at tt) is not the fine step (3.65 MHz), so the mean of fine code and dither is only an estimate
of the frequency that the transistor ring gives for it. A start state that also carried the accumulator at
which the settling loop was locked (the model's ``locked_accumulator``) gave 30.2 % instead of 40.7 % in
a rerun of the comparison alone.

Fix
---

Both attempts above started under ``uic`` with only a few nodes preset, so every capacitor to vdd, and the
filter capacitor that the replica's follower charged in the bias of that time, started from the wrong
charge. The check now starts with every node of the DCO at its DC operating point (see the note on block
runs and loop decks from the DCO's operating point), and the table comes from runs that start the same way. At tt the check's ring then
follows the code run to within 0.4 MHz before the step, and ``model_error_pct`` fell to 2.05 %.
