Design review
=============

The plan was read by reviewers who had no part in it and got only the requirement and the plan. They
worked concrete cases through it and reported faults they could show. The table keeps each finding by its
number, with the fix that went into the plan and the test or run that covers it. Where that test belongs
to a part that is not built yet, the row says so and the part stands on ``signoff/pending``.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Inverting plate drivers turn a capacitor on for a code bit of 1, so a larger code lowers the
       frequency and the search and the integral path run the wrong way.
     - high
     - ``plate_drv`` is non-inverting, and one sign table runs from the reference through the flop,
       accumulator, banks and vctrl (datasheet, sign table).
     - ``loop`` bench: the fine code rises while the feedback is late. The ``dco_tune`` check that every
       bit raises the frequency is not built yet.
   * - 2
     - The search accepts a band the fine code cannot hold, and ``cal_fail`` never asserts while
       recalibration repeats.
     - high
     - Bracket check at fine 0 and 127 with margin, ``cal_fail`` held with the pump off, retries capped.
     - Not built yet (band search and logic bench are pending).
   * - 3
     - A pump code from N alone cannot give 8 to 20 MHz over Kvp and R spread.
     - high
     - Pump reference from a replica of the loop resistor, pump code from N and the measured fine gain.
     - ``charge_pump`` replica reference (``benches/charge_pump.sp``). The model rows are pending.
   * - 4
     - A first-order delta-sigma of an accumulator near 127.97 outputs 128, which wraps to 0.
     - high
     - Integer part clamped to 0.0 to 127.0, dither as a separate bit.
     - ``tb/txpll_integral_tb.sv`` drives the accumulator beyond both rails. The logic bench case with the plant beyond a rail is not built yet.
   * - 5
     - After reset the search outlasts the whole 100-cycle loop run.
     - medium
     - Tracking entry: a preset load starts the integral path at the tracking gain.
     - ``loop`` bench enters through the preset load of ``txpll_integral``.
   * - 6
     - A band picked midway leaves the loop a few fine steps from a rail, so drift forces recalibration.
     - high
     - Long final count, wider fine span, interpolated start, coarse hop near a rail.
     - Not built yet (band search, coarse hop and model cases are pending).
   * - 7
     - At the 63 to 64 carry the heavy plates settle late and kick the phase by 1 to 4 ps.
     - medium
     - Dither on its own bit, fine drivers scaled with weight, one register bank.
     - ``benches/dco_kick.sp`` crosses 63 to 64 at the typical corner.
   * - 8
     - The loop deck is too large to simulate in time.
     - high
     - At most 500 devices, the serializer load as a measured capacitor, CPU time recorded.
     - ``loop`` bench prints its device count and CPU time (datasheet, loop run time).
   * - 9
     - The bang-bang gain grows as jitter falls and the integral zero peaks the loop.
     - high
     - At least 10 fractional bits and a tracking step that keeps the zero below f_c/8.
     - ``txpll_integral`` holds 12 fractional bits. The peaking row is pending with the model.
   * - 10
     - The ripple pole sits under 10 f_c at the slow corner and the varactor has no slope.
     - medium
     - R and Cr sized with the varactor and pump loads, varactor on its slope around vrest.
     - ``benches/loop_filter.sp`` at the slow corner, with a 20 fF stand-in for the varactors, which is an open item.
   * - 11
     - The ring power is too low for the phase-noise budget.
     - medium
     - Ring and bias budget 8 mW, phase noise budget -87 dBc/Hz.
     - Ring power in the datasheet. The jitter row is pending with the model.
   * - 12
     - The kit flop gives QN only, so the sign's polarity is easily lost.
     - medium
     - The sign table names the flop output and ``bb_flop`` gives ``early`` in that sense.
     - ``benches/bb_flop.sp`` and the ``loop`` bench, as for finding 1.
   * - 13
     - The budgets took the crossover for the closed-loop bandwidth.
     - medium
     - The design is centred on the closed-loop -3 dB bandwidth.
     - Pending with the model's bandwidth rows.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The transistor loop runs at N = 16 only, where no 2/3 cell divides by 3 and the extension is
       idle, so a divider that counts 13 as 12 would pass every row.
     - high
     - A transistor divider bench counts input cycles per feedback cycle for every N from 8 to 16 with
       the input at 6.3 GHz (1.25 times the highest output with margin).
     - Row ``divider_ratio`` of ``signoff/txpll.toml`` at every corner (``benches/divider_ratio.py``).
       A copy of the deck with ``n0`` tied low counts four ratios wrong.
   * - S2
     - The loop is read before the integral path has moved the edge to the flop's decision point, so
       the lock row can pass at the pump's zero-current point while the chip settles elsewhere.
     - high
     - The case held on transistors. The first loop settled with the feedback 42.6 ps late, at the
       zero-charge point of the detector and pump, and the sign never changed. The pump's dynamic
       offset was mended at its cause (``doc/notes/pd_pump_offset.rst``) and the preset now takes its
       fraction from a run with the dither bit on. The loop then locks within 6.5 ps, but the sign
       still does not change in the final cycles, because the flop decides with the feedback 2 to
       8 ps early and the tracking step needs longer than the run to get there.
     - Rows ``lock_typical``, ``lock``, ``pump_offset`` and ``lock_signs`` (``loop.sign_flips``).
       ``lock_signs`` fails and stands on ``signoff/pending``.
   * - S3
     - The coarse hop needs codes per coarse unit, which 256-cycle counts give only to about one part
       in five near 2.4 GHz, so a hop can throw the edge 50 ps and trip loss of lock.
     - medium
     - The band search will count the chosen coarse code and its neighbour at the same fine code over
       8192 cycles each and take the codes per unit from the difference.
     - Not built yet. The rule stands with the band search on ``signoff/pending``.
