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
the ring going (see the note on the cold start). The first dwell settles for 1.2 ns, or 3.5 ns in range 0.
The differential output of all five stages is written, and their zero crossings are found by linear
interpolation. Rising and falling
crossings of each stage are ten kinds of edge. Each kind gives whole periods of its own, so unequal stage
delays do not bias the mean. Without mismatch the differential outputs have a 50 % duty cycle, and
``dco_tune`` and ``dco_push`` take the rising and falling edges of a stage together as half periods, which
needs a window of only 0.6 of a period (0.85 in ``dco_tune``, so that the drift fit gets two of them). A window without a whole period, periods that differ by more than
1 %, or a differential stage swing under 30 mV (a stopped ring) fails the run. A run that stops with a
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
starts from its own DC operating point with ``bias_fast`` low, so each supply has its own settled bias,
and is measured over 1.2 ns, whose two halves must agree within 0.02 %. The figure is the largest change,
either side of nominal and at either end, in percent of frequency for 1 % of supply.

Drift
-----

Every bench prints the ring's frequency drift over each of its windows, in ppm a ns, and its standard
error. A straight line is fitted to the period readings against their middle times, where a reading is
a whole period of one crossing kind, and all kinds share the line. A window with fewer than two whole
periods uses the half periods of a ring without mismatch instead, and a window with fewer than two
readings fails the run. ``drift_ppm_per_ns`` is the largest drift in size over all windows of the bench,
with ``drift_window_ns`` its window and ``longest_window_ns`` the longest window of the bench.

The error depends on the window. Over the 1.2 ns windows of ``dco_push`` it is about 15 ppm/ns, but a
window of under one period, as in ``dco_tune``, gives only a handful of readings over a fraction of a
period, and its error is several hundred to a few thousand ppm/ns. In those windows the period is also
still relaxing from the code step, by up to a tenth of a coarse unit, which the drift shows.

A ring that is measured in the state it means should move by less than a tenth of one fine step over a
window. The smallest fine step from the tuning bench's runs is 577.1 ppm (ss, the 4.8 GHz band, against 757
ppm at tt), and the longest windows are 0.657 ns in ``dco_tune`` (range 0 at tt), 0.6 ns in ``dco_fine``
(its probes) and 1.2 ns in ``dco_push``. That gives bounds of 87.8, 96.2 and 48.1 ppm/ns. The pushing bench
meets its bound at tt (17.8) and ss (25.5), and at ff reads 88.5 ppm/ns with an error of 48.8 at its highest
code. The tuning bench reads 24 604 (tt) and 11 053 ppm/ns (ss), and the fine bench 7484 (tt) and 3853
ppm/ns (ff), in windows of under one period whose error alone is about 1000 ppm/ns, so their windows cannot
show that bound.

CPU time
--------

ngspice spends about 7 ms of CPU time a step on the DCO deck, and it runs at its maximum step nearly all
the time, so the CPU time of a run is its simulated time over its step. The carry grid is the exception.
It costs about four steps a spacing, which doubles a seed run (0.25 to about 0.45 CPU minutes at tt).
The table gives the CPU minutes that the benches print (``cpu_min``), from
``signoff sim signoff/txpll.toml BENCH --corner C`` at commit 30438de on the bias of merge commit 7dcd70a,
on this machine with four other designers' runs beside it. The clean-clone sign-off run of commit 6804c85
on the same machine took 8.7, 9.4 and 8.2 minutes for ``dco_tune``, 10.6, 9.5 and 16.0 for ``dco_fine``
and 1.9, 1.7 and 2.9 for ``dco_push``.

=============  =====  =====  =====
Bench          tt     ss     ff
=============  =====  =====  =====
``dco_tune``   4.45   6.02   @TF@
``dco_fine``   9.71          17.80
``dco_push``   0.68   0.45   1.02
=============  =====  =====  =====

The fine bench was not run at ss on this bias. At ff it spends its extra time on 13 seeds whose operating
point needs a sweep (0.08 CPU minutes each) and on 5 seeds that run too fast for the nominal step or grid
and are run again.
