Block runs and loop decks from the DCO's operating point
=========================================================

The bias filters of the DCO (C3 200 pF through 8 kΩ, C4 100 pF through 16 kΩ) take microseconds to
charge. Every deck of the model's characterisation and both loop runs used to power up from zero under
``uic``, so they measured a ring 4.7 to 6.3 % slower than the chip's and still rising by 0.11 to
0.24 MHz a ns. The band table, the settling run's oscillator and the transistor check all described
that ring, and the check's drift was most of the model error.

How a run starts now
--------------------

We first solve the DC operating point of the DCO with its converter and output buffers, the codes of the
run held by DC sources and ``bias_fast`` high. That deck leaves out the divider, detector, flop and pump.
The run itself then starts under ``uic`` with every node voltage of that operating point in ``.ic``,
``vdd`` included, and with the last stage pulled 100 mV off balance so that the ring starts at once. The
divider, detector and logic start from zero, as they did before, and are held in reset for the first
edges.

The whole loop deck, and the code run with its divider and detector, have no operating point that
ngspice finds. Direct Newton, gmin stepping and source stepping all fail, the last naming the kit
inverter of the reference buffer, so a plain ``op`` start or ``.nodeset`` hints do not serve there. The
band sweep alone does solve, but we use the same two steps for every DCO deck so that they all start in
the same way.

============================== =============================================================
Deck                           Operating point taken with
============================== =============================================================
band sweep                     first dwell's codes (range 0, coarse 0, fine 0)
code run                       the chosen code without dither
open-loop run and check        loaded band and fine code, vctrl tied to vrest through R
============================== =============================================================

Each sweep repeats its first dwell at the end, and the change of frequency between the two, over the time
between their windows, is the ring's drift over the run. The loop bench takes the drift of the transistor
ring from its open-loop run before the check, over pairs of periods (the divider's first cell loads the
converter on every other edge, which makes alternate periods differ by about 0.15 %), less what vctrl adds
through Kvp.

Charge sharing at the start
---------------------------

Under ``uic`` the capacitors take their charge from ``.ic``, but the BSIM-CMG devices start with the
charge of zero volts on every terminal. In the first picoseconds they take charge from the nodes around
them. In the tt open-loop run (``benches/loop.py`` deck of the tree of this note, outside signoff) vctrl
fell from 0.397 to 0.255 V and vrest from 0.396 to 0.039 V at the first step, and vbp jumped to
0.76 V. The large filter capacitors hardly moved (vbn's filter node 0.3514 V throughout), so vbn and vbp
were back within 1.5 ns. vctrl and vrest came back with R times the vctrl capacitance, about 1 ns, and
the ring reached 5033 MHz about 4 ns after the start. The preamble of the loop runs lasts 5.6 ns and the
check closes about 8 ns after the start, so the check starts on a settled ring, but with vctrl near
vrest rather than at the settling run's value. The check therefore hands the model the vctrl it measures
at its first edge.

Figures
-------

=========================================== ======== ============================================
Figure at tt                                Value    Run
=========================================== ======== ============================================
drift over the band sweep                   0.73     ``signoff sim signoff/txpll.toml loop
                                            ppm/ns   --corner tt``, tree of commit f939d7a
drift over the code run                     0.14     same run
                                            ppm/ns
band 2/27 at fine 0 and 127 (GHz)           4.747,   same run (4.522 and 4.993 from power-up in
                                            5.190    the committed table)
characterisation CPU time                   3.12 min same run (6.4 min from power-up)
=========================================== ======== ============================================

The start-up allowance of the sweeps fell from 7 to 3 ns, since a ring kicked from its operating point
reaches its swing and frequency in about 2.5 ns at tt and at ss range 0, coarse 0.

Slow corner on the bias with its own filter charging paths
----------------------------------------------------------

With the bias that charges its filter capacitors by their own paths (merged at commit 49a165e), the ss
run of the ``loop`` bench gave a ring that still moves. The code run at 4.8 GHz fell from 4823.4 MHz at
2.7 ns to 4815.7 MHz at 13.9 ns (−126 ppm a ns between its repeated dwells), while the code run at 2.4 GHz
in range 0 held within 0.5 MHz (−3.7 ppm a ns). The band sweep's repeat of its first dwell (range 0,
coarse 0, fine 0) came 0.8 ns after the change back from range 3 and read 1381 MHz against 1428 MHz at
the start, which is −1100 ppm a ns. That figure is the settling of a range change rather than a drift,
but it also means that the 0.8 ns allowed after each range change is too short on this bias at ss. The
transistor check's ring drifted −13 ppm a ns against the code run, and ``model_error_pct`` was 7.02 %.
We have not found which node of the bias moves, since the runs save only the ring and vrest.

