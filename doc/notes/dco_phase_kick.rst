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

Time step of the carry
----------------------

The fine bench used to read the kick at its own step of about 40 steps a period, and the figure moved
with the step. At ff the kick of seed 1 read +2.14 ps at 4.46 ps, +0.50 at 3.3 ps, −0.94 at 2.23 ps and
−1.49 at 1.115 ps, and −1.54 and −1.60 ps at 0.892 and 0.446 ps in a deck of its own. The plates switch
with 20 ps edges, so a step of 4.5 ps puts four points on an edge, and trap at 40 steps a period also
reads the period about 0.3 % long, which is 0.6 ps over the three periods that the kick spans.

The seed runs now hold at least 200 steps a period from a quarter period before the window of 63 to the
end of the window of 64 (see the bench method note), and the seed with the largest kick is run again on a
grid of half the spacing. The runs below are ``signoff sim signoff/txpll.toml dco_fine --corner C`` at
commit 1a36f8f, with every local net at 0.15 fF or more, and each covers 20 seeds.

======  ==========  =========  ===============  =================
Corner  Worst seed  Kick (ps)  Steps a period   Kick at half the
                               over the carry   spacing (ps)
======  ==========  =========  ===============  =================
tt      18          +0.641     214              +0.637 (435)
ss      12          −0.100     215              −0.100 (432)
ff      4           +1.778     218              +1.781 (440)
======  ==========  =========  ===============  =================

At ff the other seeds lie between −1.015 and +1.621 ps, so the kick meets the 2 ps limit with 0.22 ps to
spare. The kick moves by under 0.01 ps when the spacing is halved, so the step no longer decides the figure.
