Mismatch seeds whose ring stops
===============================

The DCO fine bench applies a threshold offset of 15 mV/√fins to every device of the DCO, from 20 fixed
seeds. With the first replica bias, seed 13 at ss and seed 10 at ff oscillated at 200 to 240 mV while the
bias came up and then died out as it settled. Seed 13 at ss was at 35 mV 3 ns after power-up and 0.27 mV at
6 ns, and seed 10 at ff was at 20 mV at 5 ns. The stage outputs sat a few millivolts apart with no latched
stage, since five inverting stages give negative feedback at DC.

Cause
-----

The ring's gain is set by the swing target of the replica in ``ring_bias``, and the offsets of the bias
moved that target. At ss the stage gain follows the target at about 9.6 per volt, from 1.47 at the
nominal 152 mV down to 1.08 at the 113 mV of seed 13. Five stages need 1.236 a stage, so the ring died
below a target of about 128 mV, which left the first design 16 % of margin at ss.

The swing target was the current of N13 in R4, and N13 was a copy of the reference device N8 in weak
inversion, fed by the mirror N2. The tails, in contrast, are PMOS copies of pbias. An offset on N2 changed
the N2:N3 ratio, and the self-biased core passed it to the N13 current almost one to one, so the ratio of
swing to tail current moved by the exponential of that offset. The largest offset of seed 13 was on N2 at
-3.1 sigma, which alone lowered the stage gain to 1.16. At ff many moderate offsets pushed the same way
(N26, the reference group, N28, N8), and the gain fell from about 1.6 to 1.2. Offsets in the ring stages
themselves left the gain within 0.005 of nominal.

The bench does not cause it. A run from power-up failed as well as the warm start, both rings were still
decaying at 21 to 22 ns, and the bias at 6 ns (filters still charging) was kinder than its DC state
(stage gain 1.19 against 1.08 for seed 13).

Fix
---

The swing reference now takes its current from the pbias mirror that also feeds the tails. N42, a copy of
N3 (the device that feeds R1), drives the diode N43, and N13 copies N43 into R4. The swing target is then
Vgs of N8 times R4/R1 times the N42:N3 and N13:N43 ratios. An offset on N2 or N8 now only moves Vgs of N8
by a few mV, and the remaining pairs are large. N3 and N42 have 256 fins at 84 nm (8.8 times the current
of a 16-fin mirror at 42 nm, with R1 at 1.38 kOhm), and N43 and N13 have 256 fins at 336 nm, which takes
them towards strong inversion. N13 drains straight into R4 without the old cascode. The temperature
tracking of Vgs over R1 is kept.

With the swing reference fixed, the offsets of the one-eighth load replica (N26 and N28 above all) were the
largest left, so the load replica is now half a stage (N25 168, N26 88, N27 104 and N28 104 fins), and the
amplifier's input pair N31 and N32 went from 64 to 256 fins. R4 (0.91 kOhm) raises the nominal swing target
at ss from 151.8 to 157.6 mV. The larger gates on pbias made the reference loop ring after a warm start,
so N1 and N6 grew as well (see the note "Bias reference rang after a warm start").

We screened each step with ``.op`` runs of the whole DCO at the 4.8 GHz code of each corner, all 20 seeds,
taking the mean small-signal gain (gm over load conductance) of the five stages. The first design's seed
13 ran at tt with a screened gain of 1.20, so a ring keeps running a little below 1.236.

======== ================================================ ================== ===========================
Step     Change                                           swing target σ,    least stage gain,
                                                          tt / ss / ff (%)   tt / ss / ff
======== ================================================ ================== ===========================
first    none                                             11.2 / 9.5 / 13.1  1.202 / 1.081 / 1.188
1        N42 into N43 (128 fins, 336 nm) into N13, N3     3.6 / 3.3 / 4.1    1.324 / 1.214 / 1.210
         and N42 with 128 fins, no cascode
2        load replica at one half                         3.6 / 3.3 / 4.1    1.445 / 1.276 / 1.384
3        N3 and N42 with 256 fins at 84 nm, N43 and N13   2.9 / 2.8 / 3.3    1.500 / 1.327 / 1.419
         with 256 fins at 672 nm, N31 and N32 256 fins
4        R1 1.38 kOhm, R4 for 157.5 mV at ss              2.8 / 2.7 / 3.1    1.631 / 1.395 / 1.559
5        N1 64 fins, N6 32 fins                           2.8 / 2.7 / 3.1    1.630 / 1.394 / 1.559
6        N43 and N13 at 336 nm, R4 0.91 kOhm              3.1 / 2.9 / 3.4    1.575 / 1.382 / 1.489
======== ================================================ ================== ===========================

Step 4 ran every seed at ss and ff in ``dco_fine``, but three seeds at ss reversed at the carry from 95 to
96 (down to -1.98 LSB), which step 5 removed. Step 5 met both fine rows at tt, ss and ff (kick 0.52, 0.12
and 1.84 ps). Step 6 is the design. At 672 nm the gate of N43 sat at
460 mV at 125 °C with fast passives, which left N42 at the edge of saturation and its current 8 % below
that of N3. At 336 nm N42 keeps 0.27 V there.

The least screened gain of step 6 is 27 % over 1.236 at tt, 12 % at ss and 20 % at ff, all at seed 2.
``signoff sim signoff/txpll.toml dco_fine`` on the schematic netlists of step 6 ran every seed at every
corner:

============================ ========= ========= =========
Figure                       tt        ss        ff
============================ ========= ========= =========
seeds measured               20        20        20
reversals                    0         0         0
least fine step (LSB)        0.509     0.745     0.513
kick, 63 to 64 (ps)          0.532     0.086     2.139
least swing (mV)             265       187       188
CPU (min)                    5.11      4.46      7.45
============================ ========= ========= =========

The kick at ff is over the limit of 2 ps on seed 1, and it moves with the time step: +2.14 ps at the
bench's 4.46 ps, +0.50 ps at 3.3 ps, -0.94 ps at 2.23 ps and -1.49 ps at 1.115 ps (single runs of that
seed's deck). With R4 lowered by 4 % the 1.115 ps run gave -1.38 ps, so the swing moves it only a little.
Step 5 read the same seed at -0.61 ps, so the figure at the bench's step says little about the design.
