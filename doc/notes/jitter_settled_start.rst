The ring from its DC operating point
====================================

The kick run used to power the DCO up from 0 V under ``uic`` with ``bias_fast`` high and start measuring
after 4 ns. The bias filters (200 pF through 8 kOhm, 100 pF through 16 kOhm) were then still charging, so
the ring ran about 5 % slow and drifted, and the held states of ``.noise`` were taken from that ring.
The run now starts from the DC operating point with ``bias_fast`` low, as in lock, so the filters are
charged, and a 5 fC pulse into outp starts the ring. It reaches full swing within 0.2 ns. Note that
nothing in the deck uses ``uic``, which would count every node left out of ``.ic`` as 0 V.

Settled ring
------------

At tt the settled ring runs 5.035 GHz at the table's 4.8 GHz code (4.807 GHz in the table) and drifts
0.85 ppm/ns over the 14.3 ns between the kick run's clean windows. The edge fit now leaves 0.36 % of the
rms advance unexplained, against 7.7 % on the cold-started ring, and the estimate moved from 1.64 to
1.72 ps with the same search (``python3 model/noise.py model/tables/tt.json FOLDER --corner tt`` before
and after the change, commit fb0c259). The kick times are set from the period of a short run without
kicks, because the table's period is 5 % off and the kick schedule covers the cycle only for errors up to
1 %.

Drift at ff
-----------

At ff (-40 C) the ring still drifts by -879 ppm/ns over the kick run. vbp rises 0.43 mV in 15 ns while
vbn stays within 0.1 mV, and with a vbp gain of about -83 GHz/V that is the whole drift. The DC operating
point has the ring balanced, and once it oscillates the stage loads draw a different average current
from vbp, which settles through the 16 kOhm filter resistor over microseconds. This is the cold ff
condition of the stage load in which the diode half barely conducts, and tt (0.85 ppm/ns) and ss
(-3.2 ppm/ns) do not show it. We did not find which device carries the current.

The ring's drift is now taken out of the frequency of each window of the bias steps before the gains
are read. On the ff run it moved the vbn gain from -81.5 to -58.6 GHz/V (vbp -83.8 to -82.8 GHz/V) and the
bias term of the jitter accordingly. The kick fit carries a quadratic drift term and left 2.6 % at ff.
A ring in lock has been oscillating for microseconds, so its bias sits where this drift ends, and the ff
figures stand for a ring a little off that state. Simulating the microseconds to the end of the drift is
out of reach here (about 40 CPU minutes for 1 us), so the drift stays printed as
``noise_drift_ppm_per_ns`` until the bias change for the cold load removes it.

Operating point at ff on the new bias
-------------------------------------

With the ring bias that charges its filters by their own paths, the DC operating point of the kick
deck at ff failed (gmin stepping, source stepping and the transient operating point, with singular
matrix warnings at the inner nodes of idle coarse-bank devices). The deck now sets rshunt to 1e8 and gmin
to 1e-10, as the held deck does, and the period run at ff then solves (4.849 GHz, at the 1.5 ps step
limit).
