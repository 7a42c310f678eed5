Release window of the divider's reset flop
==========================================

Cell 0 of the divider is released by a kit ``DFFHQNx1`` clocked by ``clk``, whose input is ``rst``
through a kit ``INVxp33`` (node ``rst_b``) and whose output ``rst_retimed`` is the reset of cell 0.
``rst`` comes from the logic on the reference clock, so in a chip it changes at any phase of the DCO,
and the flop is a synchronizer. A release that reaches ``rst_b`` well before a rising edge of ``clk``
is taken on that edge, and one that comes later is taken one edge later. Both give the right count.

What was seen
-------------

With the wire loads doubled, the divider bench (``signoff sim signoff/txpll.toml divider --corner ss
--at cwire=0.3e-15``, circuits of commit 8c9bf0e) reported one runt in the release of N = 8 at
6.3 GHz, so ``ratio_errors`` and ``reset_errors`` were 1. Every ratio counted right, the fast sweep
passed, and ``fb_delay_ps`` went from 23.7 to 32.1. The same bench passed at tt, ss and ff with
0.15 fF and at tt and ff with 0.3 fF. The ss run at 0.3 fF was repeated on commit 5cb196e, whose
divider circuits are those of 8c9bf0e, and gave the same figures and the same runt in 1.26 CPU min.

Cause
-----

The runt is on ``rst_retimed``. The times below come from the logged waveform of that run. The release
of N = 8 sits at phase 0 of the input period.

==========  ===============================================================
Time (ps)   Event
==========  ===============================================================
1121.2      ``rst`` falls (release)
1159.6      ``clk`` rises
1238.6      ``clk`` falls, ``rst_retimed`` leaves the supply
1266        ``rst_retimed`` at its lowest, 0.347 V (the 30 % to 70 % band
            is 0.200 to 0.466 V)
1314.6      ``rst_retimed`` back at 0.654 V
1318.3      next ``clk`` rise
1388.3      ``rst_retimed`` falls cleanly, the retimed release
1492.1      first fall of ``fb``
==========  ===============================================================

``rst_b`` was not probed in that run, but the scan below gives a runt of this depth when ``rst_b`` rises
about 14.6 ps before the clock edge, which at ss 125 C is where the flop changes from taking the release
to missing it. The output held through the high phase, and as ``clk`` fell it moved most of the way to
the new value before it settled back to the old one. This is the ordinary metastability of a
synchronizer and not a race inside a ``div23`` cell. The cells and ``fb`` were clean.

The doubled wire load adds 0.18 fF to ``rst_b`` and delays its rise, which moved the window onto the
release phase of N = 8. At 0.15 fF the window is still there, for a release about 5 ps (0.03 of a
period) earlier, and the bench's nine release phases simply miss it.

Evidence
--------

At ss we released N = 8 at 13 phases in one run for each wire load, with ``rst_b`` and the
first-stage nodes of cell 0 (``xa``, ``ym``) added to the probes. The runs used a copy of the bench's
own deck and its ``segment`` and ``runts`` rules, which is not kept in the project, and each took 0.6
to 0.7 CPU min. The lead is the time from the rise of ``rst_b`` to the ``clk`` edge, and the steps were
about 0.3 ps.

======  ===============  ===============================================================
fF      Lead (ps)        ``rst_retimed``
======  ===============  ===============================================================
0.15    17.09 to 14.21   taken on this edge, lowest dip 0.608 V
0.15    13.93            falls 97.3 ps after the edge, rises at 120.8 ps, falls at 221.5 ps
0.15    13.63            runt to 0.437 V, taken one edge later
0.15    13.33, 13.02     taken one edge later, no runt
0.3     18.41 to 14.90   taken on this edge, lowest dip 0.599 V
0.3     14.58            runt to 0.362 V, taken one edge later
0.3     14.26            taken one edge later, lowest dip 0.531 V
======  ===============  ===============================================================

The window is narrower than 1 ps at both loads. At 0.15 fF it is worse than the runt the bench saw,
since at 13.93 ps the output glitched through mid-rail, and the bench's segment rule rejects such a
release outright ("retimed reset fell 2 times after the release"). Two coarser runs, with steps of
about 3.8 ps over 0.15 of a period each side of phase 0, found the change from taking to missing
between leads of 18.0 and 14.3 ps at 0.3 fF and between 16.7 and 13.0 ps at 0.15 fF, with no runt.

Would it miscount
-----------------

Not in any run we made. In the glitch at 0.15 fF, cell 0 began to evaluate while its reset was low
(``ym`` rose to 0.50 V and ``xa`` to 0.19 V), and the returning reset pulled both back down, to 0.11 and
0.04 V some 8 ps before the next rising edge. The final release then came on that edge, the first
rise of ``fb`` came exactly 8 edges later, and the ratio counted 8. Every one of the 52 releases of
the four runs, and the bench's own run, counted right, with the release taken on its edge or one
edge later.

A release closer to the window's centre than our steps can hold the flop longer. If ``rst_retimed``
were still near mid-rail at the next rising edge, cell 0 could start from a partly charged node and
give a runt on ``fb`` or a first feedback edge one period off. The chance falls off exponentially with
the time the flop has, which is about one input period, and it does not depend on where the window
falls in the period. We did not measure the flop's resolution time.

Why there is no fix
-------------------

The window belongs to the flop. A larger release inverter, a stronger flop or a smaller wire moves it
in phase but does not close it, and any move that takes it off the bench's phase of N = 8 would pass
the bench with the chip unchanged. We therefore left the schematics as they are. The runt rule is
right to count this node, because cell 0 does respond to a deep dip, so the rule was not changed either.
Whether the bench flags the window at a given corner depends only on whether one of its fixed release
phases falls within it.

A second flop in series would give the first one a whole period to settle before cell 0 sees its
output. It costs another 26 devices on a divider that is already over its device budget, and it has
not been tried.
