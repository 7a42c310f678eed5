DCO benches
===========

Three command benches judge the transistor DCO at every corner: ``dco_tune`` (band table, range ends,
overlap, Kvp and the sign of every control), ``dco_fine`` (fine-bank monotonicity under mismatch and the
phase kick of the 63 to 64 carry) and ``dco_push`` (pushing). Each includes the corner header, the leaf
netlists and ``spice/dco.sp``, drives ``bias_fast`` as the logic holds it in the state the bench stands for
(high in the band search, low in tracking and lock), and loads the DCO outputs with the real CML-to-CMOS
converter. In ``dco_tune`` and ``dco_fine`` the converter drives a
``clk_buf`` a side into 20 fF of clock wire, as in the PLL, which their runs at ff need. The DCO's instance
line is built from the port list of ``.subckt dco``, and the probed ring nodes from its ``ring_stage``
instances, so the benches follow the netlist as it changes.

Stepped runs
------------

A transient for every code would cost far too much, so one transient steps through a schedule of codes.
Each code is held for a settle time and then a measurement window, and the code bits step with 20 ps edges
at the start of a dwell (``benches/dco_steps.sp``, filled by ``dco_codes.py``). Every run starts from the
DC operating point of its first code, with the bias filters charged, and a 1 fC differential pulse sets
the ring going (see the note on the cold start). The first dwell settles for 1.2 ns, or 3.5 ns in range 0
(longer in ``dco_push``, see Pushing). The differential output of all five stages is written, and their
zero crossings are found by linear interpolation (cubic for the drift, see Drift). Rising and falling
crossings of each stage are ten kinds of edge. Each kind gives whole periods of its own, so unequal stage
delays do not bias the mean. Without mismatch the differential outputs have a 50 % duty cycle, and
``dco_tune`` and ``dco_push`` take the rising and falling edges of a stage together as half periods, which
needs a window of only 0.6 of a period (0.85 in ``dco_tune``, so that the drift fit gets two of them). A window without a whole period, periods that differ by more than
1 %, or a differential stage swing under 30 mV (a stopped ring) fails the run. The one exception is a
ring slower than the bench expects. A probe of ``dco_tune`` whose window holds no whole half period runs
again with windows of 1 ns, and a code of ``dco_push`` with windows of 2.4 ns (see the note "DCO benches
at the crossings"). A run that stops with a
time step too small is made again at half the step, twice at most.

The maximum time step is a 40th of the shortest period of the run, and never over 5 ps. A run whose shortest
measured period holds fewer than 36 steps fails, because its step came from a period estimate that was too
long. The probe runs at 6 ps, since it only sizes the other runs. The mismatch seeds of ``dco_fine`` run at
a 40th of the nominal period at fine 127, and a seed whose ring runs too fast for that step is run again at
a 40th of its own shortest period. At 40 points a cycle trap reads a frequency up to about 0.3 % low against
a 2 ps step. At tt the Kvp code (range 2, coarse 27, fine 52) read 4.7929 GHz in a static 12 ns run at 2 ps,
and in ``dco_tune`` 4.7888 GHz at 4 ps with the bare converter and 4.7813 GHz at 5 ps with the buffers. The
error is the same for neighbouring codes and drops out of overlaps and steps.

After a code step the period relaxes with a time constant of about 0.6 of a period, so settle times are
counted in periods. A dwell of the band sweep settles for 1.2 periods, which leaves about a tenth of a
one-unit step (0.25 % of frequency) in its reading. Because the sweep climbs at fine 0 and comes down at
fine 127, each band reads that much wider on both ends, and the overlaps read about 3 points high.
After a fine step of 32 codes or more the period rings for six to eight periods instead, so those dwells of
the Kvp run settle for 8 periods.

Band table and overlap
----------------------

``dco_tune`` first runs the slowest and fastest code of every range, one short run a range, and then two
transients per range. The lower half starts at the bottom code of the range, climbs coarse 0 to 15 at
fine 0 and comes back down at fine 127. The upper half starts at the top code, comes down coarse 31 to 16
at fine 127 and climbs back at fine 0. All but one step
are then a single coarse unit, and the lower half runs at the longer time step of its slower codes.
Windows, settle times and steps are sized from the range's end periods.

A band is the span from fine 0 to fine 127 at one range and coarse code. The overlap of two bands is the
frequency range they share, as a share of the larger of the two spans, so that each band overlaps its
neighbour by at least that share of its own span. Within a range the neighbours are coarse c and c + 1. At
a range change, the top band of a range is compared with the band of the next range that overlaps it most,
because the ranges overlap widely and the band table carries on from there. ``overlap_pct`` is the least
overlap of all those pairs.

The same bench counts ``raise_violations``: every coarse unit and range bit over the whole table, the fine
span of every band, and each fine bit, the dither bit and vctrl (vrest ± 20 mV) at the 4.8 GHz code. That
code is in the lowest range with a band that holds 4.8 GHz an eighth of a span from either end, the band
whose middle is nearest, and the fine code interpolated in period. Kvp is measured there. At the ss corner
the bench also runs the top codes of all ranges at −40 °C and the bottom codes at 125 °C with rscale and
cscale at 0.8, the two crossings of the specification's ranges that set the band ends.

Mismatch
--------

``dco_fine`` copies the DCO netlist for each of 20 fixed seeds. Every subcircuit instance inside the DCO
gets a copy of its subcircuit under a name of its own, and every BSIM-CMG device line in it gets
``delvtrand = 15 mV · z / sqrt(nfin)``, with z from a seeded normal draw in netlist order. nfin stays an
expression, so a bank cell's ``fins`` parameter sets the sigma of each copy. The converter has no mismatch.

The probe runs one range after another, from range 0, until a range reaches 5 % above 4.8 GHz. A short
nominal run at fine 127 and 63 then sets the time step of the seeds and the grid of the carry (below).
Every seed starts from its own DC operating point with ``bias_fast`` low. A seed that cannot be measured
is run again with every dwell 1.5 times as long, for a seed whose ring runs slower than the nominal one. A
seed holds the fine codes 127, 95, 96, 63, 64, 31, 32, 0, 16, 8, 4, 2, 1 and 0 near 4.8 GHz, each for 1.5
periods of settling, and 3 periods after a step of 16 codes or more. The two readings of code 0 give any
drift left in the ring, and it is taken out of every reading as a straight line in time. A binary bank can only reverse where a carry toggles its low
bits, and a step with k trailing ones is bit k less bits 0 to k − 1. These weights are taken in period,
which is close to linear in capacitance, from the single bits against code 0. The carries at 31, 63 and 95,
where the sum of the lower bits is too large to trust that way, are the measured adjacent pairs.
``reversals`` counts the steps, of 127 for each seed, that do not shorten the period.

The phase kick of the 63 to 64 carry is measured in the same run. For each kind of edge, the whole cycles
from its last edge before the step to its first edge after the settle are compared with the cycles
that the measured periods before and after give over the same time, and the kinds are averaged. From a
quarter period before the window of 63 to the end of the window of 64 the run holds at least 200 steps a
period. ngspice cannot change its maximum step within a run, so a source that drives only its own
resistor sets a breakpoint every 1/117 of the nominal period there. After a breakpoint ngspice restarts
with a tenth of the spacing, so it takes about four steps between two breakpoints, the longest 0.53 of
the spacing. The bench reads the longest step over the carry from the run and refuses a seed with fewer
than 200 steps in its shorter period there, which it runs again on a grid of its own. The seed with the
largest kick is run once more on a grid of half the spacing, and both kicks are printed.

Pushing
-------

``dco_push`` runs the lowest code (range 0, coarse 0, fine 0) and the highest code (range 3, coarse 31,
fine 127) at 0.99, 1 and 1.01 times the corner supply, with the code levels on the same supply. Each run
starts from its own DC operating point with ``bias_fast`` high, so each supply has its own bias, where the
filters of a ring in lock have settled (see the note on the cold start). It is measured over 1.2 ns, whose
two halves must agree within 0.02 %. The figure is the largest change, either side of nominal and at
either end, in percent of frequency for 1 % of supply.

After the pulse the period of the top code rings, with a cycle of about 0.85 ns at ss, and the bottom code
of range 0 relaxes while its swing builds up. The bench therefore settles the top code for 2.4 ns and the
bottom code for 4.5 ns, longer than the first dwells of the other benches. In one-off runs at ss (one
dwell, nominal supply) the drift over a 1.2 ns window of the top code read +21.6 ppm/ns from 1.2 ns,
+1.0 from 2.0 ns and −0.3 from 2.4 ns at 2.5 ps, and +34.7, +0.9 and −0.3 at 1.25 ps. The bottom code
read −14.5 ppm/ns from 3.3 ns, −8.4 from 3.7 ns and −1.9 from 4.5 ns at 5 ps. These runs come from a
driver of ``run_stepped`` on the tree of commit 6355109, read with the cubic crossings below.

Drift
-----

Every bench prints the ring's frequency drift over each of its windows, in ppm a ns, and its standard
error. A straight line is fitted to the period readings against their middle times, where a reading is
a whole period of one crossing kind, and all kinds share the line. A window with fewer than two whole
periods uses the half periods of a ring without mismatch instead, and a window with fewer than two
readings fails the run. ``drift_ppm_per_ns`` is the largest drift in size over all windows of the bench,
with ``drift_window_ns`` its window and ``longest_window_ns`` the longest window of the bench.
``dco_push`` also prints ``drift_error_ppm_per_ns``, the largest standard error of its windows.

The drift takes its crossings from the cubic through the two samples on either side of each crossing. A
straight line between two samples misplaces a crossing by an amount that depends on where the samples fall
on the cycle. In the pushing runs of commit 6355109 at ff (top code, 2.5 ps, 42 steps a period) that
scattered the periods by about ±30 fs (300 ppm) in a pattern that repeats every three cycles, and the
three 1.2 ns windows read −15.5 to +20.3 ppm/ns with errors of 52 to 56 ppm/ns. The cubic leaves about 1
fs, and the same three runs read −6.4 to −3.2 ppm/ns with errors of about 3. Periods and kicks still come
from the straight line, since a mean over a whole window averages the scatter out.

A ring that is measured in the state it means should move by less than a tenth of one fine step over a
window. The smallest fine step of the tuning runs in the CPU table below is 577.1 ppm (ss, the 4.8 GHz
band, against 757 at tt and 1026.7 at ff), so over the 1.2 ns windows of ``dco_push`` the drift must stay
under 48.1 ppm/ns. The pushing runs of the same table read, in ppm/ns:

======  =========  ===============  ==========================================
Corner  Drift      Largest error    Window of the largest drift
======  =========  ===============  ==========================================
tt      1.24       0.79             bottom code, 1.01 of the supply
ss      1.87       0.27             bottom code, nominal supply
ff      3.32       3.04             top code, 0.99 of the supply
======  =========  ===============  ==========================================

The windows of ``dco_tune`` (under one period) and ``dco_fine`` (0.6 ns in the probes, 1.4 periods in the
seeds) hold only a handful of readings, and their period is still relaxing from the code step, by up to a
tenth of a coarse unit. Their figures (tuning 23 714, 10 759 and 47 264 ppm/ns, fine 7505, 5201 and 1398
ppm/ns at tt, ss and ff) show that relaxation and cannot show the bound.

CPU time
--------

ngspice spends about 7 ms of CPU time a step on the DCO deck, and it runs at its maximum step nearly all
the time, so the CPU time of a run is its simulated time over its step. The carry grid is the exception.
It costs about four steps a spacing, which doubles a seed run (0.25 to about 0.45 CPU minutes at tt).
The table gives the CPU minutes that the benches print (``cpu_min``), from
``signoff sim signoff/txpll.toml BENCH --corner C`` at commit 1a36f8f, three at a time on this machine
beside other runs.

=============  =====  =====  =====
Bench          tt     ss     ff
=============  =====  =====  =====
``dco_tune``   4.45   4.68   4.98
``dco_fine``   9.28   8.05   13.27
``dco_push``   0.78   0.61   1.12
=============  =====  =====  =====

At ff the fine bench runs 5 of its 20 seeds again (1, 10, 13, 17 and 20), whose shortest periods are 9 to
23 % under the nominal one at fine 127, too short for the nominal step or carry grid. Eleven of its seed
runs also need an operating-point sweep. With the sweep of ``range0`` first, which fails there after about
0.5 CPU minutes, the same bench took 17.97 CPU minutes at commit 9426835, and the tuning bench 5.93 (ss)
and 6.26 (ff), with the same figures.
