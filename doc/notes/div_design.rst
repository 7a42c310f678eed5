CML-to-CMOS converter, clock buffer and divider
===============================================

Design
------

The DCO's CML output enters ``cml2cmos``, which gives two rail-to-rail clocks. ``outp`` clocks
the feedback divider and one ``clk_buf``, and ``outn`` drives the other ``clk_buf``. The divider is
a chain of four ``div23`` cells with range extension and gives ``fb`` at fin/N for the PFD. All
three leaves are xschem schematics built from our own devices, and ``divider`` is a SPICE
subcircuit above them.

CML-to-CMOS converter
~~~~~~~~~~~~~~~~~~~~~

Each input passes a 20 fF capacitor into an inverter whose 100 kOhm feedback resistor holds its
input at its own trip point. The next inverter has the same P to N ratio and so switches at the
same level. The duty cycle is therefore set by the symmetry of the two inverters and not by the
CML common mode, which only has to stay inside the supply. The high-pass corner of the coupling
is near 0.5 GHz, well below the lowest DCO frequency. A one-fin cross-coupled pair on the second
stage pulls the two halves into antiphase, and 4-fin inverters drive the outputs. ``outp`` is in
phase with ``inp``.

Note that at DC the capacitors pass nothing, so both outputs rest near mid-rail. A deck whose
operating point contains the divider must hold ``outp`` at a rail for the operating point (the
bench uses ``.ic v(outp)=0``), because the TSPC loops of the divider have no clean DC point with
their clock at mid-rail.

Clock buffer
~~~~~~~~~~~~

``clk_buf`` is two ``slvt`` inverters, 6P/4N then 16P/12N, so it does not invert. It drives the
serializer clock load, which in the loop deck is a capacitor with the value below.

2/3 cell
~~~~~~~~

``div23`` holds two true single-phase clock flops on ``clk``. Flop A gives ``out`` and toggles,
and its first stage computes not(out or modout and p), which holds ``out`` low for one more
input cycle when a swallow is due. Flop M gives ``modout``. Its first stage takes the first-stage
node of flop A (``xa``) instead of ``out``. That node is the complement of ``out`` before the
edge, so flop M gets ``out`` in true polarity without an extra inverter, and its ``modout`` term
clears it in the swallow cycle. ``modin`` enters the second stage of flop M under the sampled node.
Both second stages share one footer, 24 devices in all.

With ``p`` and ``modin`` high, one output cycle runs as follows (edges of ``clk``):

=========  =====  ========  ==========================================
Edge       out    modout    Note
=========  =====  ========  ==========================================
k          1      0         ``out`` rises, the next cell moves ``modin``
k+1        0      1         flop M samples ``out`` and ``modin``
k+2        0      0         swallow, ``out`` stays low
k+3        1      0         next output cycle
=========  =====  ========  ==========================================

With ``p`` low the swallow at k+2 is skipped and ``out`` rises again there, but ``modout`` still
pulses, so the cells before it keep their timing.

Two rules keep the dynamic nodes clean. The clock header of every first stage sits next to its
output node, so that node never rises while the clock is high. In every stack the transistor
whose gate can change while the node is held sits away from the node. ``modin`` changes only in
a clock-high phase in which the sampled node above it is low, and it must settle within one input
period of the rising ``out`` edge. In the first cell that is the clock to ``out`` of cell 0 plus
the clock to ``modout`` of cell 1, within 159 ps at 6.3 GHz.

Divider
~~~~~~~

The cells run fastest first. ``modin`` of cell 3 is tied to ``vdd``, and ``modin`` of cell 2 is
``mod3`` or not ``n4`` (kit ``INVxp33`` and ``NAND2xp33``). N is the binary value of ``n4`` to
``n0``: from 16 to 31 all four cells count, and from 8 to 15 (``n4`` low, ``n3`` high) the chain
ends at cell 2. For example N = 13 is ``01101``, so cells 0 and 2 swallow once in each output
cycle of 8 + 4 + 1 input cycles.

``fb`` is ``modout`` of cell 0, a pulse one input period wide whose rising edge comes straight
from a clock edge of cell 0. It is driven while ``clk`` is high and held on its capacitance while
``clk`` is low, so the PFD input must be its only load.

Ports
-----

========  ==================================  =========================================
Cell      Ports, in order                     Note
========  ==================================  =========================================
cml2cmos  inp inn outp outn vdd vss           ``outp`` in phase with ``inp``
clk_buf   in out vdd vss                      not inverting
div23     clk p modin modout out vdd vss      swallows once when ``modin`` and ``p`` are high
divider   clk n0 n1 n2 n3 n4 fb vdd vss       N = 8 to 31, ``fb`` rises on a ``clk`` edge
========  ==================================  =========================================

Device counts
-------------

