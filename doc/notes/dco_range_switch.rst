Range legs starved by their switches
====================================

The range legs first had NMOS switches in series with their drains, with the gate at vdd and the source
at the replica node near 0.42 V. With 0.28 V of gate drive the switches dropped over 0.2 V, the legs went
into triode, and range 3 gave only 1.46 to 1.8 times the current of range 0 instead of 2.4. The switches
now set the gate of each leg, either to pbias or to vdd, so nothing sits in the current path, and the
four ranges give the fin ratios of the legs.
