Ring frequency falls with the tail current at ff
=================================================

At ff the noise runs at the 4.8 GHz code (range 0, coarse 31, fine 100) found a vbn gain of −68.8 GHz/V,
where tt gives a positive one. The sign comes from the load of the ring stage at −40 °C, and it holds at
every range, not only range 0.

We stepped the vbn and vbp of the five stages by ±2.5 mV with the bias held, through a series source in a
copy of the DCO level, and ran ``bias_dco.sp`` on it (bias_fast high):

=========================== ============== ============== ===================
Code                        vbn (GHz/V)    vbp (GHz/V)    swing for ±2.5 mV vbn
=========================== ============== ============== ===================
ff, range 0, coarse 31, 100 −115           −182           137 to 183 mV
ff, range 1, coarse 25, 64  −110           −159           136 to 180 mV
=========================== ============== ============== ===================

Cause
-----

At the low level of an output the diode half of the load hardly conducts when cold. At the ff code above
it carries 26 uA against 474 uA in the biased half, while at tt (range 2, coarse 27, fine 64) it carries
128 uA against 593 uA. The biased half runs close to saturation there (its gds is 1.14 mS against 3.5 mS
at tt), so the load's small-signal resistance at the low level (about 0.53 kOhm) is larger than the ratio
of swing to current (0.29 kOhm). A higher tail current then raises the swing by more than it raises the
current, and the frequency, about I/(C·swing), falls. With the bias loop closed the amplifier moves vbp
to hold the replica's swing, but noise on the filtered vbn and vbp reaches the ring with these gains.

Attempts
--------

A smaller biased half needs more gate drive for the same current and stays further in triode. The
replica half in the ring bias was scaled with it.

============================= ===================== ==================================================
Biased half (stage, replica)  vbn gain at ff        other effects
============================= ===================== ==================================================
176 and 22 fins (as built)    −115 GHz/V            none
88 and 11 fins                −41 GHz/V             ss, range 0, coarse 0, fine 0 swings only 82 mV
48 and 6 fins                 +5.6 GHz/V            vbp gain −34 GHz/V, but at ss the ring does not
                                                    start at range 0 (coarse 0 and coarse 31)
============================= ===================== ==================================================

The stage needs the biased half large for its gain at ss (125 °C, lowest current) and small for a
resistive load at ff, so neither size was kept and the load is as built. A fix has to give the diode half
more current at the cold corner without taking gain from the hot one, for example a larger swing when
cold.

Swing that grows when cold
--------------------------

We kept the stage as built and gave the bias a swing that grows when cold. A diode-connected slvt PMOS
(N44, 16 fins) now sits across R4, which rose from 0.91 to 1.00 kOhm. Hot, N44 takes about a tenth of the
R4 current and the swing stays where it was (158.8 against 158.6 mV at full switch at ss). Cold, it lets
go and the swing grows by 12 to 13 mV (210.4 mV at SS -40 C, 205.9 mV at ff), which raises the diode
half's share at the low level from 10.0 to 15.7 % at SS -40 C and from 8.7 to 14.2 % at ff.

The held-bias gains at the 4.8 GHz code of each case are in the note "Ring bias redesign". vbn now raises the
frequency at tt, ss, ff hot and ss fast passives (16.9 to 35.0 GHz/V), but only just at ff in range 1
(0.91 GHz/V, against +29.4 GHz/V in range 0 at coarse 31, fine 100), and it still lowers it at SS models
and -40 C (-20.4 GHz/V at range 3, coarse 26) and at ff with slow passives (-39.3 GHz/V at range 3,
coarse 29). vbp has the expected sign everywhere, and its size fell at
ff from -98.8 to -70.3 GHz/V, which takes the larger part of the bias noise term down with it.

Attempts at SS -40 C
--------------------

The swing at SS -40 C in oscillation is 190.7 mV at its 4.8 GHz code, so the swing cannot grow much
further there without passing 200 mV at 0.665 V. Each attempt below ran ``bias_dco.py``'s functions on
a copy of the netlists (figures at range 2, coarse 30, fine 64, then at range 3, coarse 28, fine 64):

================================= ============ ============ =============== ================================
Change on top of the swing above  vbn (GHz/V)  vbp (GHz/V)  swing (mV)      other effects
================================= ============ ============ =============== ================================
none                              -12.2, -21.9 -63.5, -70.2 197.1, 187.4
R4 1.08 kOhm with 32 fins in N44  not run      not run      210.5 at the    top code 15 % slower at ss cold
                                                            top code
diode half 448 fins, R4 0.98 kOhm +4.2, -4.6   -48.5, -54.9 198.9, 191.1    ss top code 0.6 % slower
diode half 504 fins, R4 0.96 kOhm +4.7, -4.0   -48.2, -54.3 195.6, 188.0
diode half 392 fins, R4 1.00 kOhm +2.0         -50.5        201.6
================================= ============ ============ =============== ================================

A larger diode half helps at range 2 but not at range 3, where the 4.8 GHz code of SS -40 C sits, and it
takes stage gain at ss, 125 C, where the ring's start over the mismatch seeds has the least margin
(12 %). We kept the stage as built. The held vbn gain at SS -40 C stays negative, and the bias noise
term there is left larger than at tt. A fix would need a load whose incremental resistance at the low
level is under its chord resistance within a 200 mV swing when cold, for example a biased diode half.