==========================  =======  ======
Block                       Devices  Budget
==========================  =======  ======
cml2cmos                    16       16
clk_buf (each, two used)    4        8
divider (4 x 24 + 2 + 4)    102      90
==========================  =======  ======

The divider is over its budget by 12. Two TSPC flops with the swallow and ``modin`` logic merged
into them came to 24 devices a cell, and the extension needs 6 more.

Serializer load
---------------

``benches/clk_buf_load.sp`` ramps 16 ``DFFHQNx1_ASAP7_75t_R`` clock pins and 20 fF of wire
(times ``cscale``) from a stiff source and takes the charge over the swing, averaged over a rise
and a fall. Eight flops hold 0 and eight hold 1.

======  ===========
Corner  clk_load_ff
======  ===========
tt      27.7
ss      31.4
ff      24.3
======  ===========

Results
-------

Every figure below comes from the command given with its table, one run a corner, with the
schematic netlists of the three leaves. The converter input is the stand-in described in its
bench (150 mV peak to peak on each side, 150 mV below ``vdd``, 200 Ohm), and its loads are the
divider at N = 16 and one ``clk_buf`` on each output into 31 fF.

Divide ratio, 6.3 GHz input from a kit inverter (``python3 benches/divider_ratio.py --corner C``):

======  ===================================  ============
Corner  Counted ratios for N = 8 to 16       ratio_errors
======  ===================================  ============
tt      8 9 10 11 12 13 14 15 16             0
ss      8 9 10 11 12 13 14 15 16             0
ff      8 9 10 11 12 13 14 15 16             0
======  ===================================  ============

Converter (``python3 benches/divider_ratio.py --deck benches/cml2cmos.sp --corner C``). Delay
runs from the input differential zero crossing to ``outp`` at half supply, and skew from the
rise of ``outp`` to the fall of ``outn``. Power is taken on each block's own supply.

======  =====  ===========  ===========  =====  =====  =========  =========  ===========
Corner  GHz    outp duty %  outn duty %  Delay  Skew   cml2cmos   divider    two clk_buf
                                         ps     ps     uW         uW         uW
======  =====  ===========  ===========  =====  =====  =========  =========  ===========
tt      4.8    49.8         49.9         30.2   -2.0   23         11         167
tt      6.3    49.7         50.0         29.3   -2.0   27         14         212
ss      4.8    50.0         50.4         40.1   -1.9   20         9          143
ss      6.3    49.9         50.5         38.3   -2.0   24         14         173
ff      4.8    49.6         49.7         21.3   -2.1   29         12         188
ff      6.3    49.6         49.7         21.8   -2.0   35         15         243
======  =====  ===========  ===========  =====  =====  =========  =========  ===========

Clock buffer into 16 kit clock pins and 20 fF of wire at 4.8 GHz, fed by a kit inverter
(``python3 benches/divider_ratio.py --deck benches/clk_buf_load.sp --corner C``). Edges are 20
to 80 %.

======  ========  =======  =======  ======  =====
Corner  Delay ps  Rise ps  Fall ps  Duty %  uW
======  ========  =======  =======  ======  =====
tt      22.2      24.1     25.1     50.0    73
ss      33.5      41.5     39.5     49.5    71
ff      15.0      14.5     16.3     50.0    73
======  ========  =======  =======  ======  =====

Three more runs used modified copies of the decks, which are not kept in the project:

- With ``n0`` tied low in a copy of the ratio deck, the tt sweep counted 9, 11, 13 and 15 as 8,
  10, 12 and 14 and printed ``ratio_errors = 4``, so the count catches a cell that never
  swallows.
- Copies of the ratio deck at 2.28 GHz input, run for 60 ns at ss with N = 9, 12, 15 and 16,
  counted all four right. When cell 2 swallows (12 and 15) the clock of cell 3 stays low for
  3.5 ns, the longest hold the dynamic nodes see, and ss at 125 C is the leakiest corner.
- A copy of the converter deck at 2.28 GHz gave an ``outp`` duty cycle of 50.1 % and 49.7 %
  at ss and ff.

Benches
-------

``benches/divider_ratio.py`` counts the input rising edges between successive rising edges of
``fb`` for every N from 8 to 16, after two settling cycles, and prints each count and
``ratio_errors``. A ratio counts as an error unless at least three output cycles were found and
every one holds exactly N input cycles, so a cell that swallows late or twice, or an extension
that drops a cell, shows up as a wrong count. A missing record or an ngspice error fails the whole
run. The same script runs the other two decks outside sign-off with ``--deck``::

    python3 benches/divider_ratio.py --corner ss
    python3 benches/divider_ratio.py --deck benches/cml2cmos.sp --corner ss
    python3 benches/divider_ratio.py --deck benches/clk_buf_load.sp --corner ss

Every deck sets ``rshunt=1e8`` so that the operating point converges, as described in the note
Operating point of the divider benches.
