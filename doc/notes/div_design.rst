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
Both second stages share one footer. With the reset below the cell has 29 devices.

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

While ``rst`` is high the cell holds ``out`` low and ``modout`` high. That is the state of every
cell just after a feedback edge (edge k+1 in the table), so a chain released from it gives its first
feedback edge after exactly N clocked edges, whatever N is. We force the state with five devices, all
gated by ``rst`` itself, so no inverted reset is needed:

- ``Nrst_mn`` pulls ``ym`` low and ``Nrst_mp`` opens the precharge of ``ym``, so the normal output
  device drives ``modout`` high and nothing fights it.
- ``Nrst_an`` pulls ``xa`` low and ``Nrst_ap`` opens the ``p`` branch of its pull-up. With
  ``modout`` high the other branch is already off, so ``ya`` never evaluates and ``out`` stays low.
- ``Nrst_out`` holds ``out`` low for a cell whose clock has stopped, since its output stage floats
  while the clock is low.

Every node is then held by a conducting device, so a long reset does not leak away, and a cell whose
clock keeps running (cell 0) sees no contention. The reset PMOS devices sit at the supply end of their
stacks, and ``Nrst_ap`` and ``NPA3`` have 3 fins so that the four-high path still charges ``xa`` in
half a period when ``p`` is low.

A release in the clock-low phase shortly before a rising edge would leave ``xa`` or ``ym`` partly
charged and give a runt. A cell whose clock is stopped low cannot see that, because its first clock
edge comes only after cell 0 has started. Cell 0 runs on the DCO, so the divider retimes its release.

Divider
~~~~~~~

The cells run fastest first. ``modin`` of cell 3 is tied to ``vdd``, and ``modin`` of cell 2 is
``mod3`` or not ``n4`` (kit ``INVxp33`` and ``NAND2xp33``). N is the binary value of ``n4`` to
``n0``: from 16 to 31 all four cells count, and from 8 to 15 (``n4`` low, ``n3`` high) the chain
ends at cell 2. For example N = 13 is ``01101``, so cells 0 and 2 swallow once in each output
cycle of 8 + 4 + 1 input cycles.

``fb`` is ``modout`` of cell 0, a pulse one input period wide whose rising edge comes straight
from a clock edge of cell 0. It is driven while ``clk`` is high and held on its capacitance while
``clk`` is low, so ``fb`` carries only the probe gate and the one kit ``BUFx2`` that drives the logic. A
wire straight from ``fb`` to the logic leaves the divider without feedback edges at the slow corner.

Cells 1 to 3 take ``rst`` directly. Cell 0 takes it through a kit inverter and a ``DFFHQNx1`` clocked
by ``clk``, so its release comes one flop delay after a rising edge of ``clk``, in the clock-high
phase. Its first stages then charge during the whole low phase that follows, and the next rising
edge is the first one the chain counts. A release that lands in the flop's setup window is taken one
edge later. Within a window of less than 1 ps the flop's output can also make a runt or a short
glitch while it settles, as described in the note Release window of the divider's reset flop.
``fb`` is high during reset and falls on the first counted edge. Its first rise comes N edges after
the edge that retimed the release, which is N + 1 input edges after the release (N + 2 when the flop
misses the release by its setup time). Counted in time, the first feedback edge comes N input
periods, plus up to one period, plus the clock-to-feedback delay after the release. Against the
reference edge that follows the release by N DCO periods, the feedback is therefore always late, by
up to one DCO period plus the delays of the logic and the divider.

The flop costs 26 devices, and the race it removes is narrow. A copy of the divider with cell 0 on
``rst`` directly, released at 18 phases at tt and 6.3 GHz (down to steps of 2.5 ps up to 1 ps before
a ``clk`` edge), counted N or N + 1 each time with no runt. A partly charged ``xa`` or ``ym`` is still
possible in a window narrower than those steps, and the flop's latch resolves it, so we keep the flop.

The ``pfd`` has a matching ``rst`` port. It joins ``both`` in a NOR ahead of the slow inverter, so
``rst`` high holds the internal clear high, empties both flops and keeps ``up`` and ``dn`` low. Only
the release of the clear goes through the new series device, so the pulse width grows by 1 to 2.5 ps
from the added load alone. A flop whose clock is high at the release waits for that clock to fall and
rise again, which is why the logic must release ``pfd_rst`` while ``ref`` is low (see the note Start
state of the divider and the detector).

Ports
-----

