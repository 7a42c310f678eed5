Pump probe of the band search
=============================

Design
------

The loop's bandwidth is set by the proportional gain Kvp Icp R / N, and Kvp spreads widely over ranges
and corners, so the band search measures the product itself. After the band and the start fine code are
chosen, it counts the band at the start code over 32M cycles with ``probe_dn`` high, and again with
``probe_up`` high. Both counts run with the pump at code 0 and its probe leg on, a sixth DAC leg of one
fin against the unit's two, so the pump carries about half a unit (design note "Detector and pump").

``probe_dn`` gates the detector's reference input through a kit NAND2 and inverter, so the detector never
sees a reference edge, DN stays set from the next feedback edge and the leg sinks its current from R.
``probe_up`` gates the feedback input through an identical pair, UP stays set from the next reference edge
and the leg sources its current into R. A NAND2 of the two inverted probe signals switches the leg on for
either. vctrl settles at vrest − Ip,dn R and then at vrest + Ip,up R with the time constant of R and all of
vctrl's capacitance (about 1 ns), well within the 32 cycles that every count waits before it starts.

The varactor's slope is not a constant. vrest sits on the upper shoulder of its C-V curve, and above
vrest + 50 mV the varactor has little capacitance left to lose (design note "Pump probe past the
varactor's slope"). Two levels about 77 mV either side of vrest keep both counts on the slope, and the
curve's bend on one side largely cancels the other's. The difference D, the UP count less the DN count,
is then

    D = [f(vrest + Ip,up R) − f(vrest − Ip,dn R)] 32M / (N f_ref) = s Kvp (Ip,up + Ip,dn) R 32M / (N f_ref),

where s is the share of the straight line that the curve gives between the two levels, and the pump code
K'/D (K' = K 2^count_shift / 256) gives

    Kvp Icp R / N = K' f_ref Icp(code) / (32M s (Ip,up + Ip,dn)).

That is the same at every N, range and corner as far as s, the probe leg's share of a unit and the pump's
linearity hold. The model's search reads the same counts from the varactor's measured curve, so its pump
codes are those that the logic computes on transistors.

============================ ================================================================
Item                         Value
============================ ================================================================
probe window                 32M cycles each way, 8192 after reset, 2048 in the logic bench
pump code during the probe   0 (``PROBE_CODE`` in ``txpll_band_search``), probe leg on
probe leg                    1 fin, half of the unit's 2
pump constant K              1750 (PUMP_K after reset)
============================ ================================================================

Levels and share
----------------

The figures below come from the ``model`` runs of ``make model-tables`` on commit 40851fe (``signoff
sim signoff/txpll.toml model --corner C``). The probe currents are the pump deck's, with every code bit
low and the output at vrest. The measured share is the code run's, with vctrl held at the two levels on
the code nearest 4.8 GHz, and it is the row ``probe_gain`` (bound 0.8 to 1.25). The range columns give s
from each range's curve at coarse 31, fine 64, and the last row compares the model's step at the code
run's codes with the measured one.

================================= ========== ========== ==========
Figure                            tt         ss         ff
================================= ========== ========== ==========
Ip,up, Ip,dn (µA)                 10.28,     9.18,      13.92,
                                  10.37      7.52       14.14
levels, vctrl − vrest (mV)        −77.8,     −67.7,     −84.9,
                                  +77.1      +82.6      +83.5
step at the 4.8 GHz code (MHz)    131.6      103.3      183.4
Kvp times the span (MHz)          146.6      120.0      203.8
``probe_gain``, measured          0.898      0.861      0.900
s, range 0                        0.981      0.936      0.984
s, range 1                        0.914      0.858      0.890
s, range 2                        0.872      0.832      0.836
s, range 3                        0.854      0.826      0.818
model's step less measured        −2.9 %     −4.1 %     −1.1 %
================================= ========== ========== ==========

At ss the pump carries 1.6 µA up and 0.9 µA down at code 0, and the probe leg adds to that, so its up
and down currents differ and the levels are not symmetric. s falls from range 0 to range 3 because the
ring's swing and common mode move vrest along the curve with the range. Its spread over ranges and
corners, 0.82 to 0.98, is the part of the bandwidth spread that the probe leaves.

Headroom
--------

The pump run of the same tables puts the top code's clip limits (90 % of its current) at −231 to
+109 mV about vrest at tt, −188 to +77 mV at ss and −273 to +127 mV at ff. Both levels lie inside them
but the UP level at ss, 5.6 mV beyond. The limits describe a current 40 to 60 times the probe leg's,
though, and a one-off DC sweep of the pump leaf at code 1 (commit c740667) held 90 % of its current up to
0.565 V at ss, 190 mV above vrest. The leg carries half that current, so both directions stay in
compliance at every corner.

The twin gates were checked in a one-off transient of the seven probe gates of ``spice/txpll.sp``, with
their wire loads, into the pfd leaf, both inputs driven from one edge, at tt, ss and ff. With both probes
low the two detector inputs rise and fall within 0.001 ps of each other, and the gates add 17.16, 24.36
and 12.63 ps to both. With ``probe_up`` high the feedback input stays below 1.4 mV, and with ``probe_dn``
high the reference input does. The rows ``pump_offset`` and ``flop_offset`` are measured on the pfd leaf,
so they do not see the gates at all.

Bandwidth
---------

With K at 1750 the same runs give:

=============================== ============ ============ ============ ====================
Figure                          tt           ss           ff           Limit
=============================== ============ ============ ============ ====================
pump codes, N = 8 to 16         11 to 8      16 to 10     9 to 5
``bw_min_mhz``                  10.99        13.00        9.115        at least 8
``bw_max_mhz``                  13.33        15.13        12.24        at most 20
``peaking_db``                  0.221        0.0773       0.322        at most 2
``icp_headroom``                2.67         1.81         3.28         at least 1.5 (ours)
``prop_gain_spread_pct``        18.4         13.4         31.2
=============================== ============ ============ ============ ====================

The least margins are 13.9 % at the low end (ff) and 24 % at the high end (ss). The spread that is left
comes from s and from rounding codes as small as 5 at ff. ``icp_headroom`` stays at 1.5 or more up to
code 19 at ss, so K could rise by about a sixth, but 1750 already keeps both ends inside the limits with
room, and it stays.
