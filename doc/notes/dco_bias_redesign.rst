Ring bias redesign
==================

The ring bias now holds the swing of the stages with an amplifier, takes its tail current from a
reference whose mirrors stay in saturation at 0.665 V, offers four current ranges, and filters vbn and
vbp near 100 kHz with a bypass for start-up and the band search. The ring was scaled by 1.6 at the same
time, banks included, to lower its phase noise. This note explains the design to a new colleague and
gives the figures of the runs listed at the end.

Reference
---------

The reference current is the gate-source voltage of N8 (32 fins, 42 nm, in weak inversion) across R1
(12 kOhm), about 20 uA at tt. The first bias put a source follower on top of the reference device, which
needs two gate-source voltages and a mirror's saturation voltage under vdd, and at 0.665 V its mirror was in
triode. Here N6 senses the drain of the reference device and drives the mirror diode N1, so every PMOS of
the mirror keeps about 0.3 V across it. N7 and N12 cascode the reference device and its copy in the swing
reference at the same gate voltage, so both see the same drain voltage. The reference current moves by
0.03 to 0.1 % for 1 % of supply.

The start-up device N11 pulls the drain of the reference device up while N10, a copy of the reference
device at its own gate voltage, is off. Once the reference runs, N10 carries about three times the
current of the 400 kOhm pull-up R3 and holds the start node near 15 mV, and N11 leaks less than 0.01 nA.
The mirrors that need an NMOS bias (amplifier tail, follower bias) hang on a separate diode N9, because
their gate capacitance on the resistor node made the reference ring (``dco_bias_ringing.rst``).

Tail replica and ranges
-----------------------

The PMOS legs N14 to N16 push their current into a one-eighth replica of a stage: N21 with its gate at vdd
like the on side of a stage, over the tail copy N22. The follower N23 closes the loop from the replica
drain to the tail gate (vbn_drive). The tail copy then runs at the same drain voltage as a stage tail,
while the follower's small drop leaves the legs in saturation.

The range bits switch the gates of the two extra legs between pbias and vdd, so no switch sits in the
current path (``dco_range_switch.rst``). The legs have 40, 15 and 34 fins, which gives 1, 1.38, 1.85 and
2.23 times the range 0 current.

Swing
-----

A second one-eighth replica (N25 to N28) holds the load halves, the on side of the pair and the tail. The
amplifier N29 to N33 drives vbp so that this replica's low level equals swing_ref. The swing target is the
current of N13, a copy of the reference device, in R4 (7.8 kOhm), about 0.52 times the gate voltage of N8.
It is 152 mV at ss, 172 mV at tt and 191 mV at SS models and −40 °C, so it shrinks where the pair's
threshold is low and the pair needs the room. Because both the tail current and the swing scale with that
gate voltage over a resistor, the frequency goes roughly as 1/(R·C), and only the passives spread the
bands between corners.

The amplifier runs at 320 uA and its systematic offset is within ±9 mV, so the stage swing at full switch
is 146 to 194 mV at the three corners and both crossings (operating points of a stage held in one state).
In oscillation the outputs swing less at 125 °C, where the pair does not steer all of its current: 111 to
141 mV at ss and the fast-passive crossing against 171 to 178 mV at tt.

Filter and bypass
-----------------

vbn_drive feeds vbn through R5 (8 kOhm) into C3 (200 pF), and the amplifier output feeds vbp through R6
(16 kOhm) into C4 (100 pF, to vdd). Both poles are near 100 kHz. The load replica takes the unfiltered
amplifier output, so the filter is outside the swing loop (``dco_bias_filter_loop.rst``).

While bias_fast is high, N37 and N39 connect the ring directly to vbn_drive and the amplifier, and N36 and
N38 leave the capacitors out, so the bias settles in 2 to 3 ns after power-up and within a few ns after a
range change. The capacitors still charge through R5 and R6, with a time constant of 1.6 us, so they are
settled when the search ends. When bias_fast falls, N36 and N38 join the capacitors. The switches are wide
(128 fins on vbn, 256 slvt fins for N39 and 512 lvt fins at 42 nm for N38) because the one that is on sits
in series with the capacitor and its noise is not filtered. N38 is lvt because an slvt switch leaked into
vbp in fast mode (see the note "vbp filter switch leaked in fast mode").

