Integral path: failures met on the bench and in co-simulation
===============================================================

Outputs unknown until the first clock edge
------------------------------------------

The first testbench declared ``rst_n`` as ``logic rst_n = 1'b0``. An initial value given in the
declaration makes no event, so the asynchronous clear never fired and every output stayed unknown
until the first rising edge. The testbench now starts ``rst_n`` at 1 and drives it low at 1 ps, as
a real power-on reset does, and the reset values are checked before any clock edge.

``$isunknown`` on a concatenation
---------------------------------

Icarus 13 returns 1 from ``$isunknown({fine, dither, fine_rail})`` even when every bit is known,
so the first unknown-output check failed on every edge. It works on a single vector, and the
testbench now uses the reduction XOR (``^{...} === 1'bx``) over the concatenation. We checked the
change by leaving ``dither`` out of the reset, which the testbench then reports.

Deck parameters in the control block
------------------------------------

The first smoke deck used ``period`` and ``cycles`` from ``.param`` inside ``.control``, where they
do not exist, so the transient was never run. They are now passed with ``.csparam``.

``vector(n)`` is not zero
-------------------------

In the ngspice control language ``vector(n)`` holds 0 to n-1, not n zeros. The first decode added
the bit weights to those values and reported 64 fine errors. The deck now multiplies the new
vectors by 0.

A missing .vvp still exits 0
----------------------------

With the .vvp removed from the run folder, ngspice prints ``Unable to open input file``, runs the
whole transient with all outputs at 0 and exits 0. The deck reports this as ``FAIL`` because the
first code is not the preset, and the make target reads only the ``cosim_smoke: PASS`` line.
