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
     - Own row ``dco_raise`` of the ``dco_tune`` bench counts every coarse unit and range bit over the
       band table, the fine span of every band, and each fine bit, the dither bit and vctrl at the
       4.8 GHz code that fails to raise the frequency.
   * - 2
     - The search accepts a band the fine code cannot hold, and ``cal_fail`` never asserts while
       recalibration repeats.
     - high
     - Bracket check at fine 0 and 127 with margin, ``cal_fail`` held with the pump off, retries capped.
     - Logic bench (row ``logic_bench``) cases ``cal_fail_above_every_band``, ``neighbour_tried``,
       ``neighbour_fails``, ``recal_retry_limit`` and ``refused_ratio``.
   * - 3
     - A pump code from N alone cannot give 8 to 20 MHz over Kvp and R spread.
     - high
     - Pump reference from a replica of the loop resistor, pump code from N and the measured fine gain.
     - ``model`` bench rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` at every N from 8 to 16,
       with the pump code that the logic's own arithmetic picks, and own row ``pump_headroom``.
   * - 4
     - A first-order delta-sigma of an accumulator near 127.97 outputs 128, which wraps to 0.
     - high
     - Integer part clamped to 0.0 to 127.0, dither as a separate bit.
     - ``tb/txpll_integral_tb.sv`` drives the accumulator beyond both rails. Logic bench case
       ``rail_held`` holds the plant 10 % beyond each rail after a search: the fine code never moves by
       more than the step plus one and never wraps.
   * - 5
     - After reset the search outlasts the whole 100-cycle loop run.
     - medium
     - Tracking entry: with ``hold_band`` set and BAND and FINE loaded, ``start`` skips the search and
       enables the pump and integral path at the tracking gain.
     - Logic bench case ``tracking_entry``, the ``loop`` bench, which enters through it, and
       ``benches/cosim_smoke.sp``.
   * - 6
     - A band picked midway leaves the loop a few fine steps from a rail, so drift forces recalibration.
     - high
     - Long final count, wider fine span, interpolated start, coarse hop near a rail.
     - Every lock case of the logic bench checks the start fine code and the codes per unit against
       the table, and ``drift_coarse_hop`` holds lock through a hop. ``model`` bench row ``lock_time``.
       The model cases with supply and temperature ramps are not built.
   * - 7
     - At the 63 to 64 carry the heavy plates settle late and kick the phase by 1 to 4 ps.
     - medium
     - Dither on its own bit, fine drivers scaled with weight, one register bank.
     - Own row ``fine_kick`` of the ``dco_fine`` bench crosses 63 to 64 in every mismatch seed.
   * - 8
     - The loop deck is too large to simulate in time.
     - high
     - At most 500 devices, the serializer load as a measured capacitor, CPU time recorded.
     - ``loop`` bench prints its device count and CPU time (datasheet, loop run time).
   * - 9
     - The bang-bang gain grows as jitter falls and the integral zero peaks the loop.
     - high
     - At least 10 fractional bits and a tracking step that keeps the zero below f_c/8.
     - ``txpll_integral`` holds 12 fractional bits. ``model`` bench row ``peaking``, with the sign's gain
       taken at 0.5 ps of detector jitter, below any corner's estimate.
   * - 10
     - The ripple pole sits under 10 f_c at the slow corner and the varactor has no slope.
     - medium
     - R and Cr sized with the varactor and pump loads, varactor on its slope around vrest.
     - The ``model`` bench measures everything on vctrl (Cr, the varactors as charge over a 40 mV step,
       the pump output and the wire) into ``c_vctrl_f`` and solves R with it within each cycle, for the
       bandwidth and peaking rows.
   * - 11
     - The ring power is too low for the phase-noise budget.
     - medium
     - Ring and bias budget 8 mW, phase noise budget -87 dBc/Hz.
     - ``model`` bench row ``jitter`` by source and the phase-noise plot in the datasheet.
   * - 12
     - The kit flop gives QN only, so the sign's polarity is easily lost.
     - medium
     - The sign table names the flop output and ``bb_flop`` gives ``early`` in that sense.
     - The ``pump_offset`` bench fails on a decision against the sign table, and the logic bench's
       plant gives ``early`` = 1 when the reference leads.
   * - 13
     - The budgets took the crossover for the closed-loop bandwidth.
     - medium
     - The design is centred on the closed-loop -3 dB bandwidth.
     - ``model`` bench rows ``bandwidth_low`` and ``bandwidth_high``, the closed-loop -3 dB points of the
       loop sampled at the reference rate.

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
       The decision point is now repaired at its cause (finding L5).
   * - S3
     - The coarse hop needs codes per coarse unit, which 256-cycle counts give only to about one part
       in five near 2.4 GHz, so a hop can throw the edge 50 ps and trip loss of lock.
     - medium
     - The band search will count the chosen coarse code and its neighbour at the same fine code over
       8192 cycles each and take the codes per unit from the difference.
     - The band search counts the chosen code and its neighbour over 8192 cycles at fine 64. The lock
       cases of the logic bench check the codes per unit within 20 %, and a hop runs four lock windows
       at the acquisition gain.

Findings on the first closed loop
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The bias's reference mirror was in triode, so the DCO pushed 0.76 to 1.15 %/%, and at SS models,
       -40 C and 0.665 V the start-up never let go.
     - high
     - An error amplifier drives the mirror diode, the reference is cascoded, and the start-up senses a
       copy of the reference device (design note "Ring bias redesign"). The vbp filter switch is an
       lvt device, since the slvt one leaked into vbp in fast mode (design note "vbp filter switch leaked
       in fast mode").
     - ``dco_push`` at every corner (row ``pushing``, 0.154, 0.0927 and 0.216 %/% at tt, ss and ff in
       the clean-clone sign-off run of commit 43b6ca2). The crossings run with ``benches/bias_dco.py``
       pushed up to 0.79 %/% while the benches started with the bias filters empty, and 0.30 %/% at most
       from the settled bias (design note "Ring bias redesign").
   * - L2
     - Nothing held the swing, so the pair's on side went into triode at ff and at SS -40 C.
     - high
     - An amplifier sets vbp from a replica of half a stage for a swing near 180 mV. The swing target
       is taken from the mirror that feeds the tails, so that mismatch in the bias does not stop the ring
       (design note "Mismatch seeds whose ring stops").
     - ``benches/ring_headroom.sp`` and ``benches/bias_dco.py`` at the corners and crossings, figures in
       the datasheet.
   * - L3
     - The crossings did not cover the range (4.467 GHz at the top code at SS -40 C, 2.694 GHz at the
       bottom code at SS 125 C with fast passives).
     - high
     - Four current ranges from 1 to 2.23 times the range 0 current, with reference current and swing
       both set by a gate-source voltage over a resistor.
     - ``dco_tune`` rows ``dco_low``, ``dco_high`` and ``band_overlap``, and own rows ``dco_high_cold``
       and ``dco_low_fast_passive`` at the slow corner.
   * - L4
     - The bias's white noise moved all five stages together and set the phase noise.
     - high
     - vbn and vbp filtered near 100 kHz with ``bias_fast`` as the bypass for start-up, the search and
       range changes, and about 1.6 times the ring current.
     - ``model`` bench row ``jitter``, which keeps the bias, with its filter resistors, as its own source.
   * - L5
     - The sampling flop decided 4 to 8 ps away from the pump's zero-charge point, so the integral path
       held the loop where the pump delivered 0.4 to 0.65 fC a comparison.
     - medium
     - ``bb_flop`` is an arbiter of up against dn with the latch behind inverters, and the pump's
       steering switches centre its zero-charge point on that decision.
     - Own row ``flop_offset`` (bench ``pump_offset``) at every corner, run once at both crossings.
   * - L6
     - The divider had no reset, so its last cell started in either state (closing 195 ps late at tt and
       1472 ps early at ss and ff), and the ``uic`` start left the PFD's ``dn`` set.
     - medium
     - ``div23`` and ``pfd`` have a reset. A kit flop on the DCO clock retimes the release of cell 0, and
       the logic enables the pump and releases the PFD on the falling reference edge, so the detector sees
       the next reference edge.
     - Own rows ``divider_reset`` (bench ``divider``, releases spread over one input period) and
       ``loop_start`` (the loop's start offset).
   * - L7
     - The sign never changed in the final 20 cycles, so the loop was read before it had settled.
     - medium
     - The whole logic in the loop through the tracking entry, in the specification's two-run form, after
       L5 and L6.
     - Own row ``lock_signs`` at every corner.
   * - L8
     - The leaf schematics were drawn by a script on a grid joined by net labels.
     - low
     - The ``.sch`` files are the sources, drawn in xschem with wires where the topology matters and the
       reason for each size beside its device. The script and the cell descriptions are gone.
     - ``tests/test_schematics.py`` netlists every leaf and checks its ports, wires and reasons.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A divider sized for 6 GHz can drop edges at the top codes that the search visits, so the search
       reads low and goes the wrong way.
     - high
     - The search tries the ranges from the lowest up. The divider and converter are checked at 1.25
       times the top code of the first range that reaches 5.04 GHz, measured at the same corner.
     - Own row ``divider_fast``. The logic bench's lock cases fail if the search visits a range above
       the one it keeps.
   * - R2
     - The ring alone sat near -83 dBc/Hz, and a filter's resistor adds noise of its own.
     - medium
     - About 1.6 times the ring current, and the filter resistors counted as a source.
     - ``model`` bench row ``jitter`` by source.
   * - R3
     - The pump's top code gave 369 uA at ss, so Icp R fell at ss.
     - medium
     - Output side at twice the fins (585, 436 and 807 uA at tt, ss and ff), and the model takes the
       measured current of every code at each corner.
     - ``benches/charge_pump.sp``, ``model`` bench rows ``bandwidth_low`` and ``pump_headroom``.
   * - R4
     - The divider is released at any DCO phase, and a detector held with UP high makes the first pulse a
       whole period.
     - low
     - The PFD is reset with the divider and released on the falling reference edge with the pump. The
       model's lock time starts at eight phases over one DCO period, with the pump's clipping.
     - ``model`` bench row ``lock_time``. The logic bench checks the release order on every cycle.

Findings on the calibrating loop
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Every DCO deck, both loop runs and the model's block runs started with the bias filters empty, so
       they measured a ring 4.7 to 6.3 % slower than the settled one and drifting 0.11 to 0.24 MHz a ns.
       That drift made the model error and the crossing pushing, and kept ``make loop`` from locking.
       The replica's follower also charged C3 through a 7 uA stage.
     - high
     - Every deck that holds the DCO starts from the DC operating point of the bias in the state that
       the logic holds, and prints the ring's drift over every window. C3 and C4 are charged by their
       own followers, and the bias settles within the bypass timer at every corner (design note
       "Ring bias redesign").
     - Own row ``dco_drift`` (pushing bench, every corner). ``model_agreement``, ``pushing`` and the
       crossing pushing of ``benches/bias_dco.py``. The ``make loop`` run at tt in the datasheet.
   * - C2
     - The model took the pump's gain from its DC current, while the detector and pump deliver less
       charge per ps of error.
     - high
     - The model takes the charge per ps of error from a detector and pump run at the corner, and the
       comparison starts the model where the transistors start, with the start frequency fitted before
       the step.
     - ``model_agreement`` at every corner. The ``loop`` and ``model`` benches print
       ``pump_charge_ratio``.
   * - C3
     - ``bandwidth_low`` took the sign's gain at the lowest detector jitter, and the pump code held Kvp
       over the fine slope, so the margins at both ends came from rounding.
     - high
     - ``bandwidth_low`` is taken at the highest detector jitter of the corner's estimate and
       ``peaking`` at the lowest. The band search holds a small pump code into R and counts the band
       again, and the pump code is a constant over that count, which holds Kvp·Icp·R/N.
     - ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` with ``detector_jitter_high_ps`` and
       ``detector_jitter_low_ps``. The model bench prints ``prop_gain_spread_pct``. Logic bench case
       ``registers`` reads the probe count.
   * - C4
     - The jitter estimate refused ordinary ring figures of merit, and the flicker that the cards give
       was not stated.
     - high
     - The estimate refuses only beyond the physical bound of a ring and prints the figure of merit. It
       states that the cards carry no flicker parameters and gives a second figure at an assumed 1/f³
       corner of 3 MHz. Kicks and held states are taken on the settled ring.
     - ``jitter`` and ``jitter_stretch`` at every corner. The model bench prints ``ring_fom_dbc_hz``,
       ``ring_flicker_corner_khz`` and ``jitter_flicker3mhz_ps``.
   * - C5
     - ``fine_kick`` changed sign with the time step at ff, so the row decided nothing.
     - medium
     - The carry window runs on a grid of at least 200 steps a period, checked from the run, and the
       worst seed runs again on a grid of half the spacing.
     - ``fine_kick`` at every corner. The fine bench prints both kicks of the worst seed.
   * - C6
     - The ``model`` and ``loop`` benches shared one characterisation through a file lock and a cache.
     - medium
     - Each bench characterises for itself and writes nothing outside its run folder.
     - The configuration, which gives each bench its own command, and the clean-clone run, after which
       ``build/cache/`` does not exist.
   * - C7
     - A reference that stopped in lock was never flagged, and the loop ran to its clip.
     - high
     - A reference monitor on the feedback clock sets ``ref_lost`` in STATUS, holds the integral path
       and the pump, and the loop recovers when the reference returns.
     - Logic bench cases ``reference_stop_10``, ``reference_stop_100``, ``reference_stop_1000`` and
       ``reference_stop_in_search``.
   * - C8
     - A loop that never locked hung silently.
     - high
     - An acquisition time-out after the search counts as a loss of lock, with the retry limit and
       ``cal_fail``. A held band that cannot reach a new ratio ends flagged.
     - Logic bench cases ``acquisition_timeout`` and ``held_band_unreachable``.
   * - C9
     - The search kept the largest code at or below the target, so the start fine code sat off centre
       and the acceptance window needed 25 % overlap.
     - medium
     - The search keeps the coarse code whose count at fine 64 is nearest the target.
     - Logic bench case ``lock_tt_overlap_20`` at every N. Every lock case checks the start fine code
       within a window about 64 that the case states.
   * - C10
     - The harness held ``start`` low and read status through the hierarchy, and the overrides were
       never set.
     - medium
     - The harness drives every pin and reads status through the register interface. ICP and PUMP_K are
       separate registers, and a WINDOW write restarts a running window.
     - Logic bench case ``registers``. The planted logic fault with ``start`` tied low and STATUS bits
       swapped is not built yet (``fault_logic`` on ``signoff/pending``).
   * - C11
     - Mismatch ran only in the fine bench.
     - medium
     - The pump offset bench loops over ten fixed mismatch seeds at the typical corner, and the model
       bench locks the loop model with the worst seed's points for the spur.
     - Rows ``pump_offset_mismatch``, ``flop_offset_mismatch`` and ``mismatch_spur``. The pump's
       zero-charge point misses by far in every seed set, from the up and dn current mismatch (design
       note "Detector and pump under mismatch", rows on ``signoff/pending``).
   * - C12
     - The loop bench ran only the 4.8 GHz code, so no transistor loop closed in range 0.
     - medium
     - The loop bench takes N and its codes from the table for that N, and runs N = 8 at the slow corner.
     - Own rows ``lock_n8``, ``lock_count_n8`` and ``lock_signs_n8`` at ss.
   * - C13
     - ``make check`` needed packages that only CI installed, wire loads fell to 0.12 fF at ff, and the
       documents carried figures of earlier runs.
     - low
     - ``make check`` sets up its own Python environment under ``build/``. Every local net carries
       ``cwire*max(cscale,1)``. Each figure in the documents names the run that made it.
     - The clean-clone run with an empty HOME, and ``make check`` on a checkout where CI had not run.
   * - C14
     - When cold the diode half of the stage load barely conducted, so with the bias held the frequency
       fell as the tail current rose.
     - medium
     - A slvt diode across the swing resistor lets the swing follow the load's threshold when cold.
     - ``benches/bias_dco.py`` prints the held-bias gains at every corner and crossing, and the
       ``jitter`` row's bias term. The vbn gain stays negative at SS −40 °C and at FF with slow
       passives, and the noise run at ff reads it negative at its own code (``bias_cold_gain`` on
       ``signoff/pending``).
   * - P1
     - The probe held vctrl 0.15 V above vrest and read 0.24 to 0.46 of the gain.
     - high
     - A half-unit probe leg counted sinking, then sourcing; the model carries the varactor's curve.
     - Own row ``probe_gain``.
   * - P2
     - ``bias_fast`` fell with the pump enable, and the ring's handover step (0.9 % at tt) delayed lock to
       4.49 µs.
     - high
     - The bypass ends on its timer, and the search counts nothing for 4096 cycles.
     - Row ``handover_lock``, logic cases ``handover_*``.
   * - P3
     - No document said how the logic takes ``fb``, held on its capacitance while ``clk`` is low; wired
       straight, it gave no feedback edge at ss.
     - medium
     - One kit ``BUFx2`` at the divider, in three documents.
     - No bench runs it.
