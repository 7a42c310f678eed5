Pump probe of the band search
=============================

Design
------

The loop's bandwidth is set by the proportional gain Kvp Icp R / N. The old search took the pump code
from N and the counted fine span, which holds Kvp only as far as Kvp follows the fine slope, and that
ratio spreads from 135 to 293 codes/V over ranges and corners. The search now measures the product
itself. After the band and the start fine code are chosen, it counts the band at the start code over
32M cycles with the pump off, and again with the pump at code 1 held into R. The difference D is
Kvp Icp(1) R 32M / (N f_ref), and the pump code K'/D (K' = K 2^count_shift / 256) then gives

    Kvp Icp R / N = K' f_ref Icp(step) / (32M Icp(1)),

which is the same at every N, range and corner, as long as the pump's codes stay close to linear.

To hold the current into R the logic raises ``pump_probe``. In ``spice/txpll.sp`` it gates the
detector's feedback input through a NAND2 and an inverter from the kit, so with the probe high the
detector never sees a feedback edge, UP stays set from the next reference edge and the pump sources
its current into R. The reference input passes an identical NAND2 and inverter, whose second input
is driven by an INVx1 as the probe gate's is. vctrl then settles at vrest + Icp(1) R with the time
constant of R and all of vctrl's capacitance (about 1 ns), well within the 32 cycles that every count
waits before it starts. When the probe count ends, the pump is turned off and the detector reset, and
the normal divider reset and release follow.

============================ ================================================================
Item                         Value
============================ ================================================================
probe window                 32M cycles, 8192 after reset, 2048 in the logic bench
probe code                   1 (``PROBE_CODE`` in ``txpll_band_search``)
vctrl step Icp(1) R          0.153 V at tt, 0.152 V at ss, 0.166 V at ff
count resolution             one count, 0.27 to 1.1 % of D at the reset windows
pump constant K              1750 (PUMP_K after reset)
============================ ================================================================

Headroom
--------

The table's vctrl clip limits describe the top code, which needs far more headroom than code 1. We
swept the charge_pump leaf's output at code 1 with UP on at each corner, the same DC sweep as the
pump deck of the model's characterisation, and took the highest output voltage at which the current
stays at 90 % of its value at vrest. This was a one-off ngspice run of the leaf netlist from
``make netlists`` at commit c740667, outside the benches (2.4 CPU s in all).

====== ======= ============= ===================== ====================== ========
Corner vdd (V) Icp(1) (µA)   vrest + Icp(1) R (V)  90 % compliance to (V) Margin
====== ======= ============= ===================== ====================== ========
tt     0.700   20.4          0.550                 0.625                  75 mV
ss     0.665   16.9          0.528                 0.565                  37 mV
ff     0.735   27.7          0.599                 0.675                  76 mV
====== ======= ============= ===================== ====================== ========

Code 2 would put vctrl at 0.67 to 0.76 V, above the compliance at every corner, so code 1 is the only
usable probe. The slow corner's 37 mV is the thinnest margin. The plant of the loop model runs the
probe with vctrl unclipped at the top for this reason.

We checked the twin gates in a one-off transient of the five kit gates into the pfd leaf, both
inputs driven from one edge, at tt, ss and ff. With pin B of both NAND2s driven by an INVx1 the two
detector inputs rise and fall within 0.001 ps of each other. With pin B of the reference twin tied to
vdd, the feedback came 0.46, 0.69 and 0.30 ps later at tt, ss and ff. The gates add 14.3, 19.6 and
10.7 ps to both inputs. The rows ``pump_offset`` and ``flop_offset`` are measured on the pfd leaf, so
they do not see the gates at all.

Choice of the constant
----------------------

``model/linear.py`` gives the closed-loop bandwidth from a table, with the band and pump code that
``loop_model.search()`` picks as the RTL does, probe included. On the committed tables in
``model/tables`` a constant of 1750 gives these figures over N = 8 to 16, at the sign's gain for a
detector jitter of 0.5 ps and of 2.3 ps (the highest that the jitter estimate gives):

====== ========================== ========================== =============== =====================
Corner Bandwidth, 0.5 ps (MHz)    Bandwidth, 2.3 ps (MHz)    Peaking (dB)    Pump codes, N = 8..16
====== ========================== ========================== =============== =====================
tt     11.98 to 13.12             11.10 to 12.24             0.74 at most    11 to 7
ss     10.73 to 12.10             10.06 to 11.43             0.64 at most    19 to 8
ff     11.63 to 14.08             10.70 to 12.99             0.93 at most    7 to 5
====== ========================== ========================== =============== =====================

With the old pump code and constant 1887 the same tables gave 8.32 to 19.3 MHz. What is left of the
spread comes from rounding the pump code, which is 5 to 19, and from Kvp changing a little between
the probe's 0.15 V step and the small signal. The constant cannot go higher. At ss and N = 8 the
search picks code 19, whose current leaves the pump's full scale 1.54 times larger, and code 20 would
fall under the 1.5 that the ``pump_headroom`` row asks. That code is 19 from (1750 + 46) // 92, so a
probe count 4 % lower on a new table would give 20. These figures came from the committed tables at
commit c740667 (under a CPU second).

Pump gain as charge per ps
--------------------------

The committed tables give the pump's gain as its DC current. The detector run gives 0.74 to 0.79 of it
as charge per ps of phase error, and tables made by the new characterisation carry that as
``icp_charge_a``, which ``model/linear.py`` then uses. To see where the constant stands on such a
table, we scaled ``icp_a`` of the committed tables by 0.74 and by 0.79 into ``icp_charge_a`` and ran
the linear loop of the jitter branch at 2.3 ps of detector jitter (a one-off script, under a CPU
second):

================= ============== ============== ============== ===========================
Charge over DC    tt (MHz)       ss (MHz)       ff (MHz)       Full scale over largest code
================= ============== ============== ============== ===========================
0.74, K = 1750    8.09 to 8.88   7.32 to 8.26   7.84 to 9.44   1.54
0.79, K = 1750    8.65 to 9.50   7.83 to 8.85   8.37 to 10.09  1.54
0.74, K = 2000    9.26 to 10.18  8.35 to 9.26   9.08 to 10.86  1.35
0.74, K = 2200    10.27 to 11.52 9.13 to 10.16  9.90 to 11.38  1.25
================= ============== ============== ============== ===========================

The lowest figure is always ss at N = 8, in range 0 where Kvp is lowest, and there the two rows
pull apart. That point reaches 8 MHz at code 21 with a charge share of 0.74 (20 at 0.79), while the
full scale stays 1.5 times the largest code only up to code 19 (1.54, against 1.47 at code 20 and
1.40 at 21). No constant meets both with the present pump. We kept 1750, which meets both rows on
the committed tables. Once the tables carry the charge gain, centring the bandwidth near 12 MHz
takes a constant near 2400 and a pump whose full scale is about 1.3 times the present one.
