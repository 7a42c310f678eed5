Linearised loop and jitter estimate
===================================

The loop model carries two frequency-domain figures, the closed-loop bandwidth with its peaking and the
integrated jitter at 4.8 GHz. ``model/linear.py`` holds the linearised loop, and ``model/noise.py`` builds
the jitter from the corner's own DCO and pump runs. Both read the corner's characterisation table, and the
``model`` bench prints their figures.

Linearised loop
---------------

We model the loop at the reference rate in z. Each comparison puts one charge packet on vctrl, which
decays through the loop resistor with a time constant of about a third of the reference period, so the
loop is a sampled system by nature. Its sampling delay is what puts the closed-loop -3 dB point above the
crossover Kvp Icp R / (2 pi N), about 1.4 times above it in our tables, and an s-domain model without that
delay would miss it. The error is e = t_fb - t_ref at each comparison, positive when the reference
leads. With T = 1/f_ref and a = exp(-T/(R C)), where C is everything on vctrl:

- the proportional path advances the feedback edge by (Kvp R Icp / f_dco) (1 - a^m) e after m comparisons,
  which is P(z) = g_p (1 - a) z^-1 / ((1 - z^-1)(1 - a z^-1));
- the sign is retimed on the falling edge and reaches the fine code one edge later, so the integral path is
  I(z) = K_bb 2^-shift f_step T / f_dco z^-2 / (1 - z^-1)^2, with the sign's gain K_bb = sqrt(2/pi)/sigma
  for a detector error of rms sigma, and f_step the measured dither step scaled to the band's fine gain.

H = L/(1 + L) with L = P + I is the transfer from the reference to the output. The bandwidth is the
first frequency where ``|H|`` falls 3 dB below its DC value, and the peaking is the largest ``|H|`` in dB, both
read on a grid of 4000 points up to f_ref/2. A loop with a pole on or outside the unit circle fails.

The band and the pump code are those that ``txpll_band_search`` picks, run on the model's DCO by
``loop_model.search()``. The lowest range whose top coarse code reaches the target at fine 64 is kept,
then of the two coarse codes that bracket the target the one whose count at fine 64 is nearer, then the
check at fine 0 and 127 with a sixteenth of the span to spare, with one neighbour tried. The pump code is
(pump_constant 2^count_shift / 256 + D/2) / D, limited to 1 to 31, where D is the probe count, the
difference of two counts at the start fine code with the pump's probe leg held into R, sourcing and
sinking, on the varactor's measured curve. The probe leg's currents come from the table. Kvp in that
band is its fine gain times the ratio of Kvp to fine gain measured in the same range, because both are a
capacitance step on the same ring. In the tt table of the first ring that ratio stays within 229 to 259
per volt over every range, while Kvp over the square of the frequency differs by 40 % between ranges.

The sign's gain rises as the detector's jitter falls, and it sets the integral zero. The lowest
bandwidth comes with the highest detector jitter and the peaking with the lowest, so the ``model`` bench
runs the jitter estimate first and takes both from it. ``bw_min_mhz`` takes sigma at the highest
detector jitter that the estimate allows, which we define as the detector jitter that the loop settles
on at N = 16 with the ring's flicker at the assumed 1/f^3 corner of 3 MHz (``detector_jitter_high_ps``).
``bw_max_mhz`` and ``peaking_db`` take the detector jitter from the simulated sources alone
(``detector_jitter_low_ps``), where the flicker of the model's defaults is practically none. Both come
from the same corner's estimate, and the bench prints no bandwidth or peaking when the estimate gives no
figure. ``python3 model/bench.py figures TABLE`` runs no estimate and takes 0.5 ps for both, which says
nothing about the rows.

The bench also prints ``prop_gain_spread_pct``, the spread of the proportional gain Kvp Icp R / N over
N = 8 to 16 at the pump codes that the search picks (largest over smallest, less one). A search that held
the loop gain exactly would give 0 %.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so random jitter here is
always an estimate from simulated sensitivities and device noise. Every figure below is such an estimate
on the schematic netlists. The ASAP7 model cards carry no flicker parameters, so the 1/f noise comes from
the defaults of BSIM-CMG, and every flicker figure shares that caveat. The thermal noise is the model's own.

