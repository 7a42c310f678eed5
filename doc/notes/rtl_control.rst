Control logic
=============

Design
------

``txpll_ctrl`` is the PLL's logic. It runs on the 300 MHz reference clock and contains the register
block (``txpll_regs``), the band search (``txpll_band_search``), the integral path
(``txpll_integral``, see its own note), lock detection (``txpll_lock_detect``), the feedback edge
counter (``txpll_edge_counter``) and the reference monitor (``txpll_ref_monitor``). Every output to
the DCO and divider comes straight from a flop, so the plates see no glitches, and the fine code and
dither leave the integral path's own register bank. ``pump_en``, ``pfd_rst``, ``probe_up`` and
``probe_dn`` are the exception: each is a falling-edge flop gated by the monitor's flag (see Reference
loss below).

Reset is asserted asynchronously by ``rst_n`` and released by a two-flop synchroniser, so the logic
leaves reset on the second rising edge after ``rst_n`` rises. In reset the pump is off, the divider
and the detector are held in reset, ``bias_fast`` is high, the ratio is 16 and the codes are at
mid-scale (range 0, coarse 16, fine 64).

The feedback is counted in its own clock domain by a 4-bit Gray counter, whose own reset is released
on ``fb``. The reference domain samples it through two flops and takes the difference of successive
samples as the number of feedback edges in that cycle. The sign from ``bb_flop`` (``early``, 1 when
the reference leads) is retimed on the falling edge of the reference.

Sequence
--------

After reset, ``start`` or a valid change of ratio, the logic runs the band search with the pump off.
Every decision counts feedback edges over M = 2^count_shift reference cycles (256 after reset). At
lock the feedback runs at the reference frequency, so the target of a count over k cycles is k,
whatever N is. The search goes through these steps:

1. Start-up wait of 64 cycles at the mid-scale codes, with the divider in reset.
2. Ranges from 0 up, each counted over M cycles at coarse 31 and fine 64. The first range whose
   count reaches M is kept, and when none does the search ends in ``cal_fail``. Trying the lowest
   range first keeps the highest frequency visited near the top of the first range that reaches
   the target.
3. Binary search for the largest coarse code c whose count at fine 64 is at most M (five counts).
4. Counts over 32M cycles at fine 64 of c and c + 1 (30 and 31 when c is 31). The code whose count
   is nearer 32M is kept, so the fine code starts near mid-scale, and the difference of the two
   counts gives the fine codes per coarse unit.
5. Band check over 8M cycles at fine 0 and at fine 127. With ``span`` the difference of the two
   counts, the band is accepted when the target 8M lies at least ``span/16`` inside both counts. If
   the top falls short the next coarse code up is checked, and if the bottom is too high the next
   code down. When that neighbour fails too, the search ends in ``cal_fail``.
6. Two quotients from one shared 8-bit restoring divider (one bit a cycle), each rounded: the start
   fine code and the codes per unit.
7. Wait, at the start fine code, until ``bias_fast`` has been low for ``BIAS_WAIT`` cycles (see below).
8. Pump probe at the start fine code: a count over 32M cycles with ``probe_dn`` high, then one over
   32M cycles with ``probe_up`` high, both with the pump at code 0 and its probe leg on. The UP count
   less the DN count is the probe count D.
9. The pump code from the same divider.

============================= =============================================================
Result                        Formula (counts as above)
============================= =============================================================
start fine code               127 (8M − count at fine 0) / span
fine codes per coarse unit    127 × difference / (4 span)
pump code                     (K 2^count_shift / 256) / D, clamped to 1 to 31
============================= =============================================================

