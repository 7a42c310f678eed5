Holding the ring for .noise
===========================

A ring has a single DC operating point, with every node at mid-swing. We meant to reach the states of the
cycle with ``.ic`` at the node voltages of a transient, but ngspice applies ``.ic`` only to the operating
point of a transient, and ``.noise`` solves its own. A check on a ring of three inverters on the kit
models, with ``.ic`` at 0.7, 0 and 0 V gave 0.337 V at every node in its operating point, so each phase
would have returned the noise of the mid-swing point.

The estimate now runs on a copy of the ``dco`` subcircuit (``dco_probe``), made each time from
``spice/dco.sp`` and the ring_stage netlist, whose ten ring nodes and the stages' vbn and vbp are ports.
DC sources hold them at each phase, and the current in the two sources on outp and outn is the
short-circuit noise current that the impulse sensitivity needs.

Two more traps of the same run. ``.noise`` refuses an input source without an AC value ("ac input not
found"), so the deck carries a spare source for it. Every operating point of a held state also needs gmin
stepping, which took 6 to 8 s for the three runs of a phase at tt on the ring of the bias redesign. Source
stepping alone (``gminsteps=0``) took 3.1 to 3.6 s there, but at ff it failed at the first phase, and
ngspice's fallback, a transient operating point, then ran for minutes and failed too ("Timestep too small"
at ``xdco.xbias.pbias``). Gmin stepping found the same ff state in under 2 s, so the held deck keeps
ngspice's default order, and ``noopiter``, which skips the first direct attempt, took 31 s at one tt
phase and is not used.

One .noise for each held state
------------------------------

The operating point is most of the cost of a ``.noise`` here, because the direct Newton step stops on a
singular matrix (the log names an internal node of a fine-bank device) and every run falls back to gmin
stepping. At the first phase of the tt ring a lone ``op`` took 0.97 s, and each of the three ``.noise``
runs into outp, outn and both took 1.0 to 1.4 s, with two frequency points each. ``itl1`` between 20 and
50 did not change that, and a fixed number of gmin steps fell back to source stepping, which failed at ff
as described above.

Each state now takes one ``.noise`` whose output is the sum of three noiseless parallel resonators (R = 1
Ohm, Q = 1e5), driven by the currents into outp, into outn and into both, and tuned to 0.98, 1.00 and
1.02 MHz. The sweep hits exactly those three points, so each point reads one output and the others sit
more than 70 dB lower. ngspice keeps the spectrum of every noise source in the first plot of the
analysis, which is written as an ASCII raw file and split into white (every source but ``1overf``) and
flicker (the ``1overf`` density times the frequency).

At that tt phase the single run took 1.6 s against 4.1 s for the three, and the white and flicker sums of
each output agreed with the three separate runs within 4e-7, those of its five largest devices within
2e-5. Note that a source whose transfer to the held current rises with frequency (a device coupled
through a capacitance) is now taken at 1 MHz instead of being averaged from 0.1 to 10 MHz. Such sources
are far below the stage's own devices, and the whole estimate on the same tt table and netlists came out
the same to four digits.

Held states without an operating point at ff
--------------------------------------------

With the 7.5 kΩ loop resistor the ``model`` bench at ff stopped in the held runs. The tenth held state
found no operating point (gmin stepping, source stepping and the transient operating point all failed),
and since each state starts from the one before, the states after it failed as well. The states barely
differ from those of the run before, which passed, so the deck sat at the edge of convergence. The same
state run alone failed with the deck's options, and passed with rshunt at 1e8 or with gmin at 1e-15, but
each of those alone failed at another state of the full run (the 16th and the 10th), as did the full run
with every state started afresh (``reset``).

The held deck now sets rshunt to 1e8 and gmin to 1e-10. All 20 states of that ff deck then solved, in
50 CPU seconds. The white and flicker sums of each output at states 0 and 5 agreed with those of the
earlier options within 1e-5. These were runs of the bench's own held deck, copied out of the failed run.

