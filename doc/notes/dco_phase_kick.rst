Phase kick of the fine carry
============================

The first fine bank put its bits on different stages (bits 0 to 2 on stage 1, bit 3 on 5, bit 4 on 4,
bit 5 on 3 and bit 6 on 2), to balance the load. At the carry from 63 to 64 the plates of bits 0 to 5 fall
while the plate of bit 6 rises, and each plate couples its charge into the outputs of its own stage
through the MOS capacitor. Both outputs of a stage move together, but the common-mode step changes that
stage's delay for a cycle. At tt (range 3, coarse 24) the phase jumped by 2.14 ps within one cycle of the
step, over the 2 ps budget.

We moved the whole fine bank to stage 2. The falling plates (189 fins) and the rising plate (192 fins) now
cancel on the same nodes, and the same run gave 0.17 ps. Stage 2 carries about three coarse units more
than the others, which only shifts the bands a little.
