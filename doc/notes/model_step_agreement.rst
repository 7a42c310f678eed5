Model against the transistor step
=================================

The ``loop`` bench's transistor check runs ten reference cycles on the whole deck, entered by the
tracking entry from the settling run's state, and steps the reference 30 ps later at edge 1. The loop
model repeats the step from the same start state (``compare()`` of ``model/bench.py``), and
``model_error_pct`` is the largest difference of the two phase errors from edge 1 on, as a share of the
step. The specification allows 20 %.

We took the responses and tables of the loop runs of the unchanged tree (``signoff sim
signoff/txpll.toml loop`` at tt, ss and ff) and ran ``python3 model/bench.py compare TABLE RESPONSE``
on them with the model before and after the changes below. Each compare takes about a CPU second.

Results
-------

.. list-table:: model_error_pct on the same transistor responses (%)
   :header-rows: 1

   * - Corner
     - Model before
     - Model now
     - Model now, with the check's own drift added
   * - tt
     - 19.3
     - 36.5
     - 6.6
   * - ss
     - 75.8
     - 102
     - 4.6
   * - ff
     - 39.9
     - 62.3
     - 8.2

The last column is a diagnosis only. It adds to the model a DCO drift fitted on the transistor run
itself (see below), which the model must not do in sign-off. It shows that once the drift is out of the
way the model follows the transistors to within 9 % of the step at every corner.

.. list-table:: Phase errors at tt (ps, fb less ref)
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
     - −2.57
     - −26.53
     - −20.31
     - −15.70
     - −12.64
     - −10.79
     - −9.82
     - −9.57
     - −9.83
     - −10.48
   * - model now
     - −2.57
     - −28.00
     - −20.34
     - −14.24
     - −9.68
     - −6.30
     - −3.80
     - −1.94
     - −0.56
     - 0.46
   * - with the drift
     - −2.57
     - −28.51
     - −21.75
     - −16.84
     - −13.70
     - −11.89
     - −11.08
     - −11.00
     - −11.47
     - −12.34

What was wrong in the model
---------------------------

Three things belonged to the model, and they are mended in ``model/loop_model.py``.

The model released the pump and detector on the rising edge after the divider's release, half a period
before the logic does. The logic moves ``pump_en`` and ``pfd_rst`` on the falling edge, so a feedback
edge in the first half of that cycle is never compared. The model now does the same.

The model held the integral path at edge 0. In the logic the mode is already run at edge 0, so the
accumulator steps there with the sign from before any comparison (0 on transistors at every corner).
From a whole code with a zero delta-sigma residue, a step down leaves the fine code one lower and the
dither off for that cycle. The transistor runs show it (fine 52 with the dither off at tt in cycle 0,
after 53 was loaded), and it moves the feedback at edge 1 by one fine step over a period (2.5 ps at tt,
2.0 ps at ss and 3.7 ps at ff). Edge 1 now agrees within 1.5 ps at every corner.

The model trimmed its DCO so that the start accumulator gave exactly 4.8 GHz. The check loads the
settled accumulator rounded to a whole code, so it starts below the code run's 4.8 GHz code and runs
slow. The model now takes the DCO's frequency from the code run of the table, with the fraction as the
dither's density.

.. list-table:: Start of the check against the code run
   :header-rows: 1

   * - Corner
     - Loaded code
     - 4.8 GHz code of the code run
     - Start frequency error (MHz)
   * - tt
     - 53
     - 53.704
     - −2.57
   * - ss
     - 95
     - 95.899
     - −2.62
   * - ff
     - 87
     - 87.873
     - −4.68

Measured from the DCO output of the check (``clk_p``) over the cycle before edge 0 and over cycle 0,
the transistor frequency was within 1.4 MHz of what the code run predicts for the loaded code and the
measured vctrl. The old trim put it 2.6 to 4.7 MHz higher. That trim also made up for part of the drift
below, which is why tt met the limit before.

What belongs to the bench
-------------------------

The transistor check's DCO drifts upward from about 12 ns after power-up. We took the frequency of every
cycle from ``clk_p`` and subtracted what the table gives for the cycle's fine code, dither bit and mean
vctrl. What is left is the drift.

.. list-table:: DCO frequency of the check less the table (MHz)
   :header-rows: 1

   * - Corner
     - Cycle 0
     - Cycle 2
     - Cycle 5
     - Cycle 8
     - Fitted over cycles 2 to 8 (MHz a cycle)
   * - tt
     - −0.63
     - 0.47
     - 2.77
     - 4.00
     - 0.74
   * - ss
     - 1.32
     - 4.04
     - 8.61
     - 11.27
     - 1.49
   * - ff
     - 0.70
     - 3.61
     - 7.89
     - 10.32
     - 1.43

vrest and the supply current stay flat over the check (within 1 mV and 0.1 % at ss), so the drift is in
the ring's bias. It matches the drift that the DCO benches found (period moving by about 7e-5 a
nanosecond at 8 to 10 ns), where the bias filter capacitors go on charging for microseconds after
power-up even with ``bias_fast`` bypassing them. The check's edge 0 comes 8.7 ns after power-up. At ss
the drift outruns the proportional path, which is why the phase error grows after the step there
(``step_correction_pct`` −14.1).

The bench can remove it in one of two ways. The check can start with the bias filter nodes at their
settled voltages, or the characterisation can measure the DCO's drift at the same time after power-up
and put it in the table, from which the model's ``drift_hz_per_cycle`` would take it. The model does not
fit it to the check's response.

Pump charge
-----------

The integral of vctrl less vrest over each cycle of the check, divided by R, is the pump's net charge.
For the comparisons of 10 to 28 ps after the step it came to 0.44 to 0.69 times Icp (e −
``pfd_offset_s``) of the table, while the detector run of the table gives 0.86 to 1.15 times over −14 to
8 ps (1.52 at −14 ps at ss). With the table's charge and the drift added, the model's errors still agree
with the transistors' within 9 %, so the loop gain of the check (Kvp R Q) is close to the table's and the
model keeps the table's pump. The check saves no pump current, so we could not tell whether vctrl less
vrest is the voltage that the varactors see. Note also that the table takes ``pfd_offset_s`` at a period
of 1.2 ns and the loop runs at 3.33 ns, so any charge that the pump leaks over the period is scaled by
2.8 in the loop.