========  ==================================  =========================================
Cell      Ports, in order                     Note
========  ==================================  =========================================
cml2cmos  inp inn outp outn vdd vss           ``outp`` in phase with ``inp``
clk_buf   in out vdd vss                      not inverting
div23     clk p modin modout out rst vdd vss  swallows once when ``modin`` and ``p`` are high
divider   clk n0 n1 n2 n3 n4 rst fb vdd vss   N = 8 to 31, ``fb`` rises on a ``clk`` edge
pfd       ref fb rst up dn vdd vss            ``rst`` high holds ``up`` and ``dn`` low
========  ==================================  =========================================

``rst`` is active high in both blocks. The logic drives ``div_rst`` and ``pfd_rst`` of ``txpll``.

Device counts
-------------

==========================  =======  ======
Block                       Devices  Budget
==========================  =======  ======
cml2cmos                    16       16
clk_buf (each, two used)    4        8
divider (4 x 29 + 6 + 26)   148      90
==========================  =======  ======

The divider is over its budget by 58. Two TSPC flops with the swallow and ``modin`` logic merged
into them came to 24 devices a cell, the reset adds 5 a cell, the extension needs 6, and the kit
flop and inverter that retime the release of cell 0 need 26. The reset NOR takes the ``pfd``
from 24 to 26 devices.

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

Divider bench
~~~~~~~~~~~~~

Every figure below comes from one run of ``signoff sim signoff/txpll.toml divider --corner C`` (with
``--at temp=-40`` for SS at -40 C, and ``--at temp=125 --at vdd=0.665`` for FF at 125 C and 0.665 V),
with the schematic netlists of every leaf. The DCO figures are its top code with the converter load.
Every ratio from 8 to 16 counted right at 6.3 GHz, all five ratios counted right at the fast input,
and no release failed at any of the five.

==================  =========  =========  =========  ==========  ==========  ==========  ========
Corner              First      Its top    Fast       ratio\_     reset\_     fast_ratio  fb delay
                    range      GHz        input GHz  errors      errors      _errors     ps
                    past 5.04
==================  =========  =========  =========  ==========  ==========  ==========  ========
tt                  2          6.024      7.530      0           0           0           16.6
ss                  3          5.188      6.485      0           0           0           23.7
ff                  1          6.949      8.687      0           0           0           12.0
SS, -40 C           2          5.276      6.595      0           0           0           20.4
FF, 125 C, 0.665 V  1          5.580      6.975      0           0           0           15.4
==================  =========  =========  =========  ==========  ==========  ==========  ========

The top codes of the lower ranges were 3.441 and 4.616 GHz at tt, 2.934, 3.583 and 4.482 GHz at ss,
5.038 GHz at ff (just under 5.04 GHz), 2.900 and 4.012 GHz at SS -40 C, and 4.470 GHz at FF 125 C.
These move with the bias, which was being redesigned while these runs were made, so the bench measures
them at every run.

``reset_count_N`` was N + 1 for every release except these, where it was N + 2 because the release
fell inside the flop's setup window: N = 8 at every corner, N = 10 at ss and SS -40 C, and N = 9 at
ff, FF 125 C and SS -40 C. In every case the first feedback edge came exactly N edges after the
retiming edge.

CPU time of the whole bench, measured by the script for its ngspice runs while seven other benches
shared the eight cores (load average 6 to 9): 2.77 min at tt, 3.25 at ss, 3.00 at ff, 3.19 at SS
-40 C and 3.47 at FF 125 C. The same tt run took 2.34 min at a load near 4, so the CPU time of these
runs grows by about half on a full machine. The DCO run takes 0.6 to 1.1 min of it, the 6.3 GHz sweep
1.2 to 1.7 and the fast sweep 0.5 to 1.1.

Modified copies
~~~~~~~~~~~~~~~

These runs used modified copies, which are not kept in the project:

- A ``div23`` whose reset holds ``modout`` low instead of high (``Nrst_mn`` moved from ``ym`` to
  ``modout``, ``Nrst_mp`` always on) made ``reset_errors = 9`` in the 6.3 GHz sweep at tt, so the
  check catches a wrong start state.
- The divider with cell 0 on ``rst`` directly, described above, counted every release right at tt.
- On the cell before the reset was added, a copy of the old ratio deck with ``n0`` tied low counted 9,
  11, 13 and 15 as 8, 10, 12 and 14, and 60 ns runs at 2.28 GHz and ss with N = 9, 12, 15 and 16
  counted right. When cell 2 swallows (12 and 15) the clock of cell 3 stays low for 3.5 ns, the longest
  hold the dynamic nodes see, and ss at 125 C is the leakiest corner. Neither has been repeated on
  the cell with the reset.

Detector
~~~~~~~~

``python3 benches/divider_ratio.py --deck benches/pfd.sp --corner C``. Widths in ps of ``up`` and ``dn``
at phase errors of 0 and plus or minus 10 ps, and the reset case: the detector is held with the
feedback 400 ps ahead and released at 5.5 ns while both clocks are high from edges they made in reset.
``reset_held_mv`` is the highest of ``up`` and ``dn`` while held, and the first pulses after the
release must come from the next edges.

