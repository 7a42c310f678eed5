Sampled loop model
==================

The loop model (``model/loop_model.py``) steps once a reference cycle, but inside the cycle it is
exact for its blocks. The pump drives vctrl through R and all of vctrl's capacitance as piecewise
exponentials, clipped where the pump runs out of headroom. The DCO integrates its frequency into phase,
and the divider fires when the phase passes a whole multiple of N, one divider delay before the
feedback edge. The detector is a tri-state machine driven by those edge times, so a cycle slip or a
whole-period first pulse comes out as it does on transistors. Every number comes from the corner's
table, which ``model/characterise.py`` measures on the same netlists that signoff simulates.

Corner table
------------

``model/characterise.py`` runs four short ngspice jobs through the shared runner and writes one JSON
table for the corner. The logic bench reads the committed copies in ``model/tables/``, which
``make model-tables`` rewrites from a ``model`` run at each corner.

.. list-table:: Keys of the table
   :header-rows: 1

   * - Key
     - Unit
     - Source
   * - ``bands``
     - Hz
     - ``bands[range][coarse] = [f at fine 0, f at fine 127]``. A DCO transient measures coarse 0 and
       31 of every range, and the code run measures the chosen coarse code. The others are
       interpolated with the period linear in the coarse code (``bands_note`` says which). The
       model's DCO refits the chosen range as a parabola through its three measured codes, so that
       the chosen code leaves no kink in the coarse step.
   * - ``fine_step_hz``, ``dither_step_hz``
     - Hz
     - local fine slope and the dither bit's step at the 4.8 GHz code
   * - ``kvp_hz_per_v``, ``kvp_points``, ``kvp_codes``
     - Hz/V
     - vctrl 20 mV either side of vrest, at the 4.8 GHz code and at fine 64 of coarse 31 of every
       range, with the code of each point
   * - ``icp_a``, ``icp_up_a``, ``icp_dn_a``
     - A
     - every pump code with the output held at vrest, the mean of up and down, and each alone
   * - ``vctrl_low_v``, ``vctrl_high_v``
     - V
     - where the top code's down and up currents fall below 90 % of their value at vrest
   * - ``r_ohm``, ``cr_f``
     - Ω, F
     - ``rloop`` and ``cripple`` of ``spice/txpll.sp`` with the corner's rscale and cscale
   * - ``c_vctrl_f``
     - F
     - Cr, the varactors (charge over a 40 mV step of vctrl over whole ring cycles), the pump's
       output and the wire
   * - ``vrest_v``
     - V
     - vrest of the DCO at the 4.8 GHz code
   * - ``pfd_offset_s``, ``flop_offset_s``
     - s
     - feedback delay of zero net pump charge (code 6) and of the flop's decision, from one detector
       run with seven comparisons from −14 to 8 ps
   * - ``divider_delay_s``
     - s
     - ring edge to feedback edge, divider at N = 8 on the converter output
   * - ``codes_4g8``
     - 
     - range and coarse as the band search picks them, fine and dither fraction from the code run
   * - ``bias_handover``, ``bias_tau_s``
     - Hz, s
     - the ring's step when ``bias_fast`` falls, as a share, at the codes that the search picks for
       N = 16 and 8, from a DCO run started at the operating point with ``bias_fast`` high, with
       vbp_filter less vbp_drive there, and R6 times C4 at the corner (model bench only)

In a sweep at tt that also measured coarse 16, the straight line through coarse 0 and 31 missed it by
0.3 % at most, and the Kvp ratio at coarse 16 was within 10 % of that at coarse 31. The four runs took
3.5 to 4.8 CPU minutes a corner in the ``model`` runs on the tree of commit ae20aed, about 40 % in the
band sweep and 40 % in the code run.

The code run reads its own code without dither four times, between the small steps and at the end, and
divides the drift between those readings out of every step, taken as linear in time. The bench prints
the drift over the whole run and the largest between two neighbouring readings.

Blocks
------