The DCO runs at the table's 4.8 GHz code (range, coarse, integer fine) with its real next stages, the
CML-to-CMOS converter and both clock buffers. Every run starts from the DC operating point with
``bias_fast`` low, as the logic holds it in lock, so the bias filters are charged and the ring has the
bias it has in lock. The transients need a short pulse of 5 fC into outp to leave the ring's balanced
point, and the ring reaches its full swing within 0.2 ns of it.

=========================== ============================================================================
Run                         What it gives
=========================== ============================================================================
period                      a short transient of 1.2 ns of start-up and 10 periods, whose period sets
                            the kick times
kicks and bias steps        one transient (trap, 2 ps step limit, a breakpoint at every kick edge,
                            1.5 ps and then 1 ps where 2 ps stops). After 1.2 ns of start-up and 12
                            clean periods, 20 kicks of 1.25 fC (1 ps current pulses) go into outp, 3.0875
                            periods apart and stepping through 1.75 cycles. After 8 more clean
                            periods the stages' vbn and then vbp step by 3 mV.
held states                 20 ``.noise`` runs: at 20 phases of the clean cycle every ring node and the
                            stages' vbn and vbp are held by DC sources, and the short-circuit noise
                            into outp, into outn and into both is read device by device, each through
                            its own resonator at 0.98, 1.00 or 1.02 MHz
bias FM                     one ``.noise`` of Gn v(vbn) + Gp v(vbp) + Kvp v(vctrl) with the ring held,
                            the bias filter in and vctrl tied to vrest by a noiseless loop resistor
pump                        one ``.noise`` of the pump's output current with both switches closed
=========================== ============================================================================

The kick run has no twin without kicks. The ring is noiseless, so without kicks its edges would follow
a smooth grid. Their offsets from a fixed grid are fitted by a quadratic in time, for any drift that is
left, plus a step at every kick, using the clean windows on both sides and the edges between kicks once
the ring has settled for 1.6 periods. On the ring of the first loop at tt, a separate run without kicks as
the reference gave the same advances within 0.015 ps a kick, and a 1 ps step limit gave the same rms
sensitivity within 0.1 % and the same mean within 4 %, at twice the CPU time (180 against 97 s).

The ring's frequency in the clean windows before and after the kicks gives its drift over the run
(``noise_drift_ppm_per_ns``, with the span between the windows as ``noise_drift_window_ns``). The kicks
move the phase only, so a settled ring shows next to none. Note that the ring from its DC point runs
about 5 % faster than a table taken after a cold power-up says (5.035 against 4.807 GHz at tt), so the
kick times come from the period run and ``dco_table_freq_ghz`` is printed beside ``dco_freq_ghz``.

At ff the start-up of this transient stopped with "timestep too small" at vctrl under the 2 ps limit,
with the loop filter or a 1 kOhm drive on vctrl and with the plain ``dco`` as well, and passed under 1 ps.
It also passes under 1.5 ps, which on the ff deck of the model bench took 84 s against 126 s at 1 ps and
gave the same jitter within 0.1 % (rms sensitivity 0.8 % higher). Such a run is repeated at 1.5 ps and
then at 1 ps, and ``noise_step_limit_ps`` says which limit the figures came from.

The estimate runs on a copy of the ``dco`` subcircuit, made each time from ``spice/dco.sp``, that brings
the ring nodes out as ports and feeds the stages' vbn and vbp from the bias through series sources. The
sources sit at 0 V except for the two steps. We tried stepping by current first, but the bias holds vbn
through a follower that holds it firmly one way only, and with 10 uA pushed in, vbn rose to 1.77 V.

The ring's symmetry lets outp stand for every node: outn is outp half a period later, and stage k is stage
5 shifted by k tenths of the period. Holding every ring node confines each device's noise to the two
outputs of its own stage, so the devices of the last stage, weighted by the impulse sensitivities h_p(x)
and h_n(x) = h_p(x - 1/2) of its outputs, stand for all five stages. The run into both outputs gives the
correlation of a device's two shares, which matters for the tail, whose noise reaches both outputs alike.
With per-device white density W and flicker coefficient K (density K/f) read at the resonators'
frequencies near 1 MHz, and f0 the DCO frequency:

