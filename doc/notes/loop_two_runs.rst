Closed loop in two runs
=======================

The whole transistor loop took 31 to 61 CPU minutes a corner, so the ``loop`` bench uses the
specification's two-run form. The settling run closes the loop with the detector, flop, pump, filter and
logic as they are built and a behavioural oscillator and divider in place of the DCO, converter, buffers
and divider. Ten reference cycles on the whole transistor deck then show that the real loop, started where
the settling run ended, counts right and corrects a phase step the right way. ``benches/loop.py`` runs
both. Its ``run(folder, table, extra_ratios)`` is what the ``loop`` entry of ``model/bench.py`` calls,
with the block table that the same bench characterised at that corner.

Behavioural blocks
------------------

``loop_oscillator`` integrates its frequency into a phase node, one volt a cycle. The frequency is the
code run of the table for the loop's N (``code_runs``) plus the band offset of the range and coarse codes (a PWL of the band table), the fine
step times the fine code's distance from that code, the dither step times the dither bit's distance from
its density, and Kvp times vctrl less vrest. It returns vrest through 1 kΩ and loads vctrl with the
varactor capacitance of the table. Kvp is taken as constant, which holds for the few millivolts of vctrl in
lock. During pull-in vctrl swings by about 140 mV and the real varactor is not linear over that.

``loop_divider`` holds the phase while ``div_rst`` is high and gives a rising feedback edge every N cycles
of phase after the release, late by the divider delay of the table. N comes from n4 to n0, so it is the
logic's own ratio. Its edges are 20 ps wide and leave through 200 Ω.

The bench builds the settling level from ``spice/txpll.sp`` itself: the ``xdco`` and ``xdivider`` lines
become the two blocks with the same nets, and the converter and buffers are left out. A change to the
detector, pump, filter or their wiring reaches both runs.

Sequence of a run
-----------------

