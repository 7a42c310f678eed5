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

Ports wider than 32 bits
------------------------

The first control wrapper had one 55-bit output port. ivlng hands each port to ngspice as a single
32-bit VPI word, so a wider port is cut short and reads past its value. With 33 bits the transient
never advanced (ngspice sat at the first time point for minutes), and other widths ran with wrong
upper bits. The wrapper now splits its outputs over two ports of 32 and 23 bits. ivlng lays the
ports end to end in declaration order, so the deck's node list is unchanged.

``>`` and the node ``vdd`` in the control block
-----------------------------------------------

In a ``let`` line ngspice takes ``>`` as an output redirect, which printed
``ambiguous output redirect`` and left the variable undefined. The later ``if`` then compared an
undefined vector, which counts as false, and the deck still printed ``PASS``. Comparisons now use
``gt``, ``lt``, ``ge`` and ``ne``, and the make target runs the deck through ``benches/spice.py``, so
an error line fails it. A second trap sat in the same lines: after the transient, ``vdd`` names the
node's vector, not the parameter, so ``vdd / 2`` was a vector as long as the run and an ``echo`` of
a result built from it printed nothing. The deck now passes ``threshold`` with ``.csparam``.
