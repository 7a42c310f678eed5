vbp filter inside the swing loop
================================

The first vbp filter sat between the amplifier and the load replica as well as the stages, so it was
inside the swing loop. The loop then pushed the amplifier's and the reference's noise through at its own
bandwidth, near 700 kHz, and vbp noise at 1 MHz fell only from 28 to 14 nV/rtHz with the filter in. The
replica now takes the unfiltered amplifier output and only the stages see the filter, which gave
3.5 nV/rtHz at 1 MHz at tt at the time.

While bias_fast was high, the filter resistor then charged its capacitor from the amplifier output for
about 1 us after power-up. With 8 kOhm this current was 37 uA and moved the swing by up to 37 mV in every
short bench. With R6 at 16 kOhm and 100 pF and the amplifier at 320 uA the error fell to a few mV.
In the present bias the resistor is open while bias_fast is high and C4 charges from a follower of its
own (design note "Bias filters charged through the replica follower").
