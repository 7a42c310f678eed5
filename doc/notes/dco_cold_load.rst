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
