Pump probe past the varactor's slope
====================================

What went wrong
---------------

The band search measured the proportional gain by holding the pump's code 1 current into R, so vctrl
sat at vrest + Icp(1)·R (153, 152 and 166 mV at tt, ss and ff) while it counted. The model, the linear
loop, the logic bench's plant and the settling run's oscillator all took the DCO's answer as Kvp at vrest
times that step. On transistors the step moved the ring by only a third of that, so the pump code that the
logic computes on the chip was 2 to 4 times the model's, and the loop ran at about 28 to 78 MHz.

The row ``probe_gain`` of the model bench now measures this directly. The code run holds vctrl at the
probe's two levels and divides the ring's step by Kvp at vrest times the same span. On the old probe
(commit a9d4631, ``signoff sim signoff/txpll.toml model --corner C``) it read 0.3459 at tt (50.51 MHz
against 146.0), 0.4556 at ss and 0.2383 at ff, against its bound of 0.8 to 1.25.

Cause
-----

vrest sits on the upper shoulder of the varactor's C-V curve at every range and corner. Above it the
varactor runs out of capacitance to lose within about 50 mV, and below it the slope first rises and then
falls again. We ran the DCO from its settled bias with vctrl held at 13 offsets from −0.3 to +0.2 V at the
codes that the search picks for N = 8, 12 and 16 (a one-off script around the deck functions of
``benches/bias_dco.py`` on commit 12e5834, 6.7 to 8.5 CPU minutes a code). Each ratio below is a step
between two levels of vctrl less vrest over Kvp at vrest (±25 mV) times the same span.

====== ============= ============ ============ ============ ============ ============
Corner Code          Kvp (GHz/V)  0 to +0.15   ±0.15 V      ±75 mV       ±37.5 mV
====== ============= ============ ============ ============ ============ ============
tt     0, 24, 58     0.292        0.28         0.92         0.99         1.00
tt     1, 27, 52     0.591        0.31         0.79         0.92         0.98
tt     2, 27, 71     0.942        0.35         0.71         0.88         0.97
ss     0, 25, 39     0.230        0.30         0.92         1.00         1.00
ss     2, 22, 73     0.492        0.42         0.69         0.87         0.97
ss     3, 27, 79     0.799        0.46         0.66         0.85         0.97
ff     0, 21, 60     0.311        0.23         0.96         1.00         1.00
ff     0, 29, 85     0.698        0.23         0.94         0.99         1.00
ff     1, 29, 42     1.173        0.26         0.79         0.91         0.98
====== ============= ============ ============ ============ ============ ============

The characterisation read Kvp only at ±20 mV, and the model, the plant and the behavioural oscillator
were straight lines in vctrl, so no bench ever met the step that the probe really makes. The note on Kvp
at range 0 already showed the slope falling above vrest.

Fix
---

The probe now counts twice, once with DN held and once with UP held, and each time with a half-unit
probe leg of the pump instead of code 1. vctrl then sits about 77 mV either side of vrest, and the ratio
of the table's ±75 mV column applies, 0.85 to 1.00 where the old probe gave 0.23 to 0.46. A probe of code 1
held either way (±0.15 V column) needs no new device but spreads from 0.66 to 0.96, which the bandwidth
limits cannot absorb with the rounding of the pump code. A quarter-unit leg would read within 3 %, but the
pump's unit is two fins, so it would need a new unit size for the whole DAC.

The model carries the varactor's measured curve from 0.28 V below vrest to 0.16 V above it at every range,
so the search's count, the lock runs and the step response see what the transistors do, and the settling
run's oscillator uses the same curve. The design note "Pump probe of the band search" gives the design and
its figures.

Lowering vrest by about 70 mV, onto the steepest part of the curve, was weighed on the same curves and not
built. It would make Kvp at range 0 nearly twice as large and Kvp over N much flatter, but a ±0.15 V probe
about the new point still reads only 0.64 to 0.78, and every row measured at vrest would move.
