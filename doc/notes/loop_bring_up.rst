Closed loop bring-up
====================

The loop bench (``benches/loop.py``) closed on transistors at the first try at every corner, but several
things went wrong on the way to a lock within the specification's 10 ps.

No operating point
------------------

The first deck asked ngspice for an operating point and failed with a singular matrix. The TSPC divider
and the dynamic PFD have no DC state with their clocks at mid-rail. The deck then started from ``uic``
with the ring held off balance and vctrl at vrest, and every node carried a 1 GΩ shunt. That start left
the bias filters empty, so the loop decks now start from the DC operating point of the DCO alone, given
to every DCO node under ``uic`` (design note "Block runs and loop decks from the DCO's operating
point").

Lock 42.6 ps off
----------------

The first closed loop settled with the feedback 42.6 ps late and the sign stuck at early. A pump bench
showed about 5 fC of net sink charge for every comparison at zero phase error, from charge sharing on the
current-source nodes when the switches closed. The pump now steers its idle current into a held node
(``pd_pump_offset.rst``), and the zero-charge point is within 2 ps at every corner.

Fraction of the preset
----------------------

The code search first took the fine fraction from a straight line through fine 0, 64 and 127. The bits
are not exactly binary, so the fraction was off by about 0.3 codes, about 1 MHz, which the proportional
path alone turns into about 3 ps of static phase at tt. The search now measures the chosen fine code with
the dither bit off and on and takes the dither density between them.

Time step
---------

A 20 ns open-loop run at tt gave a DCO period of 208.36 ps with a 1 ps step limit, 208.46 ps with 2 ps
and 208.83 ps with 4 ps. The 4 ps limit would have put a 0.2 % error between the code search and the
loop. Both use 2 ps, so their common error cancels, and the loop trims what is left.

Start phase at ss and ff
------------------------

The reference was placed 200 ps ahead of the feedback edge that a run with the pump off found. At ss and
ff the divider started at another phase in the closed run, and the loop closed with the feedback about
1.48 ns early. The divider had no reset, so its last cell could start in either state. The divider and
detector now have resets that the logic releases on reference edges, and the bench places the reference
from a run with pump code 0 that goes through the same release (``loop_two_runs.rst``).
