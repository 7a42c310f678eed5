DCO benches at the crossings
============================

The tuning and pushing benches were run at the four crossings of the specification's ranges with
``signoff sim signoff/txpll.toml BENCH --corner C --at NAME=VALUE`` on the circuits of commit 8c9bf0e:
SS models at −40 °C and 0.665 V, FF models at 125 °C and 0.665 V, SS with rscale and cscale at 0.8, and FF
with them at 1.2. Both benches failed at FF with slow passives, and ``dco_tune`` missed ``dco_raise`` at
SS −40 °C. Neither failure was the circuit's.

Ring under 1 GHz at FF with slow passives
-----------------------------------------

At FF with rscale and cscale at 1.2 the lowest code (range 0, coarse 0, fine 0) runs at 0.818 GHz, and
its half period is 0.611 ns. The probe windows of ``dco_tune`` (600 ps) and each half of the 1.2 ns
window of ``dco_push`` are shorter than that, so both benches stopped with "no whole period". The row
``dco_low`` only asks for a lowest frequency of at most 2.4 GHz, so a slow bottom code is no fault.

A window that holds no whole period, or too few readings for its drift, now raises its own error
(``ShortWindow`` in ``dco_codes.py``). ``dco_tune`` runs such a probe again with windows of 1 ns, and
``dco_push`` runs that code again at all three supplies with windows of 2.4 ns, so the three readings
share one window. Both print that they did. Both windows hold a whole half period down to about 0.6 GHz.
At tt, ss and ff no window is short, so nothing runs again and no figure moves. ``dco_fine`` takes its
probe from ``dco_tune`` and gets the same retry.

At this crossing the lowest code stopped with a time step too small at 5 ps for two of its three
supplies, which then ran at 2.5 ps, while the third went through at 5 ps. The supplies of one code must
share a step, so that the integration error of trap cancels from the pushing figure. A supply that needs a
shorter step now takes the supplies before it along, and the ones after it start at that step. At ff,
where all three already stopped at 5 ps, this only saves the failed attempts. At this crossing the
bottom code's pushing above the nominal supply moved from −0.157 to −0.146 %/% with it, and the figure,
which is set below the nominal supply, stayed at −0.158 %/%.

The drift limit of ``dco_push`` (48.1 ppm/ns) is a tenth of the smallest fine step over 1.2 ns. Over the
2.4 ns windows of the bottom code at this crossing a tenth of a fine step would be 24 ppm/ns. Those windows
read +0.5 to +0.7 ppm/ns, far under either.

Fine bit 0 at SS −40 °C
-----------------------

At SS −40 °C the Kvp run of ``dco_tune`` at the 4.8 GHz code (range 2, coarse 31, fine 95) read fine 1
87 ppm below fine 0, so "fine bit 0 alone" was counted. Its fine 0 dwell comes straight after the step
from fine 95 and settled for 2.5 periods, and the drift over that window was −4116 ppm/ns.

We ran that part again at the crossing to see whether the ring or the bench was at fault. A one-off driver of
``stepped_deck`` held fine 95 for 1.2 ns, stepped to fine 0 and held it for 14 periods, then fine 1. It read
every half period with cubic crossings, along with vbn, vbp and vrest, and it ran the same deck at ss (125 °C)
for comparison. After the step the period does not simply relax. It overshoots and rings, with a half cycle of
about 1.1 periods at −40 °C and 2 periods at 125 °C. The bias nodes move by under 2 mV and reach their new
levels within about 0.5 ns. The ring is settled to within 10 ppm after about 6 periods at −40 °C and to within
20 ppm after 8 periods at 125 °C, so the cold ring settles faster, not slower. The settled bit 0 step is +523
ppm at −40 °C. These readings come from that driver at the tree of commit 8c9bf0e, with the header and cell
netlists of the crossing run, ``bias_fast`` high, the buffered load and 5 ps.

The table gives the bench's reading over its window (0.85 of a period) after a given settle time, against the
settled fine 0:

=============  ===========  ============
Settle         SS −40 °C    ss (125 °C)
=============  ===========  ============
2.5 periods    +471 ppm     −1257 ppm
3.5 periods    −98 ppm      −464 ppm
5 periods      +151 ppm     +218 ppm
8 periods      −89 ppm      +39 ppm
=============  ===========  ============

At 2.5 periods the cold ring reads high by most of a bit 0 step. At 125 °C the swing has the other sign there,
so the same reading errs in the passing direction, and the cold crossing only showed what the short settle
does at any corner. Once the ring has settled, the window's readings still scatter by about 80 ppm rms,
because the period reader takes its crossings from straight lines between samples (5 ps, about 42 steps a
period). With cubic crossings the same readings scatter by about 10 ppm.

The Kvp run now settles for 8 periods in every dwell that follows a fine step of 32 codes or more. These
are fine 0 after the 4.8 GHz code, fine 64 after fine 32, and the dither dwell after fine 64. At SS −40 °C
the fine 0 dwell then reads a drift of +32 ppm/ns (error 29) over 0.188 ns, and bit 0 reads +574 ppm. The
run is 11.4 ns long instead of 7.8 ns, which costs about 0.1 CPU minutes at every corner.

Results
-------

Both benches were run again with ``signoff sim`` at the four crossings and at tt, ss and ff, two at a time
beside other work. The tuning runs used the benches of commit 741a7d6. The pushing runs at ff and at FF with
slow passives used commit dce0198, and the others the pushing bench of commit 4d233bf, whose runs there needed
no shorter step, so dce0198 makes the same runs. At tt, ss and ff every figure is the one in the datasheet,
and at the crossings every figure that was measured before is the same, apart from ``dco_raise`` at SS −40 °C.
The ss run also makes the two crossings of its own rows (top codes 5.839 GHz, bottom codes 2.105 GHz), as
before.

==========================  =========  ==========  ===========  ==========  =========  =========
``dco_tune``                Lowest     Highest     Overlap      Steps that  Kvp        CPU
                            (GHz)      (GHz)       (%)          do not      (GHz/V)    (min)
                                                                raise f
==========================  =========  ==========  ===========  ==========  =========  =========
tt                          1.293      6.968       57.00        0           0.944      6.39
ss                          1.424      5.551       55.40        0           0.810      7.82
ff                          1.274      9.444       49.72        0           1.217      6.74
SS −40 °C, 0.665 V          1.190      5.831       55.26        0 (was 1)   1.060      9.72
FF 125 °C, 0.665 V          1.552      8.676       52.85        0           0.942      5.14
SS, passives 0.8            2.105      8.810       56.91        0           0.807      5.45
FF, passives 1.2            0.818      5.819       50.50        0           1.287      8.33
==========================  =========  ==========  ===========  ==========  =========  =========

==========================  =========  ============  =========
``dco_push``                Pushing    Drift         CPU
                            (%/%)      (ppm/ns)      (min)
==========================  =========  ============  =========
tt                          0.154      1.24          0.93
ss                          0.0927     1.87          0.88
ff                          0.216      3.32          1.21
SS −40 °C, 0.665 V          0.291      6.66          1.08
FF 125 °C, 0.665 V          0.192      0.32          0.85
SS, passives 0.8            0.170      0.43          0.85
FF, passives 1.2            0.158      8.86          1.59
==========================  =========  ============  =========

At FF with slow passives the lowest code reads 0.818 GHz in both benches. The CPU times are higher than
those of the clean-clone run (4.34 to 4.86 and 0.72 to 1.05 minutes) because the machine was heavily
loaded, and only about 0.1 minutes of each tuning run comes from the longer Kvp run.