The ``model`` run at ff on the tree of commit ae20aed, whose table puts the 4.8 GHz code at range 1,
coarse 29, fine 52 (range 1, coarse 27, fine 87 before), stopped in the held runs again. The third held
state found no operating point (gmin stepping, source stepping and the transient operating point all
failed, with singular-matrix warnings at the inner nodes of fine-bank and varactor devices), so the
estimate gave no jitter and the bench gave no bandwidth or peaking at ff, since those take the estimate's
detector jitter. Copies of that held deck, whole or cut to its first four states, also failed at that state with
gmin at 1e-12, with rshunt at 1e7, with ``itl1=500`` and ``gminsteps=50``, with an ``op`` at the midpoint
of each pair of neighbouring states before the state, and with each state's point followed by a DC sweep
of ``range0`` from its other level (the cure of the band sweep's operating point). That run was the first of the
attempts below.

Held states started from a temperature sweep
--------------------------------------------

On the ring at commit e1310b6 the ``model`` bench at ff (code range 1, coarse 29, fine 52) stopped in the
held runs again. The third of the 20 held states found no operating point, with dynamic and true gmin
stepping, source stepping and the transient operating point all failing and singular-matrix warnings at
inner nodes of fine-bank and varactor devices. Every node was then NaN, so the 17 states after it failed
as well, and the bench gave no jitter, bandwidth or peaking at ff.

We took the held deck of ``python3 model/noise.py model/tables/ff.json FOLDER --corner ff`` on the same
commit, which stopped at the same state, and ran that state alone. It failed the same way with the deck's
options and with gmin at 1e-12, and took about 42 CPU seconds to give up. With rshunt at 1e9 it passed,
but only through source stepping, so the deck stays at the edge there. Run alone, each of the other 19 states
solved. At 27 C the third state solved too, and a DC sweep of temperature from 27 C down to -40 C at that
state passed at every point. A ``.noise`` run after the sweep in the same deck still failed its operating
point, and so did one after an ``op`` of the second or the fourth state. The last point of such a sweep
(-37.5 C, one step short of the corner), given as ``.nodeset`` of every free node, made the operating
point at -40 C solve at once, without gmin stepping, in 0.1 CPU seconds for the whole run.

The estimate now sweeps the temperature from 27 C to the corner at the first held state, in steps of at
most 2.5 C, and both held decks (the 20 states and the bias FM run) carry a ``.nodeset`` of every node
from the sweep's last point. The held nets and the inner nodes of the devices are left out. A sweep that
fails, ends off the corner or holds a value that is not finite fails the estimate. The nodeset only sets
where Newton starts, and ngspice releases it for the last iterations, so the noise is that of the same
circuit. On that deck with the nodeset of the third state, the white and flicker sums of
states 0, 5, 13 and 19 agreed with those of each state run alone within 1e-11. With the sweep at the first
state, as the estimate runs it, all 20 states solved in 5.8 CPU seconds.

Each column below is ``signoff sim signoff/txpll.toml model --corner C`` on commit 39e9b88. At tt, the
same command on commit e1310b6 gave the same figures to every printed digit, apart from
``noise_halves_db`` (0.04394 against 0.04399) and the CPU times. The held states took 5.1 CPU seconds
with the sweep's 0.7, against 19.7 before. At ss the sweep runs from 27 C up to 125 C.

=============================== ============ ============ ============
Figure                          tt           ss           ff
=============================== ============ ============ ============
``jitter_ps``                   1.755        2.532        2.244
``jitter_flicker3mhz_ps``       2.159        3.373        2.704
DCO devices (ps)                1.422        2.365        1.695
bias and vrest (ps)             0.699        0.677        1.051
loop resistor (ps)              0.145        0.151        0.154
charge pump (ps)                0.249        0.232        0.272
sign quantisation (ps)          0.074        0.071        0.109
delta-sigma dither (ps)         0.680        0.504        0.966
divider, PFD and flop (ps)      0.094        0.115        0.076
reference (ps)                  0.097        0.097        0.092
``ring_fom_dbc_hz``             -150.3       -146.7       -148.8
``bw_min_mhz``                  10.53        11.21        9.088
``bw_max_mhz``                  11.63        12.3         10.73
``peaking_db``                  0.221        0.1          0.305
``lock_time_us``                0.863        0.863        1.08
``lock_settle_us``              0.343        0.203        0.473
``lock_declare_us``             0.863        0.863        1.08
``icp_headroom``                2.67         1.92         3.28
held states with sweep (CPU s)  5.7          7.5          7.5
``noise_cpu_minutes``           1.64         1.18         2.13
``cpu_minutes``                 5.54         4.55         6.82
=============================== ============ ============ ============

Every figure is a model estimate, and every row of the bench is met at all three corners (at ff the
``jitter``, ``jitter_stretch``, ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` rows had no figure
before).
