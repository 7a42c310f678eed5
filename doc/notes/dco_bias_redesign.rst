Ring bias redesign
==================

The ring bias sets the tail current of the five stages from a reference whose mirrors stay in saturation
at 0.665 V, holds the stage swing with a replica and an amplifier, offers four current ranges, and
filters vbn and vbp near 100 kHz. While bias_fast is high the ring takes the unfiltered drive levels and
the filter capacitors charge from paths of their own, so that the filters are full when the logic lets
bias_fast fall. This note explains the design to a new colleague and gives the figures of the runs
listed at the end.

Reference
---------

The reference current is the gate-source voltage of N8 (32 fins, 42 nm, in weak inversion) across R1
(1.38 kOhm), carried by N3 at 8.8 times the current of a unit mirror, while N2 and the other unit mirrors
carry about 20 uA at tt. N6 senses the drain of the reference device and drives the mirror diode N1, so
every PMOS of the mirror keeps about 0.3 V across it at 0.665 V. N7 cascodes the reference device. The
reference current moves by 0.03 to 0.1 % for 1 % of supply.

The start-up device N11 pulls the drain of the reference device up while N10, a copy of the reference
device at its own gate voltage, is off. Once the reference runs, N10 carries about three times the
current of the 400 kOhm pull-up R3 and holds the start node at 11 to 20 mV, where N11 leaks less than
0.04 nA. The mirrors that need an NMOS bias hang on a separate diode N9, because their gate capacitance
on the resistor node made the reference ring (see the note "Bias reference rang after power-up").

Tail replica and ranges
-----------------------

The PMOS legs N14 to N16 push their current into a one-eighth replica of a stage: N21 with its gate at vdd
like the on side of a stage, over the tail copy N22. The follower N23 closes the loop from the replica
drain to the tail gate (vbn_drive), so the tail copy runs at the drain voltage of a stage tail. The range
bits switch the gates of the two extra legs between pbias and vdd, so no switch sits in the current path.
The legs have 40, 15 and 34 fins, which gives 1, 1.38, 1.85 and 2.23 times the range 0 current.

Swing
-----