Benches that start from power-up must hold bias_fast high, since the capacitors start empty. A run with
bias_fast low must start from an operating point or set ``xdco.xbias.vbn_filter`` and
``xdco.xbias.vbp_filter`` with ``.ic`` to the levels of vbn and vbp in fast mode.

Results
-------

Every figure below is from the schematic netlists, with the DCO alone, 2 fF on each output as a stand-in
for the CML-to-CMOS input, bias_fast high unless stated, and a power-up start. The columns are the three
corners and the two crossings: SS models at −40 °C and 0.665 V (ss cold), and SS models at 125 °C and
0.665 V with rscale and cscale at 0.8 (ss fast passives). Frequencies, currents, swings and margins come
from ``benches/bias_dco.sp`` through ``benches/bias_dco.py``, which measures five cycles after 6 ns of a
12 ns run. The tail current is that of stage 5, and the supply current is that of the whole DCO.

Band ends of each range (lowest code: coarse 0, fine 0; highest: coarse 31, fine 127), in GHz:

======= ============ ============ ============ ============ ================
Range   tt           ss           ff           ss cold      ss fast passives
======= ============ ============ ============ ============ ================
0       1.329–3.420  1.390–2.893  1.506–4.998  1.300–2.876  2.033–4.549
1       1.799–4.589  1.713–3.564  2.113–6.901  1.808–3.979  2.572–5.719
2       2.373–5.991  2.160–4.476  2.803–9.007  2.397–5.236  3.204–7.070
3       2.803–7.028  2.505–5.170  3.294–10.475 2.805–6.093  3.650–8.008
======= ============ ============ ============ ============ ================

Every column covers 2.28 to 5.04 GHz. The tight ends are the top of range 3 at ss (5.170 GHz, 2.6 % over
5.04) and the bottom of range 0 with fast passives (2.033 GHz, 11 % under 2.28). The earlier crossings
failed at 4.467 GHz (top, ss cold) and 2.694 GHz (bottom, ss fast passives).

Tail current of one stage in each range, in uA (the same at both ends of a range):

======= ===== ===== ===== ======= ================
Range   tt    ss    ff    ss cold ss fast passives
======= ===== ===== ===== ======= ================
0       426   320   561   379     508
1       580   434   766   513     682
2       772   575   1023  673     890
3       921   684   1223  792     1042
======= ===== ===== ===== ======= ================

Pushing, from runs at 0.99 and 1.01 times the corner supply against the corner supply, in % of frequency
for 1 % of supply:

================================== ====== ====== ====== ======= ================
Code                               tt     ss     ff     ss cold ss fast passives
================================== ====== ====== ====== ======= ================
range 0, coarse 0, fine 0          −0.05  −0.09  −0.04  0.28    0.04
range 3, coarse 31, fine 127       0.23   0.25   0.15   1.00    0.61
================================== ====== ====== ====== ======= ================

At the three corners the pushing is within the 0.3 budget and the specification's limit of 0.5. At both
crossings the highest code pushes more, because the replica node rises with the range 3 current at 0.665 V
and the legs come close to triode (0.15 V across them at ss cold). Lowering the follower's drop (its bias
from 60 to 7 uA, its width from 128 to 512 fins) brought the tail current's share from 1.3 to 0.57 % per %
in operating points, and the transient gives 1.00. The crossings are not rows of the pushing limit, and
this is listed as open.

At the code nearest 4.8 GHz (fine 64 except at ff):

======================= ========== ========== ========== ========== ================
Figure                  tt         ss         ff         ss cold    ss fast passives
======================= ========== ========== ========== ========== ================
range, coarse, fine     2, 27, 64  3, 30, 64  0, 31, 100 2, 30, 64  1, 27, 64
frequency (GHz)         4.813      4.821      4.827      4.859      4.780
tail current (uA)       772        684        561        673        682
DCO supply current (mA) 4.62       4.04       3.67       4.03       4.24
``swing_mv``            168.2      134.2      163.6      174.1      146.2
``tail_vds_margin_mv``  201.9      146.2      292.7      153.6      137.4
``pair_vds_margin_mv``  56.0       53.1       74.0       87.4       41.4
vbn (mV)                350        349        323        371        349
vbp (mV)                417        435        459        349        450
======================= ========== ========== ========== ========== ================

