Beta-multiplier bias spread the bands over temperature
=======================================================

The first bias used a beta multiplier (2 and 16 fins, 4 kOhm). Its PMOS mirror ran at 0.43 V of
source-gate voltage, so the two range legs were left in triode behind their switches and range 3 gave only
8 % more current than range 0. Worse, its current falls when cold, while the swing of the weak-inversion
load grows. The hot corner then ran fastest and the cold corner slowest, with the lowest band at 2.8 GHz
at ss and below 1.6 GHz at ff.

We replaced it with a threshold reference (the gate-source voltage of a 10-fin device across 10 kOhm),
whose current rises when cold and falls with rscale at ss, and widened the mirror to 16 fins. The tail
current of range 0 was then 0.34, 0.44 and 0.59 mA at ss, tt and ff, and the bands of the three corners
lay on top of each other within about 20 %. The present reference keeps the idea with a 32-fin device
across 1.38 kOhm and mirrors in saturation at 0.665 V (design note "Ring bias redesign").
