Closed loop in two runs
=======================

The whole transistor loop took 31 to 61 CPU minutes a corner, so the ``loop`` bench uses the
specification's two-run form. The settling run closes the loop with the detector, flop, pump, filter and
logic as they are built and a behavioural oscillator and divider in place of the DCO, converter, buffers
and divider. Ten reference cycles on the whole transistor deck then show that the real loop, started where
the settling run ended, counts right and corrects a phase step the right way. ``benches/loop.py`` runs
both. Its ``run(folder, table)`` is what the ``model`` entry calls, with the block table of the same
corner.

Behavioural blocks
------------------

``loop_oscillator`` integrates its frequency into a phase node, one volt a cycle. The frequency is the
table's 4.8 GHz code plus the band offset of the range and coarse codes (a PWL of the band table), the fine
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

The logic is ``txpll_ctrl`` through ``d_cosim``, loaded for the tracking entry (``hold_band``, BAND,
FINE and FINE_FRAC from the table, pump code 6, DIV 16, tracking shift 8). Its register writes and the
release of the divider and detector take 14 reference edges. These come every 0.4 ns, since the detector
and divider are held and the logic only counts them. The ring starts up in the same time. ``bias_fast``
comes from the logic, whose bias timer holds it high through both runs (see the note on the bias filter
at the tracking entry).

Each run is preceded by a short run with pump code 0 that stops a period after the release. It gives the
first feedback edge and the reference buffer's delay, and the real run places its next reference edge so
that the feedback edge follows it by the wanted offset. If the detector would see a feedback edge before
that reference edge, the edge that releases it is moved after the feedback edge. The bench fails when the
logic releases the detector on another edge than the last of the 14.

=================== ================================================ ==========================================
Run                 Start                                            Length
=================== ================================================ ==========================================
settling            4.8 GHz code to 2^-12 (FINE and FINE_FRAC),      pull-in of 30 cycles, a margin of 100
                    reference 200 ps ahead of the feedback           for the walk to the flop's decision point
                                                                     and 20 final cycles, then a 30 ps later
                                                                     reference and 40 cycles more
transistor check    settled accumulator to 2^-12, vctrl and phase    10 cycles, the reference 30 ps later from
                    offset of the settled loop                       the second
=================== ================================================ ==========================================

Figures
-------

Each printed figure is preceded by a comment line naming its run.

======================== ============ ============================================================================
Figure                   Run          Definition
======================== ============ ============================================================================
``lock_error_ps``        settling     largest feedback less reference over the final 20 cycles
``sign_flips``           settling     changes of the sign, sampled half a period after each of the final 20 edges
``start_offset_ps``      settling     feedback less reference at the closing edge, less 200 ps
``vctrl_excursion_mv``   settling     largest vctrl less vrest after closing
``spur_dbc``             settling     300 MHz component of the oscillator phase over the final 20 cycles
``count_error``          check        ``clk_p`` edges from the second to the tenth reference edge, less 8 N
``power_mw``             check        mean supply power from the second to the tenth reference edge
``step_correction_pct``  check        share of the 30 ps step won back by the tenth cycle
======================== ============ ============================================================================

The spur comes from the settling run because the check is too short and holds the step. It counts the
vctrl ripple of the real pump and filter through Kvp, but not what reaches the ring through its supply or
bias. ``run()`` also returns the check's phase error per cycle and its start state as ``response``, which
the model repeats for the agreement row.

Run time
--------

A run at tt with the fraction loaded (``signoff sim signoff/txpll.toml loop --corner tt``, table read
from the cache) took 12.9 CPU minutes: 7.1 for the settling run with its open-loop run (191 cycles after
closing) and 5.1 for the transistor check with its open-loop run. The settling run needs the 2 ps step
limit (see the note on its time step) and cost about 2 CPU seconds a cycle on a quieter machine than the
earlier runs. The whole deck holds 585 devices and costs about 50 CPU seconds a cycle, against 14 for
the 500 devices of the first loop. Both were measured with other benches running on the machine.

Whole loop
----------

``python3 benches/loop.py --whole`` runs the old single run on the whole transistor deck with the same
sequence and lengths. ``make loop`` runs it through ``signoff sim`` at one corner (``CORNER=tt`` by
default). It is the main job and stays outside CI.