The tail keeps at least 137 mV and the pair at least 41 mV beyond saturation at the low level, against 80
and 30 mV. The swing in oscillation is 164 to 174 mV at tt, ff and ss cold, but 134 mV at ss and 146 mV
with fast passives, under the 150 mV that we aim for at 0.665 V. Its full-switch level there is 146 to
156 mV, and at 125 °C the pair does not steer the whole tail current within the swing. The ss run of
``benches/ring_headroom.sp`` (range 3, coarse 30, fine 64) gives the same three figures.

The start-up lets go at every corner and crossing. The start node sits at 11 to 19 mV and N11 carries
less than 0.01 nA at the 4.8 GHz code. From power-up, vbn, vbp and swing_ref settle within 2 mV in 1.7 to
2.7 ns (the bias with five stages held in one state, range 0). A run with bias_fast falling at 5 ns, the
filter capacitors preset to the fast levels, shows vbn dipping by 21 mV from the charge of N37 and
recovering within a few ns. The dip integrates to −1.7 to −3.2 mV·ns at tt, ss and ff, which is a phase
step of about 5 to 9 ps at 4.8 GHz, once, when the pump is enabled.

Noise
-----

``benches/bias_noise.sp`` gives the noise of vbn and vbp at the ring, range 2, with the five stages held
in one state, in nV/rtHz. The model cards carry no flicker parameters, so the rise below 1 MHz is
BSIM-CMG's default 1/f noise. The white noise is the model's own.

============ =========== =========== =========== =========== ===========
Node, mode   10 kHz      100 kHz     1 MHz       10 MHz      corner
============ =========== =========== =========== =========== ===========
vbn, bypass  33.8        15.0        11.5        11.1        tt
vbn, filter  35.5        13.3        1.96        1.14        tt
vbp, bypass  73.3        31.7        23.8        22.9        tt
vbp, filter  74.6        25.0        2.96        0.89        tt
vbn, filter  47.2        14.5        2.19        1.59        ss
vbp, filter  137.3       37.6        3.88        1.18        ss
vbn, filter  26.5        12.0        2.07        0.84        ff
vbp, filter  43.2        17.9        2.77        0.69        ff
============ =========== =========== =========== =========== ===========

At the tt 4.8 GHz code, a 5 mV step held on the filter capacitors moves the frequency by 13.4 GHz/V for
vbn and −36.2 GHz/V for vbp. As FM common to all stages this gives an estimated −82 dBc/Hz at 1 MHz and
−112 dBc/Hz at 10 MHz from the bias with the filter in, and −64 dBc/Hz at 1 MHz with the bypass. These are
estimates from .noise and the measured gains, not a phase noise run. Most of the 1 MHz figure is the
filtered 1/f noise of the reference and amplifier on vbp, which the filter pole near 100 kHz only cuts by
18 dB. A lower pole would cut it further but would slow the settling of the capacitors in fast mode.

Runs
----

All runs were made outside signoff, one at a time, in ``build/work/bias``, on a machine shared with other
jobs. CPU times are user plus system of ngspice.

========================= ========================================================= ==============
Figures                   Command                                                   CPU per run
========================= ========================================================= ==============
one code                  ``python3 benches/bias_dco.py CORNER RANGE COARSE FINE``  34 to 94 s
pushing                   the same with ``--supply-scale 0.99`` and ``1.01``        34 to 94 s
crossings                 ``ss`` with ``--temp -40`` or with ``--passives 0.8``     34 to 94 s
noise                     ngspice on ``benches/bias_noise.sp`` after the header     about 1 s
headroom at ss            ngspice on ``benches/ring_headroom.sp`` after the header  60 s
========================= ========================================================= ==============

Each ``bias_dco.py`` run also takes ``--out FOLDER`` for its run folder.

Not run: the code search, Kvp, the fine bank and its carries on the new DCO, the loop, and any run with the
wire loads doubled.