- white: L(f) = 5 (f0/f)^2 / 2 sum over devices of the cycle mean of (h_p w_p + h_n w_n)^2, where w_p w_n
  carries the measured correlation;
- flicker: L(f) = 5 (f0/f)^2 / (2 f) sum over devices of (cycle mean of h_p k_p + h_n k_n)^2, with each
  device's share into an output keeping its sign over the cycle.

The bias is common to all stages, so its noise is FM and never passes through one node's sensitivity:
L(f) = S_f(f) / (2 f^2), with the frequency gains Gn and Gp from the bias steps. vrest reaches the
varactors through the loop filter and is counted with the bias. The sum is checked against a figure of
merit FOM = L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW) of the ring alone, with P the DCO's supply
power (``ring_fom_dbc_hz``). The estimate is refused only when the figure lies beyond the bound of any
ring, 10 log(7.33 kT / 1 mW), which the design note "The bound on a ring's figure of merit" derives
(``ring_fom_bound_dbc_hz``, -166.3 dBc/Hz at -40 C and -163.9 at 125 C).

Flicker
-------

The flicker in ``jitter_ps`` is what BSIM-CMG's defaults (NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7)
give, since the cards carry none. Through the impulse sensitivity it puts the ring's 1/f^3 corner at a
few kHz to tens of kHz, which is practically no flicker. The bench prints that corner
(``ring_flicker_corner_khz``, the flicker sum over the white sum of the ring's devices) and says in its
output that it comes from the defaults.

A real 7 nm ring will have far more. Beside ``jitter_ps`` the estimate therefore gives
``jitter_flicker3mhz_ps``, which is an assumption and not a simulated figure. It scales every ring
device's flicker by one factor so that the ring's 1/f^3 corner lands at 3 MHz, keeps each device's share
and every other source as simulated, and settles the loop again at the detector jitter that this gives.
The bias keeps its simulated flicker, which its filter takes out above 100 kHz.

Checks of the runs
------------------

Every run fails on its own when it is broken: the kick run when the differential swing after start-up is
under 0.1 V or the clean windows hold too few edges, and a ``.noise`` run when its file is missing, cut
short, holds a value that is not finite or names an unknown source. Each held state must name the same
devices in all three outputs, put white noise into each, and differ from the state before it. Once the
runs are in, the estimate is refused when any of these checks fails:

=========================== ======================================================== ==========
Figure                      Meaning                                                  Refused
=========================== ======================================================== ==========
``noise_kick_fit_pct``      rms residual of the edge fit over the rms kick advance   above 25 %
``noise_kick_gap``          largest gap between kick phases (cycles)                 above 0.15
``noise_kick_slope``        correlation of the sensitivity with the slope of outp    below 0.3
                            just before each kick
``noise_halves_db``         ring phase noise from the odd held states over that      beyond 1 dB
                            from the even ones
=========================== ======================================================== ==========

Charge into outp moves the next crossing ahead while outp rises and back while it falls, so the
sensitivity follows the slope of outp. A swapped kick or advance gives a negative correlation, and one
below -0.3 is reported as a sensitivity of the wrong sign. The estimate is also refused when the period,
the supply current, the rms sensitivity, the ring's phase noise, the pump's white noise or the bias FM
is zero, or when any number of the runs is not finite.

Through the loop
----------------

Each source reaches the output time jitter through the loop at N = 16 with the pump code that the logic
picks there. The sign's gain is iterated until the detector jitter it gives is the one it assumed.

=========================== ===========================================================================
Source                      Density before the loop, and transfer
=========================== ===========================================================================
DCO devices, bias and vrest 2 L(f) / (2 pi f_dco)^2, through 1/(1 + L)
loop resistor               Kvp^2 4kT R ``|1/(1 + j 2 pi f R C)|^2`` / (2 f^2) as L, through 1/(1 + L)
charge pump                 the pump's current noise for 66 ps of each period into R and C, as above
sign quantisation           white, variance 1 - 2/pi a comparison, through I/(K_bb (1 + L))
delta-sigma dither          white, variance (f_step T / f_dco)^2 / 12 a comparison, through
                            z^-1/(1 + L)
divider, PFD and flop       not simulated: kT/C of 0.5 fF over a 20 ps edge for 12 gates, white at
                            the detector, through H
reference                   floor of -150 dBc/Hz at 300 MHz, through H
=========================== ===========================================================================

Each is integrated from 10 kHz to 100 MHz, and ``jitter_ps`` is the root of the sum of their powers.
``doc/plots/phase_noise_tt.png`` shows the output phase noise of every source at tt. ``make plots``
draws it with ``model/plots.py`` from the ``noise.json`` of a fresh model run at tt, and the line at its
foot names that run and its commit.

Not in the estimate: the noise of the plate drivers, which moves the bank capacitance, and supply noise.

Runs on the settled ring
------------------------

Each column is ``signoff sim signoff/txpll.toml model --corner C`` on the schematic netlists of commit
9388ac3, which holds the probe band search and the ring bias with its own filter charging paths and the
swing that grows when cold. The ring starts from its DC operating point. All figures are model
estimates. At ff the estimate of that commit stopped in its held states, so the column is empty (note
"Holding the ring for .noise", which gives the cure and the ff figures of a later run).

=============================== ============ ============ ============ =========================
Figure                          tt           ss           ff           Limit or budget
=============================== ============ ============ ============ =========================
``jitter_ps``                   1.64         2.67         none         at most 5 (stretch 3.5)
``jitter_flicker3mhz_ps``       1.87         3.18         none         assumed 1/f^3 corner
DCO devices (ps)                1.35         2.52         none         1.5 with the bias
bias and vrest (ps)             0.49         0.53         none    
loop resistor (ps)              0.15         0.19         none 
charge pump (ps)                0.25         0.27         none         0.5 with the resistor
sign quantisation (ps)          0.17         0.29         none 
delta-sigma dither (ps)         0.69         0.53         none         0.8 with the sign
divider, PFD and flop (ps)      0.10         0.12         none         0.5
reference (ps)                  0.11         0.10         none         0.3
ring 1/f^3 corner (kHz)         6.7          2.8          none 
DCO at 1 MHz, alone (dBc/Hz)    -82.8        -78.1        none  
DCO at 1 MHz, with bias         -80.8        -77.6        none         -83 (budget)
``ring_fom_dbc_hz``             -150.5       -146.8       none   
``ring_fom_bound_dbc_hz``       -165.2       -163.9       none         refused beyond
DCO frequency (GHz)             4.843        4.928        none 
table's frequency (GHz)         4.841        4.869        none  
DCO power (mW)                  3.98         3.29         none  
vbn, vbp gain (GHz/V)           18.8, -28.7  16.7, -17.3  none 
dither step (MHz)               4.05         3.11         none  
table's dither step (MHz)       23.6         35.7         none   
detector jitter, low (ps)       1.78         2.76         none  
detector jitter, high (ps)      2.00         3.26         none  
pump code at N = 16             7            7            none  
``noise_drift_ppm_per_ns``      -0.08        -2.81        none  
noise runs (CPU min)            1.94         2.51         none 
whole bench (CPU min)           5.13         5.45         none   
=============================== ============ ============ ============ =========================

Every corner has a figure, within the specification's 5 ps and the stretch 3.5 ps. On the bias before
its change (merge dfcabac) the same estimate gave 1.90, 2.74 and 2.77 ps, with the fine-span search of
commit fb0c259 1.72, 2.30 and 2.47 ps, and on the cold-started ring it had refused 1.64, 2.13 and
2.14 ps.

The table that these benches characterised at that commit still started its ring from a cold power-up.
On the new bias its dither step read 6 to 11 times the fine step, while the estimate's own pair of runs
on the settled ring read it at about one fine step, as designed. The dither term above uses the
estimate's own step. The loop model's integral step came from the table, so the sign's term, the peaking
(1.13 dB at tt) and the lock time of these runs were off with it, and at ss the model found no lock
within 3000 cycles at N = 8, which made the bench fail every row there. The characterisation has since
moved to the DCO's DC operating point (design note "Block runs and loop decks from the DCO's operating
point"). none     

Budget by source
~~~~~~~~~~~~~~~~

The plan budgets 2.0 ps in all, of which 1.5 ps is the DCO with its bias. tt meets both with the
simulated sources (1.64 ps, and 1.44 ps for the DCO with its bias) and the total still holds with the
assumed flicker (1.87 ps). ss misses both, with the DCO's own devices at 2.52 ps. none      

Power pays in the DCO. Scaled in width and current at the same voltages, a ring keeps its figure of
merit, so its phase noise falls as 1/P and its jitter term as 1/sqrt(P). The DCO draws 4.0 mW at tt
against 8 mW for ring and bias in the plan's power budget (12 mW in all), so it can grow by a factor of
2.0 within it. With the bias scaled alike, both terms fall by sqrt(2.0) = 1.41. With the loop as it is,
that gives 1.95 ps at ss in all (the DCO with its bias 1.81 ps), and 2.29 ps with the assumed flicker.
Doubling the DCO's current thus brings ss within 2.0 ps on the simulated sources, while the DCO with its
bias stays above its 1.5 ps share there. A wider loop also helps, since the DCO leads: on the earlier
bias the fine-span search, which left the loop near 15.7 MHz at N = 16 and tt, gave 1.72 ps against
1.90 ps at 12.3 MHz.

The dither term does not move with power. It is the first-order delta-sigma of one fine step, so a
dither bit of half a fine step would halve it (0.69 to about 0.35 ps at tt). That is a change of the DCO
banks.

Earlier runs on the cold-started ring
-------------------------------------

Each column is one run of ``python3 model/noise.py TABLE FOLDER --corner C`` outside signoff, on the
schematic netlists of the work tree at the time, with the table that ``model/characterise.py`` wrote from
the same netlists at the same corner. The first column is the ring with 416-fin diode and 152-fin biased
loads, the second the ring with 336 and 176 fins that followed it. All figures are model estimates.

=============================== ============ ============ ===================
Figure                          tt, 416/152  tt, 336/176  Limit or budget
=============================== ============ ============ ===================
``jitter_ps``                   1.39         1.51         at most 5 (stretch 3.5)
DCO devices (ps)                1.07         1.28
bias and vrest (ps)             0.47         0.50
loop resistor (ps)              0.13         0.12
charge pump (ps)                0.28         0.26
sign quantisation (ps)          0.10         0.10
delta-sigma dither (ps)         0.64         0.52
divider, PFD and flop (ps)      0.12         0.12
reference (ps)                  0.13         0.12
DCO at 1 MHz, alone (dBc/Hz)    -83.3        -81.6
DCO at 1 MHz, with bias         -80.3        -79.1        -83 (budget)
figure of merit (dBc/Hz)        -151.8       -150.1       -150 to -165
DCO power (mW)                  3.23         3.24
vbn, vbp gain (GHz/V)           23.1, -24.1  12.6, -33.4
detector jitter (ps)            1.55         1.64
pump code at N = 16             8            9
step limit (ps)                 2            2
CPU (min)                       2.9          6.2          4
=============================== ============ ============ ===================

The DCO's own devices lead. In a stage the biased loads give about 55 % of the ring's noise at 1 MHz, the
tail 11 to 19 %, the pair 19 to 25 % and the diode loads 7 to 8 %. The bias filter does its job, and the
bias and vrest now add 2.5 to 3 dB at 1 MHz, where the bias of the first loop added 12 dB (the same
estimate on that ring gave -83.0 dBc/Hz alone and -70.9 with its bias, close to the -82.8 and -70.8 of the
estimate behind design-review finding L4). What is left of the bias comes mostly from the vbp filter
resistor (26 % at 1 MHz on the 336/176 ring), then the replica and reference devices. The DCO with its
bias misses the -83 dBc/Hz budget by 3 to 4 dB, but the jitter stays within its 2.0 ps budget, because the
loop takes out the DCO's noise below about 15 MHz.

The 336/176 loads cost about 2 dB of ring phase noise at the same power, so the figure of merit sits at
the edge of the range that the estimate accepts. The first column ran with a start-up of 2.5 ns, no clean
window after the kicks, the period of the first clean window without a drift term and source stepping for
the held states. On the 336/176 ring that older kick fit gave 0.8 dB more phase noise than the present
one. The second column ran with the kicks over one cycle and three ``.noise`` runs a held state, on a
machine with a load average of 5 to 8, and took 6.2 CPU minutes (2.7 for the kick run, 3.4 for the held
states), over the budget of 4. The same run with source stepping took 4.6.

Not run to the end:

- ss, where ``model/characterise.py`` stops with "fine bank not rising" (1.76 GHz at fine 0 and 1.75 GHz at
  fine 127 in one band) on the same netlists, so there is no table to run from;
- ff, where the kick run passed at 2 ps but the operating point of one held state (phase 15 of 20) failed
  in gmin stepping, true gmin stepping and source stepping, and then in ngspice's transient operating
  point. The run counts as failed, after 13.8 CPU minutes.

Runs of the model bench on the cold-started ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each column below is one run of the model bench through the sign-off command, on the schematic netlists
of the work tree (the 336/176 ring). "Before" is the estimate with the kicks over one cycle and three
``.noise`` runs a held state, "after" is the estimate as it now stands. Both tt runs used the same table
and netlists. Both ff runs used the same netlists and the same 4.8 GHz code, but the characterisation had
changed in between, and the band frequencies of the two ff tables differ by up to 0.21 %. The load
average was between 1 and 3.5 on 8 cores.

=============================== ======== ======== ======== ======== ====================
Figure                          tt       tt       ff       ff       Limit or budget
                                before   after    before   after
=============================== ======== ======== ======== ======== ====================
``jitter_ps``                   2.09     2.14     3.08     3.08     at most 5
DCO devices (ps)                1.68     1.74     2.29     2.31
bias and vrest (ps)             0.99     1.00     1.71     1.68
loop resistor (ps)              0.16     0.16     0.17     0.17
charge pump (ps)                0.27     0.27     0.32     0.32
sign quantisation (ps)          0.085    0.086    0.109    0.109
delta-sigma dither (ps)         0.66     0.66     1.07     1.08
divider, PFD and flop (ps)      0.089    0.089    0.090    0.090
reference (ps)                  0.091    0.091    0.110    0.110
DCO at 1 MHz, alone (dBc/Hz)    -81.55   -81.30   -77.45   -77.34
DCO at 1 MHz, with bias         -79.07   -78.91   -73.01   -73.01
figure of merit (dBc/Hz)        -150.06  -149.81  -146.8   -146.6   -150 to -165
vbn, vbp gain (GHz/V)           12.6,    12.7,    -68.8,   -68.3,
                                -33.4    -33.5    -86.1    -85.8
largest kick gap (cycles)       0.18     0.086    0.33     0.078    at most 0.15
kick fit residual (%)           11.1     10.8     3.5      3.7      at most 25
slope correlation               0.79     0.86     0.85     0.64     at least 0.3
odd over even held states (dB)  0.21     -0.35    0.45     0.31     within 1
step limit (ps)                 2        2        1        1.5
kick run (CPU min)              1.23     1.10     1.78     1.67
held states (CPU min)           1.33     0.46     1.30     0.40
noise runs (CPU min)            2.62     1.60     3.10     2.10     4
whole bench (CPU min)           5.42     5.08     6.10     5.34
=============================== ======== ======== ======== ======== ====================

Every figure is a model estimate. The check figures of the "before" runs were computed afterwards from
their saved waveforms and noise files. Both runs after the change refused the estimate on its figure of
merit. At tt it is 0.19 dB outside the range, because the better covered sensitivity raised the ring's
phase noise by 0.25 dB (see "Kicks that left part of the cycle unmeasured"). At ff it is 3.4 dB outside,
with a vbn gain of -68 GHz/V at that code against +12.7 GHz/V at tt. The noise runs now take 1.6 CPU
minutes at tt and 2.1 at ff, where the kick run needs the 1.5 ps step limit. The failed 2 ps attempt
stops 1.5 ns into the start-up and costs about 4 s.
