Whole fine code at the tracking entry
=====================================

The code search finds the 4.8 GHz code as a fine code and a dither density (53 and 0.767 at tt in the
run of the datasheet). The FINE register holds whole codes, and the tracking entry loads the accumulator
with a zero fraction, so the loop starts from code 54, about 0.23 codes (0.9 MHz) fast. The proportional
path turns that into a static phase offset, and the sign stays one-sided until the integral path has
walked the accumulator back at one tracking step (2^-8 codes) a cycle.

In that settling run the loop had pulled in from 200 ps to 11 ps early after 30 cycles. It then walked
at about 0.07 ps a cycle and first changed sign 165 cycles after closing, later than the 125 cycles at
which the phase step came. Where it stopped walking is set by the flop's decision point against the pump's
zero-charge point, not by the 4.8 GHz code alone.

The bench sizes the settling from the lost fraction: 30 cycles of pull-in, 1.25 times the walk at the
tracking step, and the final 20 cycles. That is too short when the decision point sits a few ps from
zero charge, and a longer run costs about 4 CPU seconds a cycle. ``sign_flips_before_step`` is printed
so that such a case is seen.

The transistor check starts from the settled accumulator, rounded to a whole code for the same reason.
Its response and start state say which code was loaded, so the model starts from the same one.
