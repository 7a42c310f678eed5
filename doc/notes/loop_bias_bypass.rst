Bias filter at the tracking entry
=================================

The first transistor run through the tracking entry found no feedback edge after the divider's release.
The ring ran while ``bias_fast`` was high and stopped when the logic dropped it with the pump enable, 5.6 ns
into the run. The bias filters (8 kΩ into 200 pF on vbn, 16 kΩ into 100 pF on vbp at tt) settle over
microseconds. The band search gives them that, but the tracking entry releases the bypass three cycles
after ``start``, with the filter capacitors still near their start value.

Presetting the two filter nodes to their operating point with the bypass on did not help. The ring did not
start from that state in a 9 ns run, and vbp sat near 0.98 V.

Fix
---

The logic now holds ``bias_fast`` high for 4096 reference cycles (13.7 µs) after reset, a restart and
every change of range, whether or not the pump runs. That is about eight time constants of either filter.
The loop bench connects ``bias_fast`` to the logic's output. Its runs are far shorter than the timer, so
the ring takes the unfiltered bias throughout, as it did when the bench tied the pin to vdd, but the
hold now comes from the logic. The same holds on the chip, where a tracking entry soon after power-up
no longer drops the bypass before the filters have settled.
