Bias filter at the tracking entry
=================================

The first transistor run through the tracking entry found no feedback edge after the divider's release.
The ring ran while ``bias_fast`` was high and stopped when the logic dropped it with the pump enable, 5.6 ns
into the run. The bias filters (8 kΩ into 200 pF on vbn, 16 kΩ into 100 pF on vbp at tt) settle over
microseconds. The band search gives them that, but the tracking entry releases the bypass three cycles
after ``start``, with the filter capacitors still near their start value.

Presetting the two filter nodes to their operating point with the bypass on did not help. The ring did not
start from that state in a 9 ns run, and vbp sat near 0.98 V.

The transistor runs of the loop bench therefore hold ``bias_fast`` high and leave the logic's output
unconnected. The runs carry no device noise, so the filter has nothing to do in them. Note that the same
case can happen on the chip: a tracking entry soon after power-up drops the bypass before the filters have
settled and stops the DCO. The tracking entry is safe only once the filters have had their microseconds,
until the logic holds the bypass that long or the bias no longer needs it.
