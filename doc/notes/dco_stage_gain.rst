Ring stopped at the slow corner
===============================

The first ring stage had equal diode and bias halves in its PMOS load (288 fins each) and a 40-fin pair.
At ss (125 C) the slvt load runs deep in weak inversion, where its transconductance per unit current is
highest, while the pair was in strong inversion. The stage gain fell below the 1.24 that five stages need,
and the ring died out within 2 ns.

We halved the diode part against the bias part (128 and 256 fins) and doubled the pair to 128 fins. The
low level still sits at vbp, because the load replica in the bias holds the sum of both parts, and the
ring now starts at every corner.