The logic is ``txpll_ctrl`` through ``d_cosim``, loaded for the tracking entry (``hold_band``, BAND from
the code run of the loop's N, FINE and FINE_FRAC at the predicted lock, the pump code that the band search
picks for that N, DIV N, and the RTL's reset tracking shift of 10, as the model uses). Its register writes and the
release of the divider and detector take 14 reference edges. These come every 0.4 ns, since the detector
and divider are held and the logic only counts them. The ring starts up in the same time. ``bias_fast``
comes from the logic, whose bias timer holds it high through both runs (see the note on the bias filter
at the tracking entry).

The predicted lock is the accumulator at which the behavioural oscillator runs at N times the reference
with vctrl held off vrest by the pump's net charge at the flop's decision point, the charge gain times
the flop's offset less the pump's. At tt the settling loop held 59.40 codes from its 20th cycle on
against a predicted 59.37 (``signoff sim signoff/txpll.toml loop --corner tt`` on the tree of commit
f939d7a). With the tracking shift of 10 a walk of 0.06 code takes about 60 cycles, which the margin
covers. The first ss run failed here, because its code run gave a fine step larger than the dither step,
and the predicted frequency fell in the gap between the top of one code's dither and the next code. The
nearer end of the gap is now taken. The transistor runs start from the DCO's operating point (see the
note on block runs and loop decks from the DCO's operating point).

Each run is preceded by a short run with pump code 0 that stops a period after the release. It gives the
first feedback edge and the reference buffer's delay, and the real run places its next reference edge so
that the feedback edge follows it by the wanted offset. If the detector would see a feedback edge before
that reference edge, the edge that releases it is moved after the feedback edge. The bench fails when the
logic releases the detector on another edge than the last of the 14.

=================== ================================================ ==========================================
Run                 Start                                            Length
=================== ================================================ ==========================================
settling            predicted lock to 2^-12 (FINE and FINE_FRAC),    pull-in of 30 cycles, a margin of 60
                    reference 200 ps ahead of the feedback           for the walk to the flop's decision point
                                                                     and 20 final cycles, then a 30 ps later
                                                                     reference and 40 cycles more
transistor check    settled accumulator to 2^-12, vctrl and phase    10 cycles, the reference 30 ps later from
                    offset of the settled loop, DCO from its         the fourth
                    operating point
=================== ================================================ ==========================================

Figures
-------

Each printed figure is preceded by a comment line naming its run.

============================ ============ ============================================================================
Figure                       Run          Definition
============================ ============ ============================================================================
``lock_error_ps``            settling     largest feedback less reference over the final 20 cycles
``sign_flips``               settling     changes of the sign, sampled half a period after each of the final 20 edges
``start_offset_ps``          settling     feedback less reference at the closing edge, less 200 ps
``vctrl_excursion_mv``       settling     largest vctrl less vrest after closing
``spur_dbc``                 settling     300 MHz component of the oscillator phase over the final 20 cycles
``count_error``              check        ``clk_p`` edges from the second to the tenth reference edge, less 8 N
``check_drift_ppm_per_ns``   open run     drift of the transistor ring over the open-loop run before the check,
                                          from 4 ns after the last code change, vctrl's share taken out
``power_mw``                 check        mean supply power from the second to the tenth reference edge
``step_correction_pct``      check        share of the 30 ps step won back by the tenth cycle
``n8_lock_error_ps``,        N = 8 runs   the same figures of a second pair of runs at N = 8, at ss only
``n8_sign_flips``,
``n8_count_error``
============================ ============ ============================================================================

The spur comes from the settling run because the check is too short and holds the step. It counts the
vctrl ripple of the real pump and filter through Kvp, but not what reaches the ring through its supply or
bias. ``run()`` also returns the check's phase error per cycle and its start state as ``response``, which
the model repeats for the agreement row.

Results
-------

Runs: ``signoff sim signoff/txpll.toml loop --corner C --out build/work/loop-C``, tt and ff on the tree of
commit 0a30b95 and ss on the tree of commit 4348a77, whose bench and model code are the same. The N = 8
figures come from the second pair of runs at ss (note "Closed loop at N = 8 at the slow corner").

=================================== ========= ========= =========
Figure                              tt        ss        ff
=================================== ========= ========= =========
lock error, final 20 cycles (ps)    4.70      3.97      5.65
sign changes, final 20 cycles       7         12        5
count error, check                  0         0         0
reference spur (dBc)                -60.3     -63.4     -57.4
power, check (mW)                   4.36      3.63      4.79
start offset (ps)                   -1.63     -0.93     -2.21
model error (%)                     7.29      4.61      4.85
start frequency error, fitted (MHz) 0.249     -0.098    -4.060
ring drift, check (ppm/ns)          -3.82     -10.07    1.11
ring drift, open run (ppm/ns)       6.9       -60.4     38.5
step won back by cycle 10 (%)       70.8      79.6      104.8
pump code                           7         8         5
N = 8 lock error (ps)                         2.99
N = 8 sign changes                            0
N = 8 start offset (ps)                       -1.05
N = 8 count error                             0
N = 8 ring drift, check (ppm/ns)              -9.10
N = 8 ring drift, open run (ppm/ns)           213.7
N = 8 pump code                               15
CPU minutes, whole bench            14.4      23.5      15.7
=================================== ========= ========= =========

The check counts ring edges from the second to the last reference edge, each moved on by half a ring
period. In lock the buffered clock's edge falls within a few ps of the reference edge (4.3 ps after it at
tt), so with unmoved ends the 30 ps step carried the last end across an edge, and the tt run on the tree
of commit ae20aed counted 129 edges against 128 (``count_error`` 1) with exactly 16 ring cycles in every
feedback period. That run gave the same figures as the one above otherwise.

Run time
--------

The bench characterises its own corner first. In the tt run above it took 14.4 CPU minutes in all.

======================================== ============
Stage                                    CPU minutes
======================================== ============
characterisation (bands, code run,       3.95
pump, detector)
settling run with its open-loop run      5.43
transistor check with its open-loop run  4.51
======================================== ============

The settling run needs the 2 ps step limit (see the note on its time step). The whole deck holds 586
devices.

Whole loop
----------

``python3 benches/loop.py --whole`` runs the settling sequence on the whole transistor deck, from the
DCO's operating point, with the same lengths. ``make loop`` runs it through ``signoff sim`` at one
corner (``CORNER=tt`` by default). It is the main job and stays outside CI.

================================ ========= ==================================================
Figure (``make loop CORNER=tt``) Value     Note
================================ ========= ==================================================
lock error, final 20 cycles      2.90 ps   after the 30 ps step at cycle 151
sign changes, final 20 cycles    12        12 before the step as well
start offset                     −1.1 ps   reference 200 ps ahead at closing
reference spur                   −58.6 dBc from ``clk_p`` over the final 20 cycles
count error                      0
power                            4.39 mW   logic not included
CPU time                         68.4 min  ``/usr/bin/time``, 68.5 min for the whole make
================================ ========= ==================================================

The run was made on the tree of commit a45389f, the bias of the branch before its filters got their own
charging paths. The phase error fell from 199 ps to within 3.6 ps by cycle 17 and then held a pattern
between −0.3 and −3.6 ps, set by the dither, for the rest of the 190 cycles. The last run from a cold
power-up walked from −3 to −138 ps over 180 cycles with no sign change, because the ring drifted.