While ``probe_dn`` is high the detector's reference input is held low, so DN stays high from the next
feedback edge and the pump's probe leg sinks about half a unit from R. While ``probe_up`` is high the
feedback input is held low instead, and the leg sources the same current. vctrl settles about 77 mV
below and then above vrest within a few ns, well inside the 32 cycles that every count waits before it
starts. D is then the varactor's frequency step between those two levels times 32M / (N f_ref), which is
0.83 to 0.98 of Kvp (Ip,up + Ip,dn) R 32M / (N f_ref) over the ranges and corners, where Ip is the probe
leg's current. With a pump code of K'/D (K' = K 2^count_shift / 256) the proportional gain Kvp Icp R / N
depends on none of Kvp, R or N but for that share and the rounding. The constant K sits in PUMP_K
(reset value 1750) and can be overwritten, and ``hold_icp`` replaces the result by the ICP register's
code. The design note "Pump probe of the band search" gives the probe leg, its levels and the
bandwidths that it gives.

The nearest code leaves the target within half a coarse spacing of fine 64. The spacing is the fine
span less the overlap of neighbouring bands, so with the specification's least overlap of 20 % a
unit is about 102 fine codes and the start code can lie 51 codes from 64. The acceptance margin of a
sixteenth of the span (8 codes) leaves room for that plus the count error, and the coarse hop sits
within a sixteenth of the rails (at most 7 or at least 120). A hop from fine 7 then lands near
109, short of the opposite threshold. With the older eighth of the span at both places a band that
overlaps its neighbours by 20 % could fail the check on both sides, and a hop could land straight
on the other threshold.

When the search ends the logic holds ``div_rst`` for two cycles, releases the divider on one
reference edge and sets ``pump_en`` and releases ``pfd_rst`` on the next, so the first feedback edge
follows a known reference edge. The integral path starts from the start fine code at the acquisition
gain.

``bias_fast`` bypasses the bias filters (8 kΩ into 200 pF and 16 kΩ into 100 pF at tt), which
settle over microseconds. A timer holds it high for ``BIAS_WAIT`` = 4096 reference cycles (13.7 µs)
after reset, a restart and every change of range, even once the pump runs, while the charging paths
fill the filter capacitors. A restart reloads the timer on the next edge and a range change on the
edge after it. When ``bias_fast`` falls, the ring steps by up to 1.6 % as the filters take over, and the
step decays through R6 with 1 to 2.3 µs. For the next ``BIAS_WAIT`` cycles the
search therefore counts nothing: every window is held at its start, and the one that the fall overlapped
runs again from its start afterwards. The search also waits before the probe (step 7) until this time
has passed, so the probe and the loop after it never see the step while it is large. The design note
"Loss of lock at the bias filter's handover" gives the runs.

The tracking entry enables the pump four cycles after its restart, so there the timer runs out while the
loop tracks. Without the timer the ring stops in the transistor loop (see the note on the bias filter at
the tracking entry). ``bias_fast`` leaves the same falling-edge flop as ``pump_en`` and ``pfd_rst``.

Tracking
--------

Lock is judged over windows of W = 2^lock_shift cycles (64 after reset). A window is balanced when
the early and late signs differ by at most W/4 and one-sided when they differ by at least 3W/4. Lock
is declared after two balanced windows in a row with the fine code off both rails throughout, and the
integral gain then drops to the tracking gain. Once locked, a whole window with the fine code on a
rail, or two one-sided windows in a row, is a loss of lock, which sets the sticky ``lol`` and returns
to the acquisition gain.

When the fine code comes within a sixteenth of the span of a rail (at most 7 or at least 120), the
coarse code steps one unit toward the rail and the fine code moves by the measured codes per unit the
other way, on the same edge. A second hop waits at least 32 cycles. The hop leaves a frequency error
of a code or two, and with a proportional path alone that holds the signs one-sided until the
integral path has removed it, which at the tracking gain takes longer than two windows. For four lock
windows after a hop we therefore run at the acquisition gain and do not count one-sided windows. A
coarse code at 0 or 31 cannot hop, so the fine code rails and lock is lost.

The loop must also lock within an acquisition time-out of 64 lock windows (4096 cycles after reset)
of running unlocked. A time-out counts as a loss of lock, so ``lol`` is set and, with ``auto_recal``,
the search runs again. That covers a loop that never locks, for example a tracking entry whose held
band cannot reach a new ratio. The tracking entry locks at the tracking gain and took 2432 cycles in
the logic bench, so the time-out must stay well above that.

With ``auto_recal`` set, a loss of lock restarts the search, at most three times. The fourth loss
ends in ``cal_fail``. ``cal_fail`` holds, with the pump off, until ``start`` or a DIV write of a
valid ratio that differs from the current one. A DIV write outside 8 to 16 is refused: the old ratio,
the loop and its lock carry on and ``err`` is set until the next valid DIV write or start.

With ``hold_band`` set, ``start`` skips the search. The codes are taken from BAND and FINE, and the
divider and pump are released as above, with the pump code from ICP and the integral path at the
tracking gain. The accumulator is preset to FINE plus FINE_FRAC/4096, so a code search that found
53.767 can be loaded as 53 and 3141 and the integral path does not have to walk off the lost
fraction. The codes per unit for hops come from FINE (0 turns hops off). A loss of lock with
``auto_recal`` leaves this mode through a normal search. A valid change of ratio acts as a start, so
with ``hold_band`` still set it enters tracking again at the new ratio.

Reference loss
--------------

The logic runs on the reference, so when the reference stops the whole of it stops with it, and the
integral path holds by itself. The detector does not. The divider keeps running on the DCO, every
feedback edge sets DN with no reference edge to clear it, and the pump pulls vctrl to its clip. Before
the monitor, the DCO fell 4.7 % and the first error on return was 1851 ps.

``txpll_ref_monitor`` therefore runs on ``fb``. The reference domain counts its own edges in a 3-bit
Gray code, which the feedback domain samples through two flops. After four feedback edges that see the
count stand still, the monitor raises ``missing``. That flag gates the pump and the detector directly
(``pump_en`` low, ``pfd_rst`` high, ``probe_up`` and ``probe_dn`` low), since the reference-domain
flops that normally drive them cannot move while the reference is stopped. A single toggle flop would
look frozen to a feedback clock at half the reference rate, which happened in the bench when two
feedback edges fell in every other cycle, so the count has three bits.

When the reference returns, the reference domain sees ``missing`` through two flops, sets the sticky
``ref_lost`` in STATUS, drops lock and enters a wait with the pump and detector held by its own
flops. Once those flops have turned the pump off it raises ``ref_ack``, and only then does the
monitor clear ``missing``, so the gates never see both inputs move together. The divider keeps
running through the wait, because the monitor needs ``fb`` to clear. The loop then resumes through
the usual divider reset and release, with the accumulator and the codes as they were, at the
acquisition gain (or the tracking gain after a tracking entry). A reference lost during a search
restarts the search, since its counts span the gap. A reference loss is not a loss of lock, so it
neither sets ``lol`` nor counts as a retry.

While the reference is stopped, the bias filters stay as they were and ``bias_fast`` stays low,
because the ring runs on and its bias is settled. The integral path can take up to two steps with a
stale sign on the two edges before the wait begins.

===================================== ============ ============ ============
Reference stopped in lock, tt, N = 16 10 cycles    100 cycles   1000 cycles
===================================== ============ ============ ============
pump held after (cycles)              7            7            7
first error after the return (ps)     −81.3        −97.9        −56.0
lock after the pump is back (cycles)  124          124          124
===================================== ============ ============ ============

Until the pump is held the detector still pulls vctrl to its clip, so the DCO runs up to 4.74 % low
for those cycles. The phase it loses does not matter, because the divider is released afresh.

Registers
---------

The port is synchronous to the reference. A write takes ``reg_address`` and ``reg_write_data`` on a
rising edge with ``reg_write`` high, and ``reg_read_data`` shows the addressed register one edge
later. Unused bits read 0.

======= ========== ===================================================================== ===========
Address Register   Bits                                                                  Reset
======= ========== ===================================================================== ===========
0       CTRL       0 start (self-clearing), 1 auto_recal, 2 hold_band, 3 hold_fine,      0
                   4 hold_icp, 5 pump_off
1       DIV        4:0 N, 8 to 16                                                        16
2       ICP        4:0 pump code for ``hold_icp`` and the tracking entry                 0
3       BAND       1:0 range, 6:2 coarse, for the tracking entry                         0, 16
4       FINE       6:0 fine code, 14:8 codes per coarse unit, for the tracking entry     64, 0
5       GAIN       3:0 acquisition shift, 7:4 tracking shift (step 2^-shift codes)       5, 10
6       WINDOW     3:0 count_shift (4 to 8), 7:4 lock_shift (3 to 8)                     8, 6
7       STATUS     0 lock, 1 lol, 2 cal_done, 3 cal_fail, 4 err, 5 fine_rail,            read only
                   6 searching, 7 ref_lost, 9:8 recalibrations so far, 10 ref_missing
8       BAND_RD    1:0 range, 6:2 coarse, 12:8 pump code                                 read only
9       FINE_RD    6:0 fine code, 14:8 codes per coarse unit                             read only
10      FINE_FRAC  11:0 fraction of the FINE code in 1/4096, for the tracking entry      0
                   and ``hold_fine``
11      PUMP_K     10:0 pump constant K of the search                                    1750
12      PROBE_RD   14:0 probe count D of the last search                                 read only
======= ========== ===================================================================== ===========

``ref_lost`` is sticky until ``start`` or a valid new ratio, and ``ref_missing`` is the monitor's
flag as the reference domain sees it. ``hold_fine`` loads FINE and FINE_FRAC into the integral path
every cycle and stops hops, so the dither carries the fraction. ``pump_off`` keeps the pump disabled
in the loop with the detector running, because the sign still feeds the integral path. The search's
probe runs whatever ``pump_off`` says. A WINDOW write that changes a window length restarts the
window that is running, in the search and in lock detection, because the count so far belongs to
the old length.

Ports
-----

================== ========= ======= =========================================================
Port               Direction Width   Function
================== ========= ======= =========================================================
``ref_clk``        input     1       reference clock, 300 MHz
``fb``             input     1       divider output, through the kit ``BUFx2`` at the divider
``early``          input     1       sign from the sampling flop, 1 when the reference leads
``rst_n``          input     1       reset, asserted low
``start``          input     1       start pin, synchronised, acts on its rising edge
``reg_*``          both      various register port
``dco_range``      output    2       current range
``coarse``         output    31      thermometer, code k has units 0 to k−1 on
``fine``           output    7       fine code
``dither``         output    1       delta-sigma bit, one fine step
``icp``            output    5       pump code
``pump_en``        output    1       pump enable
``probe_up``       output    1       search's probe with the pump's UP held, for the UP count
``probe_dn``       output    1       search's probe with the pump's DN held, for the DN count
``div_rst``        output    1       divider reset, active high
``pfd_rst``        output    1       detector reset, active high
``bias_fast``      output    1       bias filter bypass
``n``              output    5       divide ratio
================== ========= ======= =========================================================

Co-simulation wrapper
---------------------

``rtl/txpll_ctrl_cosim.sv`` gives ngspice's ``d_cosim`` one input vector and the outputs in two
ports, because ivlng passes each port as one 32-bit word. Together the two ports carry the outputs in
one order, so a deck lists 57 output nodes:

========== ===== ================================================================================
Port       Width Bits, first to last
========== ===== ================================================================================
``in``     5     ``ref``, ``fb``, ``early``, ``rst_n``, ``start``
``out_*``  57    ``range[1:0]``, ``coarse[30:0]``, ``fine[6:0]``, ``dither``, ``icp[4:0]``,
                 ``pump_en``, ``div_rst``, ``pfd_rst``, ``bias_fast``, ``n[4:0]``, ``probe_up``,
                 ``probe_dn``
========== ===== ================================================================================

The wrapper writes FINE_FRAC on the third rising edge after ``rst_n`` rises, and then DIV, ICP,
BAND, FINE, GAIN, WINDOW and CTRL on the fourth to tenth, from its parameters (``DIV``, ``ICP``,
``PUMP_CONSTANT``, ``BAND_RANGE``, ``BAND_COARSE``, ``FINE``, ``FINE_FRACTION``, ``CODES_PER_UNIT``,
``ACQ_SHIFT``, ``TRACK_SHIFT``, ``COUNT_SHIFT``, ``LOCK_SHIFT``, ``HOLD_BAND``, ``HOLD_ICP``,
``AUTO_RECAL``). FINE_FRAC goes first because the core leaves reset on the second edge and the later
edges are taken, and adding a write after them would move the release. With ``HOLD_BAND`` the CTRL
write also starts the tracking entry. ``BIAS_WAIT`` passes the bias timer's length to the core, and
``PUMP_CONSTANT`` is the core's reset value of PUMP_K, so it needs no write of its own and the
release stays where it was. The reset codes and ratio of the core are set to BAND, FINE and DIV, so from time zero the codes never change before the loop runs. Counting
rising edges of the reference from the first one after ``rst_n`` rises, ``div_rst`` falls on edge
13 and ``pump_en`` rises and ``pfd_rst`` falls on edge 14. The integral path takes its first step
on edge 15.

``benches/build_cosim.py`` compiles it::

    python3 benches/build_cosim.py RUNDIR --div 16 --band-range 1 --band-coarse 30 --fine 69 \
        --fine-fraction 3141 --icp 7 --track-shift 8

and a deck holds::

    Actrl [d_ref d_fb d_early d_rst_n d_start] [d_range1 d_range0 d_coarse30 ... d_coarse0
    + d_fine6 ... d_fine0 d_dither d_icp4 ... d_icp0 d_pump_en d_div_rst d_pfd_rst d_bias_fast
    + d_n4 ... d_n0 d_probe_up d_probe_dn] ctrl
    .model ctrl d_cosim simulation="ivlng" sim_args=["txpll_ctrl.vvp"] delay=10p

ivlng opens the .vvp relative to the working directory, so ngspice must be started in ``RUNDIR``,
where the script also writes ``.spiceinit``. The ``delay`` of ``d_cosim`` and of every bridge
defaults to 1 ns, a third of a reference period, so we set 10 ps on ``d_cosim``, 1 ps on the
``adc_bridge`` (threshold vdd/2) and 15 ps edges on the ``dac_bridge``.

``benches/cosim_smoke.sp`` (``make -f tb/Makefile.inc cosim-smoke``) checks the wrapper in ngspice
with kit inverters on the clock and the fine code. It reads the codes during reset, the divider
release and pump enable edges, and the fine code and dither of the 64 cycles after the entry, and
prints ``cosim_smoke: PASS`` only when all of them are right. The deck expects ``bias_fast`` to fall
with the pump enable, so the smoke target compiles the wrapper with ``--bias-wait 0``. The logic
bench checks the timer at its real length.

Verification
------------

``tb/logic.py`` is the ``logic`` command bench. It runs the reset test and then the cocotb cases, and
prints a line per case, ``failures`` (failed checks of all cases) and ``reset_unknowns``. It needs
Icarus and cocotb in ``build/venv`` and exits non-zero when either is missing, when a case stops on
an error or an unknown output, or when the reset test cannot run.

The reset test (``tb/txpll_ctrl_reset_tb.sv``) starts with every input unknown or floating, asserts
``rst_n`` with no clock, runs the clock in reset and then releases reset with the register port idle
while ``early`` and ``fb`` are still unknown. It checks all thirteen outputs at 209 points and prints
how many were ever unknown. ``tests/test_logic.py`` applies a patch that leaves the pump code out of
the reset and checks that the test then counts it.

The cases (``tests/cases/logic/*.toml``) run ``txpll_ctrl`` in Icarus through
``tb/txpll_ctrl_harness.sv`` with the loop model's ``Plant`` as the DCO, divider, detector, flop, pump
and filter, one reference cycle a step, from the corner's table in ``model/tables``. Every cycle the
bench reads the pins 100 ps before the falling edge, steps the plant, and drives the sign and that
cycle's feedback edges. It also reads ``pump_on``, ``pfd_hold``, ``probe_up_hold`` and
``probe_dn_hold``, the values that the falling-edge flops take next, and the reference monitor's flag,
which gates their outputs. The plant switches the pump, detector and probe at the middle of the cycle,
as the hardware does. Reading the pins alone would show
the plant the release a whole cycle late. Everything else comes through the pins. The bench drives
``rst_n``, ``start``, ``early``, ``fb`` and the register port, and it reads every status bit, the
codes per unit and the probe count through the read port. The port's address rests on STATUS, so the
status is at most a cycle old, and register reads and writes take their turn. The harness's reference
is a gated copy of a free-running bench clock, so a case can stop the reference while the feedback and
the plant run on.

In every cycle the bench also checks that the coarse bank is a thermometer code, that the pump is
enabled exactly one edge after the divider is released (the probe aside), that ``pfd_rst`` is the
inverse of ``pump_en``, that a probe runs only with the pump on at code 0 and the divider running,
one direction at a time and DN before UP,
that the probe, and the loop after it, start only once ``bias_fast`` has been low for ``BIAS_WAIT``
cycles, that ``bias_fast`` is never raised while the pump runs, and that the pump is off in ``cal_fail``. While ``pump_off`` is set these checks rest,
because the detector then runs with the pump off.

The plant takes about 120 µs a cycle in Python and a whole cycle about 0.2 ms, so a search over the
reset windows (about 46 000 cycles) takes some 10 s of CPU. To keep the bench within its budget
every case except ``lock_tt_full_windows`` sets count_shift to 6 (windows of 64, 512 and 2048
cycles). The lock cases also record the highest DCO frequency that any search visits, which the
divider must count with margin.

============================= =================================================================
Case                          What it checks
============================= =================================================================
``lock_tt``, ``lock_ss``,     at every N from 8 to 16, started from the pin at even N and from CTRL
``lock_ff``                   at odd N: the search ends in the lowest range whose top code reaches
                              the target (to one count) and visits none above it, the coarse code is
                              within one of the model's search where the range agrees, the band
                              reaches the target between fine 8 and 119, the start fine code is
                              within 8 codes of the table's and within the start window of 64, BAND_RD
                              matches the pins, the probe count is within 2.5 of the model DCO's
                              step between the probe's levels times 32M / (N f_ref) on the band
                              that the logic chose, the pump code is exactly the quotient of that
                              count and within one of the model's search on the same band, the codes
                              per unit within 20 %, lock comes within 3000 cycles, then 512 cycles in
                              lock with 512 ± 2 feedback edges
``lock_tt_overlap_20``        the same on the tt table with every band cut about its fine-64
                              frequency so that its least overlap with a neighbour is 20 %
``lock_tt_full_windows``      the same at N = 16 with the reset windows
``cal_fail_above_every_band`` target above every band: ``cal_fail`` with the pump off for 2000
                              cycles, the start pin searches and fails again, a refused ratio leaves it,
                              a valid new ratio clears it and the loop locks
``neighbour_tried``           target a third of the way to the next code up, chosen band narrowed to
                              a third of its fine span: the next code up is taken and the loop locks
``neighbour_fails``           band and neighbour narrowed to a tenth: ``cal_fail``
``recal_retry_limit``         a 6 % frequency step after each lock, ``auto_recal``: three
                              recalibrations with the count in STATUS, ``cal_fail`` at the fourth
                              loss, held with the pump off
``refused_ratio``             17, 7, 0 and 31 written in lock: ``err``, ratio kept, lock kept with
                              no search, then the same ratio again clears ``err`` and restarts
                              nothing
``new_ratio``                 N = 10 to 15 in lock: search restarts, lock at the new ratio
``tracking_entry``            codes held from the loads, no search, tracking gain from the start,
                              lock, then loss of lock leaves through a search that locks
``acquisition_timeout``       DCO held 10 % low whenever the loop runs, ``auto_recal``: each run ends
                              4096 cycles after its enable as a loss of lock, three retries, then
                              ``cal_fail`` held with the pump off
``held_band_unreachable``     tracking entry locked at N = 16, then N = 12 with the band held:
                              ``lol`` set by the time-out, lock low
``reference_stop_10``,        reference stopped for 10, 100 or 1000 cycles in lock at N = 16: pump
``_100``, ``_1000``           held within 8 cycles and throughout, codes held, ``ref_lost`` with lock
                              low after the return, pump back through a fresh release with the fine
                              code within 2 of its value before, first comparison within 300 ps,
                              lock within 3000 cycles and held for 512, no search and no ``lol``
``reference_stop_in_search``  reference stopped for 100 cycles, 3000 cycles into a search at N = 14:
                              ``ref_lost`` and a fresh search with the divider in reset, which
                              chooses codes that pass the lock cases' checks and locks
``registers``                 an ICP write leaves PUMP_K, a PUMP_K write leaves ICP and drops its
                              unused bits, ``hold_icp`` runs the loop at the override (pins and
                              BAND_RD), ``pump_off`` holds the pump off with the detector running and
                              the pump comes back when it clears, and a WINDOW write to 16-cycle
                              windows 150 cycles into a 256-cycle range window finishes the search
                              within 12000 cycles and locks, and the start pin in lock restarts the
                              search with nothing written
``drift_coarse_hop``          16 kHz a cycle of drift at tracking shift 6: one hop down, the fine
                              code moved by the codes per unit within 2, lock held throughout
``rail_held``                 plant held 10 % below and then above the target: hops to coarse 31
                              and 0, fine at the rail with no dither, ``lol`` set, and the fine
                              code never moves by more than the step plus one (the dither one more)
``fine_fraction``             FINE_FRAC written with its unused bits set reads back the 12 bits,
                              the tracking entry presets the accumulator to FINE plus FINE_FRAC
                              exactly and then moves one tracking step, ``hold_fine`` holds the
                              code with a dither density within 1/256 of the fraction, and the
                              dither after a second entry with ``hold_fine`` is exactly the
                              sequence of an empty residue, after another fraction has run
``bias_timer``                ``bias_fast`` first seen low exactly 4099 cycles after the restart
                              of a tracking entry that changes the range, 4098 after a restart in
                              lock and 4098 after the last range change of a search with windows
                              of 16 cycles, and high throughout, and that search's probe at least
                              4096 cycles after the fall
``handover_tt``,              search and lock with ``auto_recal`` at N = 8 and 16 on a plant whose
``_ss``, ``_ff``              ring steps by the corner's measured handover step when ``bias_fast``
                              falls and decays with R6 C4: lock within 900 cycles (3 µs) of the pump
                              enable, then held for 3000 cycles with no ``lol`` and no retry
============================= =================================================================

The start window allows what the search can leave. The nearer of two codes at fine 64 puts the
target within half a coarse spacing of fine 64, which is 127 (1 − overlap) / 2 codes with the least
overlap of the chosen band with its neighbours. One count at either end of the 8M-cycle check and one
of the 32M-cycle pair counts move the result by 127 (1/(8M) + 1/(32M)) / s codes, with s the band's
fine span as a share of the target, and rounding adds half a code. With the committed tables and
M = 64 that is 28 to 32 codes, and with the 20 % plant 56 to 57 codes, which the old rule (start
codes of 57 to 108) would miss at the top.

Results
-------

The logic bench (``python3 tb/logic.py``) on the RTL, tables and cases of commit 9aaeed0 gave
``failures = 0``, ``listed_misses = 0`` and ``reset_unknowns = 0`` over the 27 cases, in 9.86 CPU minutes.
These figures come from the RTL against the model's plant, so the DCO and pump figures in them are the
model's.

====================================== ========== ========== ========== ===========
Lock cases, N = 8 to 16                tt         ss         ff         tt, 20 %
====================================== ========== ========== ========== ===========
pump codes chosen                      11 to 8    16 to 10   9 to 6     10 to 8
probe counts over 2048 cycles          39 to 57   27 to 46   49 to 82   42 to 59
start fine codes                       41 to 80   37 to 84   42 to 84   26 to 109
start window about 64 (codes)          30 to 34   32 to 41   32 to 38   57 to 59
fine codes per coarse unit             46 to 54   45 to 65   50 to 61   90 to 107
search (cycles)                        15 560 to  15 560 to  15 560 to  15 560 to
                                       15 822     15 919     15 725     15 822
cycles from pump enable to lock        192 to 320 192 to 256 256 to 320 128 to 192
highest frequency visited (GHz)        5.627      5.341      5.535      5.624
====================================== ========== ========== ========== ===========

The highest frequency is the top coarse code of the range that the search keeps at N = 16, read at
fine 64. The divider must count 1.25 times it (7.03 GHz with the tt table). The search over the
reset windows (``lock_tt_full_windows``) took 45 935 cycles (153 µs) and chose range 2, coarse 27,
fine 70, pump code 8 from a probe count of 220. The handover cases locked 192 to 256 cycles after the
pump enable and held for 3000 cycles at every corner, with ``bias_fast`` low for 11 465 cycles before
the enable. On the RTL of commit 4fa9ea4, where ``bias_fast`` fell with the pump enable, the same cases
(with this bench) lost lock 384 cycles after the first lock at both ratios and every corner.

The case ``registers`` sets 8-cycle lock windows with its WINDOW write, and the bang-bang limit cycle of
the tracking loop runs 6 to 14 signs of one kind, so two balanced 8-cycle windows in a row come by
chance. It failed to lock within 3000 cycles after the shortened search on the tables of commit 40851fe
and stood as a listed miss. With the search of commit 6f11066 it locks, so it is an ordinary case again,
but a loop with 8-cycle lock windows may still take long to declare lock. ``registers_count_window``
makes the same WINDOW write with the lock window left at 64. The bench prints a listed case's failed
checks as MISS lines and counts them in ``listed_misses`` apart from ``failures``.

We also ran the bench on copies of the RTL with planted faults, outside the configuration, the start
pin copy at commit ec4e3d9, the hop patch at 9153be7 and the others at 12cfe87, whose RTL and bench
938d712 shares (about
0.4 CPU minute each). Each was caught:

============================================== ===================================== =============
Copy                                           Cases run                             Failed checks
============================================== ===================================== =============
start pin tied low                             ``registers``,                        2
                                               ``cal_fail_above_every_band``
lock and lol swapped in STATUS                 ``lock_tt``, ``recal_retry_limit``    10
BAND_RD fields scrambled                       ``lock_tt``                           9
all three together                             every case, before the start pin      55
                                               checks of ec4e3d9
``logic_fault_hop_direction.patch``            ``drift_coarse_hop``, ``rail_held``   12
============================================== ===================================== =============