======  ==============  =============  ========  ========  =============  =============  =============
Corner  Shortest pulse  up, dn at 0    +10 ps    -10 ps    reset_held_mv  First up       First dn
======  ==============  =============  ========  ========  =============  =============  =============
tt      65.1            67.7, 67.9     9.9       -10.4     0.06           66.5           466.8
ss      96.1            99.8, 100.1    9.8       -10.5     0.11           98.5           498.8
ff      45.4            47.2, 47.3     9.9       -10.3     0.07           45.8           446.1
======  ==============  =============  ========  ========  =============  =============  =============

The shortest pulse grew by 1 to 2.5 ps against the detector without ``rst`` (63.9, 93.6 and 43.5 ps
at tt, ss and ff) from the extra load on ``both_b``, and stays above 30 ps at ff. The difference of
the widths (up less dn, in the +10 ps and -10 ps columns) follows the phase error within 1 ps, as
before. The crossings were not run for the detector.

Converter and clock buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~

These tables come from the decks ``benches/cml2cmos.sp`` and ``benches/clk_buf_load.sp``, run on the
divider before it had a reset. ``benches/cml2cmos.sp`` still instantiates the divider without its
``rst`` port and has not been run since. The converter input is the stand-in described in its deck
(150 mV peak to peak on each side, 150 mV below ``vdd``, 200 Ohm), and its loads are the divider at
N = 16 and one ``clk_buf`` on each output into 31 fF.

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

Benches
-------

``benches/divider_ratio.py`` is the ``divider`` bench of the sign-off configuration. At its corner it
first finds the highest frequency that the band search can visit. The search tries the ranges from the
lowest up and keeps the first whose band brackets the target, so for the 4.8 GHz target it never goes
past the top code of the first range that reaches 5.04 GHz. One DCO run, with the converter as its
load, powers up at coarse 31 and fine 127 in range 0 and then steps through ranges 1, 2 and 3. Each
range is measured over 0.6 ns, after 3.5 ns from power-up or 1.2 ns after a range step, and its
periods must agree within 2 %, since at ss the period still drifts slowly after power-up. The bench takes the first range past 5.04 GHz, or range 3 if none gets there.
It prints each top frequency, ``search_top_ghz`` and ``fast_input_ghz``, which is 1.25 times that
frequency.

Then it runs two sweeps, one at 6.3 GHz for every N from 8 to 16, and one at ``fast_input_ghz`` for
N = 8, 9, 11, 15 and 16. The second set makes no cell swallow, then cell 0, cells 0 and 1, cells 0 to
2, and finally uses the extension, which keeps the bench inside 3 CPU minutes a corner. Each drives the converter from
antiphase sines (150 mV peak to peak on each side, 150 mV below ``vdd``, 200 Ohm), with both clock
buffers into 31 fF and a ``pfd`` held in reset on ``fb``. One transient holds the reset, sets the ratio
bits, releases the reset and counts, for each N in turn. The releases fall at phases k/9 of the input
period at 6.3 GHz and (k + 1/2)/5 in the fast sweep. For each N it counts:

- the input rising edges between the first two falling edges of ``fb`` after the release, which must
  be N, with exactly one rise of ``fb`` between them (``ratio_N`` and ``fast_ratio_N``);
- the input rising edges from the release to the first rise of ``fb`` (``reset_count_N``, N + 1 or
  N + 2), and from the edge that retimed the release to that rise, which must be N;
- runts on ``fb``, the retimed reset and the four cell outputs, counted as a crossing of 30 % or 70 %
  of the supply that returns without reaching the other level. There must be none, and ``fb`` must not
  rise before its first fall.

``ratio_errors`` and ``fast_ratio_errors`` count the values of N whose ratio fails, and
``reset_errors`` counts the releases at 6.3 GHz that fail. ``fb_delay_ps`` is the mean delay from the
``clk`` edge that launches the first feedback rise to that rise. A failed ngspice run, a missing or
garbled record or a DCO that stops fails the whole bench.

The same script runs the other block decks outside sign-off with ``--deck``. It puts the corner
header, every leaf netlist, the divider and the kit cells after the title::

    python3 benches/divider_ratio.py --corner ss
    python3 benches/divider_ratio.py --deck benches/pfd.sp --corner ss
    python3 benches/divider_ratio.py --deck benches/clk_buf_load.sp --corner ss

Every deck sets ``rshunt=1e8`` so that the operating point converges, as described in the note
Operating point of the divider benches. The sweeps use a 3 ps step limit. At ff, limits of 4 and
5 ps ended in "timestep too small" during the first count.
