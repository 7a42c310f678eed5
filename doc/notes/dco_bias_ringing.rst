Bias reference rang after power-up
==================================

The amplifier tail and the follower sink were first mirrored straight from ref_gate, the node of the
threshold resistor. Their 400 gate fins put a pole near 400 MHz on that node, and the reference loop rang
at about 1 GHz for 5 ns after power-up, dragging vbp and the swing reference with it. These mirrors now hang
on a separate diode (nbias) fed by one reference current, and the bias of that time then settled within
2 mV in 1.9 to 2.6 ns at tt, ss, ff and both crossings.

The first start-up sensed the reference with a PMOS copy of the mirror. At power-up the mirror gate starts
low, so the sense device looked on and released the start-up before the reference had started. The sense
device is now a copy of the reference device at its own gate voltage, against a 400 kOhm pull-up.
