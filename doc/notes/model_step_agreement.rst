Model against the transistor step
=================================

The ``loop`` bench's transistor check runs ten reference cycles on the whole deck, entered by the
tracking entry from the settling run's state, and steps the reference 30 ps later at its fourth edge
(edge 3). The loop model repeats the check from the same start (``compare()`` of ``model/bench.py``), and
``model_error_pct`` is the largest difference of the two phase errors from edge 3 on, as a share of the
step. The specification allows 20 %, and we aim at 10 %.

Start of the comparison
-----------------------

The model starts where the transistors start. It takes from the check its ratio, band, pump code,
tracking shift, loaded accumulator, the feedback's offset at edge 0 and vctrl as the check measures it
at edge 0. The ``uic`` start pulls vctrl down and it relaxes to vrest before the loop closes (see the note
on block runs from the DCO's operating point), so the settling run's vctrl would be the wrong start.

The start frequency is fitted. The model's errors at edges 0 to 2 are close to linear in a small
frequency error, so two model runs give the slope and a least-squares fit to the check's errors at those
edges gives the frequency error (``start_frequency_error_mhz``). Edges 0 to 2 come before the step, and
with the step at edge 1, as before, there was nothing to fit. The model then repeats the step with that
frequency error added to the DCO of the table.

The pump's gain
---------------

The model takes the pump's gain as the charge per second of phase error of the detector and pump run at
the corner (code 6, vctrl held at vrest), as a least-squares slope over its comparisons, and scales the
current of every code by its ratio to the DC current of code 6 (``pump_charge_ratio`` in the table, and
``icp_charge_a`` for every code). The loop and model benches print the ratio.

The ratio is not the same over the whole range of errors. In the tt run below the charge per ps over
I(e − e0), with e0 the zero-charge point, was 0.88 to 0.94 from −3 to 8 ps and 1.15 at −14 ps, where the
down current dominates, and the slope over −14 to 8 ps gave 1.034. The step drives the feedback up to
30 ps early, so the detector run now reaches −30 ps.

Results
-------

.. list-table:: Phase errors at tt (ps, fb less ref), ``signoff sim signoff/txpll.toml loop --corner tt`` on the tree of commit f939d7a
   :header-rows: 1

   * - Edge
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - transistors
     - −2.55
     - −1.08
     - −0.38
     - −32.48
     - −21.56
     - −13.59
     - −11.13
     - −6.97
     - −6.89
     - −4.28
   * - model
     - −2.55
     - −1.20
     - −0.31
     - −32.46
     - −20.95
     - −12.98
     - −10.58
     - −6.41
     - −6.37
     - −3.71

The fitted start frequency error was 0.84 MHz and ``model_error_pct`` came to 2.05 %. Against the code
run, the check's ring drifted by −1.3 ppm a ns over its ten cycles (``closed_drift()`` of
``benches/loop.py`` on that run's waveform, which the bench prints as ``check_drift_ppm_per_ns`` from the
next commit on). Most of that fit comes from the cycles just after the step, where vctrl is 10 mV below
vrest and the linear Kvp of the table is 2.5 MHz off. The cycles before the step rise by about 5 ppm a ns. At ss, on the bias with its own filter
charging paths (commit 49a165e with the fix of the predicted lock), the fitted start error was −2.31 MHz
and the row gave 7.02 %, the transistors running 1.3 ps further late than the model by edge 9 as the ring
drifted (−13 ppm a ns). Before the runs started from
the DCO's operating point, the same row gave 30.6, 25.5 and 63.9 % at tt, ss and ff, and the check's ring
drifted 0.45 to 0.83 MHz a cycle.

What was wrong before
---------------------

Three faults of the model were mended first, on the responses of the earlier runs. The model released the
pump and detector on the rising edge after the divider's release, half a period before the logic does.
It held the integral path at edge 0, where the logic already steps with the sign from before any
comparison. And it trimmed its DCO so that the start accumulator gave exactly 4.8 GHz, where the check
loads the settled accumulator rounded to a whole code. What was left was the drift of the transistor
ring, which no model fitted to its blocks can follow, since the block runs and the check all started
with the bias filters empty.