The DCO's period is linear in the fine code between the band table's ends, which holds because the
fine bank adds equal capacitance steps to a ring whose delay is set by C/I. The dither bit adds its own
measured share of a fine step, and an accumulator's mean frequency takes its fraction as the dither's
density. Kvp at a code is the local fine slope times the ratio Kvp / fine slope,
because the varactor and the fine bank both load the same ring nodes. We take that ratio from the
measured points of the same range, linear in the coarse code between them. Within a range the ratio
holds to about 10 %, so Kvp grows about as f² there, as the plan assumed. Between ranges it does not: at
tt it rose from 193 codes/V in range 0 to 338 in range 3, so a pump code from the fine gain cannot hold
the bandwidth at every N. The search therefore measures Kvp·Icp·R with its pump probe (design note "Pump
probe of the band search"), and ``search`` mirrors that too.

Away from vrest the varactor is not a straight line. Each range's curve is measured at coarse 31, fine
64, from 0.28 V below vrest to 0.16 V above it, and the model holds it as straight lines between those
points in units of that range's Kvp, continued along the end segments. A code's frequency change at a
vctrl offset is its own Kvp times that curve. Within a cycle vctrl relaxes exponentially towards Icp R,
and the phase that the curve adds is integrated exactly, piece by piece between the points, so the
probe's counts, the pull-in at the pump's clip limits and large phase steps all follow the curve. In lock
vctrl stays within the ±20 mV pair, where the curve is Kvp itself.

The proportional path acts within a cycle. The time constant R(Cr + varactors + pump output + wire) is
about 1.0 ns at tt, well inside the 3.33 ns reference period, so a comparison of error e moves the
next feedback edge by Kvp R Icp e / f_dco and little is left for the cycle after. The loop's gain per
comparison is then g = Kvp R Icp / (N f_ref), which is 2π f_c / f_ref with f_c the crossover.

The logic is a mirror of the RTL, not a new design. ``Integral`` is ``txpll_integral`` (12 fraction
bits, clamp at 0.0 and 127.0, first-order dither), ``LockDetect`` is ``txpll_lock_detect``, ``search``
is the arithmetic of ``txpll_band_search`` on whole-edge counts, and ``Logic`` is the sequencer of
``txpll_ctrl`` from the end of the search (divider reset, release, run one edge later, integral path,
coarse hop). As in the RTL, the sequencer sets ``pump_on`` and ``pfd_hold`` on the rising edge that enters
run, and ``pump_en`` and ``pfd_rst`` follow them on the falling edge after it. Note that a change in the
RTL must be repeated here.

Plant for the logic bench
-------------------------

``Plant(table, n).cycle(codes)`` runs one reference cycle with the logic's outputs for that cycle and
returns ``(fb_count, early)``: the feedback edges whose time falls in the cycle, and the flop's sign at
mid-cycle, where the logic retimes it.

.. list-table:: Codes of one cycle
   :header-rows: 1

   * - Key
     - Meaning
   * - ``range``, ``coarse``
     - band, coarse as a count of units on (0 to 31)
   * - ``fine``, ``dither``
     - fine code and dither bit
   * - ``icp``
     - pump code, for the whole cycle
   * - ``pump_en``
     - pump enable from the start of the cycle
   * - ``pfd_rst``
     - clears and holds the detector from the start of the cycle
   * - ``pump_on``, ``pfd_hold``
     - optional, the values that ``pump_en`` and ``pfd_rst`` take at the falling edge in the middle of the
       cycle
   * - ``div_rst``
     - holds the divider; released at this edge, it counts from the next DCO edge

The edge that starts a cycle still sees the detector reset of the cycle before. ``Logic`` passes
``pump_on`` and ``pfd_hold``, so the pump and detector start at the falling edge after the edge that
enters run, and a feedback edge in the first half of that cycle is not compared. The first comparison
is then the next reference edge against the next feedback edge, and it is short. For example, at
N = 8 on the tt table with the DCO released at phase 0, the first error is +58.6 ps, where a release on
the rising edge compared a feedback edge from the first half with the next reference edge and gave
−3280 ps, a DN pulse of nearly a whole period that clipped vctrl. The logic bench reads the codes
just before the falling edge and passes no ``pump_on``, so there the pump and detector follow
``pump_en`` and ``pfd_rst`` for the whole of the next cycle, half a period late.

Three knobs serve the logic bench. ``offset_hz`` and ``drift_hz_per_cycle`` move the DCO off its table
(slow drift, a coarse hop), and ``held_hz`` pins it whatever the codes are, beyond either rail of the
fine code.

Where the table holds ``bias_handover``, the plant also carries the bias filter's handover. In the cycle
in which the codes' ``bias_fast`` falls, the ring steps by the measured share, linear in frequency
between the two measured codes, and the step decays with ``bias_tau_s`` until ``bias_fast`` rises again.
The logic bench passes the pin, so its plant steps whenever the RTL drops ``bias_fast``. A lock-time run
starts ``handover_lead`` cycles after the handover (BIAS_WAIT, then the probe's two counts), the
fewest that the logic allows. With the reset windows that is 20 544 cycles (68.5 µs), about 30 time
constants at ss.

Lock time
---------

A lock-time run starts at the end of the band search with the codes that the mirrored search finds at
that ratio, and the DCO at a given phase when the divider is released. The lock time is the time from
the end of the search to the first cycle from which the mirrored lock detector holds lock and every
comparison stays within 10 ps (the specification's lock bound) to the end of the 3000-cycle run, at
least 300 cycles later. Beside it the
bench prints ``lock_settle_us``, from which the errors alone stay within 10 ps, and ``lock_declare_us``,
from which the lock flag alone stays set, so that a reader can see whether the loop or the detector's
windows set the row. Each is the worst over N = 8 to 16 and eight start phases spread over one DCO
period.

With the release on the falling edge, ``python3 model/bench.py figures`` gave 0.863 µs on each of the
tables committed at commit 00229aa (tt, ss and ff). With the release on the rising edge it gave 1.08, 1.29 and
1.08 µs, because some start phases began with the whole-period DN pulse.

The bench also prints the two parts of the lock time. ``lock_settle_us`` is the first cycle from which
every comparison stays within 10 ps, and ``lock_declare_us`` the first from which the lock flag stays
set. In the runs below the loop settles in 0.2 to 0.5 µs, and the rest is the lock detector.

=============== ============ ============== =============== ==================================
Corner          lock_time_us lock_settle_us lock_declare_us worst case
=============== ============ ============== =============== ==================================
tt              1.72         0.343          1.72            N = 12, start phase 6/8
ss              1.72         0.203          1.72            N = 12, start phase 6/8
ff              1.08         0.473          1.08            N = 13, start phase 5/8
=============== ============ ============== =============== ==================================

Runs: ``signoff sim signoff/txpll.toml model --corner C`` on the tree of commit ae20aed, the tables now
in ``model/tables``.

The worst cases declare lock after 258 cycles and then lose it. At lock the logic drops from the
acquisition step (1/32 code a cycle) to the tracking step (1/1024 code), while the accumulator still sits
a few acquisition steps from its locked value (54.25 against about 54.15 codes at tt, N = 12, 74.94
against 75.10 at ss). The tracking step takes 64 to 170 cycles to walk that off, the signs stay
one-sided for two 64-cycle windows, and the detector reports a loss of lock at cycle 386. The
acquisition gain comes back, and the second lock at cycle 514 holds. The model mirrors
``txpll_lock_detect`` and ``txpll_integral`` here, so this is the logic's behaviour and not a fault of
the model. The lock detector now ignores one-sided windows for four lock windows after lock, as after a
coarse hop, and the model mirrors it (note "Control logic: failures met on the logic bench", section
"Lock lost right after lock"). On the same tables the lock time is then 0.863, 0.863 and 1.077 µs at tt,
ss and ff, and the loss after lock is gone.

The same loss of lock shows in the logic bench with these tables (``signoff sim signoff/txpll.toml logic
--corner tt`` on the tree of commit 4348a77, 1.99 CPU minutes). Its ``lock_ss`` case at N = 8 and its
``new_ratio`` case lose lock about 140 cycles after the first lock, and each then counts the wrong number
of feedback edges over its held window, which is four of its five failed checks. The fifth is ``lock_ff``
at N = 15, where the search leaves the fine code at 34, 30 codes from 64 against 29.3 allowed. With the
grace after lock and the start window widened by the bow of the band (same section of that note), the
bench passed every check on these tables (``signoff sim signoff/txpll.toml logic`` on commit 1914ae1,
2.15 CPU minutes).

The tt table of the run on the tree of commit 6355109 gave 2.57 µs (N = 15) with two such losses,
because its dither step was 1.42 MHz against a fine step of 3.84 MHz (note "Traps of the model's block
runs"). With the dither step set to the fine step, the same table gives 0.863 µs at that case.

Comparison with the transistors
-------------------------------

The loop bench's ten transistor cycles enter by the tracking entry from the settling run's state and
step the reference 30 ps later at the fourth edge (edge 3). The model fits the check's start frequency to
the three edges before the step (note "Model against the transistor step"). The model repeats this from the same ratio, codes,
pump code, accumulator, vctrl and first phase error. As in the logic, the pump and detector start on the
falling edge before edge 0, and the integral path steps on edge 0 with the flop's sign from before any
comparison. The delta-sigma starts from a zero residue, which is what the logic holds after loading a
whole code. A step down from a whole code therefore runs cycle 0 a whole code low, and the transistor
run shows the same (fine 52 with the dither off at tt, after 53 was loaded).

The band line misses the code run by a few MHz (11.5 MHz in the tt table of the loop run), so we move it to
pass through the code run's frequency (``f_4g8_hz`` at ``codes_4g8``, with the fraction as the dither's
density, ``Dco.mean_frequency``). A start accumulator below that code then starts slow, as it does on
transistors. Where the start state gives ``locked_accumulator``, the line passes through N f_ref at that
accumulator instead. The first feedback edge is placed by a short iteration until the model's first
phase error equals the transistor one. ``model_error_pct`` is the largest difference of the two phase
errors (fb less ref) over the edges from the step on, as a share of the step. The note "Model against
the transistor step" gives the figures and what is left of the difference.

Running it
----------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``signoff sim signoff/txpll.toml model --corner tt --out DIR``
     - block runs, the model's figures and the jitter estimate at one corner (bench ``model``)
   * - ``signoff sim signoff/txpll.toml loop --corner tt --out DIR``
     - block runs, the loop bench's runs and the model against the transistor step (bench ``loop``)
   * - ``make model-tables``
     - the ``model`` bench at tt, ss and ff, copying each corner's table to ``model/tables``
   * - ``python3 model/characterise.py --corner ss --out DIR``
     - the block runs alone, outside signoff, with the corner header built from the limits file
   * - ``python3 model/bench.py figures model/tables/ff.json``
     - the model's figures from a committed table, without block runs or noise runs
   * - ``python3 model/bench.py compare TABLE RESPONSE``
     - the model against a transistor response that the loop bench saved
