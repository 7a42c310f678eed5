Starting the bias benches from the settled bias
===============================================

``benches/bias_dco.sp`` measures the ring with its bias settled and the filter in, so that vbn and vbp sit
on C3 and C4 and hold while we step them. Three things stood in the way.

No operating point of the whole DCO
-----------------------------------

At SS models and -40 C, and with the new bias at ff as well, ngspice found no operating point of the
whole DCO. Gmin stepping, source stepping and the transient start all failed, with "singular matrix"
warnings on the inner nodes of idle bank capacitors, and holding every bias node with ``.ic`` (no
``uic``) did not help either, so it is the ring with its banks that has no solution. The bias with five
stages held in one state solves at every corner.

The bench therefore runs in two steps. ``benches/bias_startup.sp`` powers up the bias with the five
stages held and prints the settled voltage of every bias node. ``bias_dco.py`` writes these into ``.ic``
lines and starts the DCO deck with ``uic``. Because ``uic`` takes every node that is not listed as 0 V,
the list includes vdd and bias_slow, and the supply source is a DC source, so C4, which hangs on vdd,
starts with the right charge. The filter nodes take the drive levels, since that is their DC state with
the filter in. The ring nodes start at 0 V, which kicks the ring into oscillation within a nanosecond.

Power-up stopped on pbias
-------------------------

The power-up run stopped near 1 ns with "timestep too small" on pbias at tt, with the new bias and with
the old one, at the default tolerances and at a smaller maximum step. With ``reltol=1e-6`` it runs at
every corner in about 2 CPU seconds. The tighter tolerance is needed anyway, because the figure we take
from it is the time to 100 ppm of the ring frequency, which is a few tens of microvolts on vbp.

Frequency windows too short at low codes
----------------------------------------

The gain windows are 1.5 ns long, which holds too few cycles below about 4 GHz. The pushing runs leave
the steps out and measure over 3 to 12.5 ns instead, so they work at any code down to the bottom of
range 0.