A half-stage replica (N25 to N28) holds the load halves, the on side of the pair and the tail. The
amplifier N29 to N33 drives vbp so that this replica's low level equals swing_ref. The swing target is
the current of N13 in R4 (1.00 kOhm). N13 copies the diode N43, which N42, a copy of N3, feeds, so the
target follows Vgs of N8 over R1 without a weak-inversion ratio in between (see the note "Mismatch seeds
whose ring stops").

N44, a diode-connected slvt PMOS of the load's own flavour, sits across R4. When hot it takes about a
tenth of the R4 current and holds the swing near the PMOS threshold. When cold its threshold rises, it lets go, and
the swing grows. The stage load then keeps its diode half conducting at the low level when cold, which a
fixed swing did not (see the note "Ring frequency falls with the tail current at ff"). The full-switch
swing of a held stage, range 2, in mV:

============= ===== ===== ===== ======= ====== ================ ================
Bias          tt    ss    ff    ss cold ff hot ss fast passives ff slow passives
============= ===== ===== ===== ======= ====== ================ ================
R4 0.91 kOhm  180.8 158.6 193.1 197.7   149.2  171.3            185.7
with N44      188.4 158.8 205.9 210.4   150.1  174.5            not run
============= ===== ===== ===== ======= ====== ================ ================

In oscillation the outputs swing less at 125 C, where the pair does not steer all of its current within
the swing (116 mV at ss, see the results below).

Filter and bypass
-----------------

vbn_drive feeds vbn through R5 (8 kOhm) into C3 (200 pF), and the amplifier output vbp_drive feeds vbp
through R6 (16 kOhm) into C4 (100 pF, to vdd). Both poles are near 100 kHz. The load replica takes the
unfiltered amplifier output, so the filter is outside the swing loop.

While bias_fast is high, N37 and N39 connect the ring to vbn_drive and vbp_drive, N36 and N38 leave the
capacitors out, and N54 and N55 open R5 and R6, so the drive nodes carry no charging current. Each
capacitor charges from a copy of its drive level instead:

* N45 and N46 copy the follower N23 and its sink, on the same gate, and N47 connects their output
  (vbn_charge) to C3.
* A follower amplifier (N48 to N52) copies vbp_drive onto vbp_charge, and N53 connects it to C4.

When bias_fast falls, N47 and N53 open, N54 and N55 close and N36 and N38 join the capacitors, so the
filter is R5 with C3 and R6 with C4 as before, with a 128-fin switch in series with each resistor. R7
with C5 and R8 with C6 load the drive nodes as the filter branches used to, which damps the replica loop
and the swing amplifier (see the note "Bias loops rang with the filter resistors open"). Their capacitors
(0.25 and 0.125 pF) charge within a few ns after power-up.

The follower amplifier's gain is only about 13 at 125 C, so its systematic offset follows the gap between
its mirror diode and vbp, from -1.8 mV at FF, 125 C and 0.665 V to +2.1 mV at ss. That offset is left on
C4 when bias_fast falls and decays through R6 with its 1.6 us (2.3 us at ss) time constant. The vbn copy
is within 1 uV.

Results
-------

The figures below are the runs of the bias work listed at the end, made before every local net got its
floor of 0.15 fF (commit 2140236). They are kept as the history of this design, and the datasheet takes
the present figures from new runs. Every figure is from
the schematic netlists with the DCO alone, 2 fF on each output as a stand-in for the CML-to-CMOS input,
and ``benches/bias_dco.py`` at the code nearest 4.8 GHz of each case. The
ring runs from the settled bias with the filter in (see the note "Starting the bias benches from the
settled bias"), and every window's drift is printed. The crossings are SS models at -40 C and 0.665 V
(ss cold), FF models at 125 C and 0.665 V (ff hot), SS models with rscale and cscale at 0.8 (ss fast
passives) and FF models with them at 1.2 (ff slow passives).

Ring at the 4.8 GHz code:

======================= ========= ========= ========= ========= ========= ========= =========
Figure                  tt        ss        ff        ss cold   ff hot    ss fast   ff slow
                                                                          passives  passives
======================= ========= ========= ========= ========= ========= ========= =========
range, coarse, fine     2, 27, 64 3, 28, 64 1, 29, 64 3, 26, 64 1, 29, 64 1, 25, 64 3, 29, 64
frequency (GHz)         4.726     4.857     4.809     4.754     4.911     4.773     4.870
DCO supply current (mA) 5.68      4.94      5.98      5.73      4.97      5.47      5.61
tail current (uA)       791       711       776       820       650       710       809
``swing_mv``            178.9     116.3     192.3     190.7     117.0     140.3     171.2
``tail_vds_margin_mv``  193.9     147.5     256.2     128.4     216.5     138.5     261.0
``pair_vds_margin_mv``  45.2      70.4      50.7      76.5      37.1      48.8      75.4
largest drift (ppm)     27        16        47        20        24        21        56
======================= ========= ========= ========= ========= ========= ========= =========

The largest drift is that of any of the four 0.75 ns half-window pairs. The tail keeps at least 128 mV
and the pair at least 37 mV beyond saturation at the low level, against 80 and 30 mV. The swing at
0.665 V is 117 mV at ss and ff hot and 140 mV with fast passives, under the 150 mV that we aim for, and
191 mV cold, under 200 mV. The earlier figures of this table (134 mV at ss) were read while the filter
charge pulled vbp up, which also made the ring about 5 % slow.

The DCO tuning bench (``signoff sim signoff/txpll.toml dco_tune --corner C``) gave the figures below, at
ss on commit 596c330 and at tt and ff on commit 81a712f, whose bias differs only in the follower
amplifier's mirror and the damping capacitors. Frequencies are in GHz:

================================= ======= ======= ======= ==========================
Figure                            tt      ss      ff      limit
================================= ======= ======= ======= ==========================
lowest frequency                  1.283   1.424   1.272   at most 2.4
highest frequency                 6.955   5.519   9.449   at least 4.8
least band overlap (%)            56.4    54.7    50.0    at least 20
top code, SS -40 C                        5.812           at least 5.04 (ours)
bottom code, ss fast passives             2.099           at most 2.28 (ours)
CPU (min)                         5.43    4.86    5.23
================================= ======= ======= ======= ==========================

On commit 596c330 the fine bench (``dco_fine --corner ss``, 20 mismatch seeds, 4.3 CPU min) found no
reversal, a least step of 0.461 LSB, a carry kick of 0.127 ps and a least swing of 175 mV, so the ring
starts at every seed at the slow corner. At ff (6.5 CPU min) it found no reversal, a least swing of
205 mV and a carry kick of 2.31 ps, over the 2 ps limit as before (2.14 ps on the old bias).

The ``dco_push`` bench of that time powered up with bias_fast high and read the ring from 8 ns. On this
bias it gave 0.221 %/% at ff (1.4 CPU min) but no figure at tt and ss, where the period still moved by
0.023 % and 0.12 % within its window (0.02 % allowed), from the last nanoseconds of the bias's own
settling. The old bias passed that check while it sat 5 % off, because the filter charge moved it only
slowly. The bench now starts every supply from its own DC operating point (design note "DCO benches").
The pushing below came from runs that started from the settled bias.

Held-bias gains, frequency per volt of vbn, vbp and vctrl with the other bias nets held on the filter
capacitors (vbn and vbp stepped by about 4 mV, vctrl by 10 mV), in GHz/V:

============ ======= ======= ======= ======= ======= ======== ========
Net          tt      ss      ff      ss cold ff hot  ss fast  ff slow
                                                     passives passives
============ ======= ======= ======= ======= ======= ======== ========
vbn          19.4    16.9    0.91    -20.4   35.0    22.0     -39.3
vbp          -30.6   -17.8   -70.3   -66.2   -13.3   -13.5    -100.3
vctrl        0.90    0.83    1.12    0.96    0.95    0.77     1.26
============ ======= ======= ======= ======= ======= ======== ========

The frequency now rises with the tail current at tt, ss, ff hot and ss fast passives, and only just at ff
in range 1. It still falls in the two cold cases whose 4.8 GHz code lies in range 3 (SS models at -40 C
and ff slow passives). The note "Ring frequency falls with the tail current at ff" gives the attempts.

Start-up from power-up with bias_fast high, against the logic's bypass of 4096 reference cycles
(13.65 us). The ring time is the last time the frequency at the 4.8 GHz code is more than 100 ppm from
its final value, from the bias's power-up run (five stages held) and the held-bias gains above. A filter
time is the last time a filter node is more than 1 mV from its drive node.

=================== ======= ======= ======= ======= ======= ======== ========
Time (us)           tt      ss      ff      ss cold ff hot  ss fast  ff slow
                                                            passives passives
=================== ======= ======= ======= ======= ======= ======== ========
ring within 100 ppm 0.026   0.28    0.037   0.042   0.15    0.10     0.040
vbn_filter          2.13    4.86    0.97    2.18    2.28    2.06     2.17
vbp_filter          0.95    none    0.42    none    none    0.54     0.99
vbp_filter offset   +0.85   +2.12   +0.26   +1.05   -1.77   -0.85    +0.69
=================== ======= ======= ======= ======= ======= ======== ========

The ring settles within 0.3 us, under 3 % of the bypass. vbn_filter reaches 1 mV within 5 us. vbp_filter
reaches its follower's output within about 1 us everywhere, but at ss, ss cold and ff hot that output
stays more than 1 mV (up to 2.1 mV) from vbp_drive, which is the offset above (in mV). The vbp_filter
times marked none are unmet.

Pushing
-------

Pushing, from runs at 0.99, 1 and 1.01 of the case's supply, each from its own settled bias, in % of
frequency for 1 % of supply below and above the supply (drift within each run under 25 ppm):

================================== ============== ============== ============== ============== ==============
Code                               tt             ss             ff             ss cold        ss fast
                                                                                               passives
================================== ============== ============== ============== ============== ==============
range 0, coarse 0, fine 0          -0.15, -0.14   -0.044, -0.039 -0.20, -0.19   not run        not run
range 3, coarse 31, fine 127       0.070, 0.069   0.094, 0.093   -0.039, -0.039 0.30, 0.24     0.17, 0.16
================================== ============== ============== ============== ============== ==============

Every figure is within the 0.3 budget and the specification's limit of 0.5. The crossings gave 0.67 and
0.79 %/% (ss cold) and 0.46 and 0.50 %/% (ss fast passives) before, but those runs read the ring while
the filter charge starved the range 3 legs.

Noise
-----

``benches/bias_noise.sp`` gives the noise of vbn and vbp at the ring, range 2, with the five stages held
in one state, in nV/rtHz. The model cards carry no flicker parameters, so the rise below 1 MHz is
BSIM-CMG's default 1/f noise. The white noise is the model's own.

============ =========== =========== =========== =========== ===========
Node, mode   10 kHz      100 kHz     1 MHz       10 MHz      corner
============ =========== =========== =========== =========== ===========
vbn, bypass  22.5        10.8        8.73        8.50        tt
vbn, filter  25.2        11.0        1.80        1.14        tt
vbp, bypass  38.3        17.7        14.0        13.6        tt
vbp, filter  41.4        16.7        2.24        0.85        tt
vbn, filter  33.2        11.8        2.04        1.58        ss
vbp, filter  65.2        20.7        2.45        1.11        ss
vbn, filter  19.0        10.2        1.88        0.83        ff
vbp, filter  28.3        14.4        2.44        0.65        ff
============ =========== =========== =========== =========== ===========

With the filter in, the noise at 1 MHz is 10 to 25 % under the figures of the bias before the charging
paths, and the bias term of the phase noise falls further where the held-bias gains fell (vbp at tt from
-36.2 to -30.6 GHz/V).

Runs
----

All runs were made by hand, outside signoff, on the bias of commit 9fec7fc, which centred the follower
amplifier, and the start-up times again on commit 596c330, which gave C5 and C6 their present values. The
machine was shared with other jobs. CPU times are user plus system of ngspice.

========================= =================================================================== ==========
Figures                   Command                                                             CPU a run
========================= =================================================================== ==========
ring, gains, start-up     ``python3 benches/bias_dco.py CASE --out FOLDER``                   0.45 to 0.76 min
pushing                   ``python3 benches/bias_dco.py CASE --code R C F --pushing --out F`` 1.3 to 1.6 min
noise                     ngspice on ``benches/bias_noise.sp`` after the header               about 1 s
swing of a held stage     an operating point of the bias with five held stages                about 1 s
========================= =================================================================== ==========

CASE is one of tt, ss, ff, ss_cold, ff_hot, ss_fast_passives and ff_slow_passives, and the 4.8 GHz codes
are the bench's own table.
