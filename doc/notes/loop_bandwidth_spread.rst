Loop bandwidth over ratios and corners
======================================

The proportional path sets the bandwidth, with a crossover of about Kvp·Icp·R/(2π·N). The band search
now measures that gain itself. With the band chosen, it counts the band at its start fine code with the
pump's half-unit probe leg sinking from R and again with it sourcing into R, and the difference is the
varactor's step between the two levels, 0.82 to 0.98 of Kvp at vrest times the same span (design note
"Pump probe of the band search"). The pump code is the reset constant over that difference, so
Kvp·Icp·R/N comes out nearly the same at every ratio, range and corner, apart from that share and the
rounding of the code.

Once the gain is held, the bandwidth follows it almost alone. ``linear.bandwidth_at_gain`` sets the pump
current at each ratio so that Kvp·Icp·R/N is exactly the given value, on the corner's own table and at the
corner's detector jitters (tables and jitters of the ``model`` runs of commit fb0c259):

================== ====================== ====================== ======================
Kvp·Icp·R/N (MHz)  tt (MHz, dB)           ss (MHz, dB)           ff (MHz, dB)
================== ====================== ====================== ======================
50                 9.02 to 9.16, 0.35     8.98 to 9.07, 0.21     8.93 to 9.10, 0.33
60                 10.96 to 11.08, 0.25   10.98 to 11.05, 0.15   10.86 to 11.00, 0.24
65                 11.97 to 12.08, 0.22   12.02 to 12.08, 0.13   11.87 to 12.00, 0.20
80                 15.18 to 15.27, 0.15   15.32 to 15.37, 0.09   15.05 to 15.15, 0.14
90                 17.48 to 17.56, 0.12   17.69 to 17.74, 0.07   17.32 to 17.41, 0.11
================== ====================== ====================== ======================

Each cell gives the least bandwidth over N = 8 to 16 at the high detector jitter, the greatest at the
low one, and the greatest peaking. About 65 MHz centres the loop at 12 MHz, and any held gain from about
51 to 88 MHz keeps 15 % of margin at both ends of 8 to 20 MHz. What is left to spread the rows is the
rounding of the pump code, which ``prop_gain_spread_pct`` shows.

Detector jitter of the rows
---------------------------

The sign's gain falls as the detector's jitter rises, so the rows are taken at the jitters that the
corner's estimate gives (design note "Linearised loop and jitter estimate"). ``bw_min_mhz`` uses the
detector jitter with the ring's flicker at the assumed 3 MHz corner, and ``bw_max_mhz`` and
``peaking_db`` the one from the simulated sources. Before this, both used 0.5 ps, which gave the widest
loop and overstated the low end by up to 1.1 MHz.

Results
-------

Each column is ``signoff sim signoff/txpll.toml model --corner C`` on the schematic netlists. "Fine-span
search" is commit fb0c259, with the pump code from the counted fine span. "Probe search" is the merge of
the new band search (commit dfcabac), with the reset constant at 1750.

=============================== ============ ============ ============ ============ ============ ============
Figure                          tt, fine     ss, fine     ff, fine     tt, probe    ss, probe    ff, probe
                                span         span         span
=============================== ============ ============ ============ ============ ============ ============
pump codes, N = 8 to 16         9 to 11      12 to 14     7 to 11      7 to 11      8 to 19      5 to 7   
``detector_jitter_high_ps``     2.18         2.98         2.98         2.46         3.74         3.43  
``detector_jitter_low_ps``      1.88         2.42         2.66         2.04         2.84         2.92  
``bw_min_mhz``                  10.52        7.246        16.53        11.09        9.983        10.60  
``bw_max_mhz``                  16.79        16.74        18.58        12.28        11.40        12.92  
``peaking_db``                  0.242        0.293        0.109        0.210        0.132        0.193 
``prop_gain_spread_pct``        50.9         111          10.1         9.14         12.1         19.1  
CPU of the bench (min)          4.88         4.48         5.51         4.86         4.44         6.13   
=============================== ============ ============ ============ ============ ============ ============

On the fine-span search ss misses the low end at N = 9 (7.25 MHz), where range 0 holds the lowest Kvp
over the fine slope. On the probe search every row holds, with the least margin
24.8 % at the low end (ss, N = 8) and 35 % at the high end (ff). The spread of Kvp·Icp·R/N falls from 10 to
111 % to 9 to 19 %, and what is left is the rounding of pump codes 5 to 19. Note that at ss N = 8 takes
code 19, which leaves ``icp_headroom`` at 1.54 against its bound of 1.5.

These tables carry the pump's DC current. The pump delivers 0.74 to 0.79 of it as charge per second of
phase error, and ``model/linear.py`` takes ``icp_charge_a`` where a table holds it. With 0.77 of the DC
current put into the same tables by hand (``icp_charge_a``), the reset constant of 1750 gives 7.56 to
9.77 MHz over the three corners, under the limit at the low end, and a constant near 2300 to 2400 gives
9.9 to 14.0 MHz. That is above the 2047 that the 11-bit constant holds, and it raises the code at ss,
N = 8, to about 25, beyond the pump's headroom.

Pump code from the fine span
----------------------------

This is how the search chose the pump code before the probe, and why it could not hold the rows.

The proportional path sets the bandwidth, with a crossover of about Kvp·Icp·R/(2π·N). The band search
set the pump code to the pump constant, then held in the ICP register, over the fine span that it counted
in 2048 cycles, so the code rose with N and fell with the fine gain. If Kvp kept a fixed ratio to the fine
slope, N and the fine gain would drop out and every ratio and corner would get the same bandwidth. The
ratio did not hold. At the bands that the search picked it was:

========== ============ ============ ============ ============
Corner     range 0      range 1      range 2      range 3
========== ============ ============ ============ ============
tt         179          234          262 to 263
ss         135          239          278          292 to 293
ff         257          272 to 276
========== ============ ============ ============ ============

The unit is fine codes per volt, from the tables of the ``model`` runs with the rebuilt swing reference.
It spans 2.17:1, and with the sampled loop's own change over N the bandwidths spread about 2.5:1 before the pump
code is rounded. The limits of 8 to 20 MHz allow 2.5:1, so the margin at both ends is decided by how the
codes round.

Cause
~~~~~

With a 10 kΩ loop resistor the band search used codes 3 to 8 of 31, and one code step was 12 to 33 % of
the bandwidth. With the constant at 900, ss at N = 8 got 7.61 MHz (clean-clone sign-off run of commit
10fc788). A constant high enough to lift it rounded ff at N = 16 up to 19.87 MHz, so no constant kept
more than 0.6 % of margin at both ends.

The rebuilt swing reference of the ring bias (design note "Mismatch seeds whose ring stops") then lowered
the ratio at ss range 0 from 187 to 135 codes/V and at ff range 0 from 305 to 257, while the other ranges
moved by less than 10 %. Kvp at the top of ss range 0 fell from 0.324 to 0.253 GHz/V with the fine step
nearly unchanged. We did not separate which device of the bias moved it. At ss range 0 the sign's own
gain then carries a large part of the loop (4.3 MHz at code 1), and each code adds little.

Fix
~~~

The loop resistor went to 7.5 kΩ, the ripple capacitor to 90 fF and the reset pump constant to 1887, and
the codes used were 7 to 14. The resistor and capacitor stay. The probe search later set the constant to
1750 (design note "Pump probe of the band search").

The pump takes its unit current from ``Rreplica`` (32 kΩ times rscale), and the loop resistor carries the
same rscale, so Icp·R holds over corners for any ratio of the two resistors. The ratio only sets how much
loop gain one code carries, and so where the codes round.

With 6 kΩ, 120 fF and the constant at 1810 the new tables gave 6.71 MHz and 1.86 dB at ss (N = 8 and 9),
and the largest constant of the register (2047) still only 7.37 MHz. We then swept the resistor from
6.5 to 14 kΩ in steps of 250 Ω, with the constant over every value up to 2047 at each, on the three
tables through ``model/linear.py`` (the resistor and capacitor scaled in the tables, as in the attempts
below). Every resistor left at most 4 % at both ends, and which ones did depends on the rounding: 7 kΩ,
8 kΩ and 9.5 kΩ gave no constant that holds both rows, while 7.5 kΩ held them from 1877 to 1897 with at
least 2 %, and 12.75 kΩ from 1043 to 1075. We took 7.5 kΩ, the smallest change, and 1887 in the middle of
its window. A tracking step of 2^-9 instead of 2^-10 lifted ss to 8.55 MHz at 6 kΩ but peaked 2.53 dB.

The ripple capacitor keeps the time constant of R and all of vctrl at tt near what it was (0.93 ns against
0.92 ns). The pole against the largest crossover Kvp·Icp·R/(2π·N) at the picked codes is then:

========== ================ ================ ================ ==========
Corner     R (kΩ)           vctrl (fF)       ripple pole      pole / f_c
========== ================ ================ ================ ==========
tt         7.5              124.2            171 MHz          12.4
ss         9.0              138.1            128 MHz          9.4
ff         6.0              111.0            239 MHz          15.8
========== ================ ================ ================ ==========

At ss the pole is 9.4 times the crossover, a little under the 10 that we aim at. The model's bandwidth
and peaking include it.

Weights of the pump code by range, which held both rows in 98 to 100 % of perturbed tables on the first
bias, do not help on these tables. Range 0 serves ss at N = 8 and 9 and ff up to N = 14, and ss at N = 8
needs code 17 or more at a span of 139 counts while ff at N = 14 needs 9 or less at 253, so one weight
for range 0 leaves about 1 % at both ends. They were not built.

Results
~~~~~~~

Each column is ``signoff sim signoff/txpll.toml model --corner C`` on the schematic netlists, with the
ring bias of the note "Mismatch seeds whose ring stops", 7.5 kΩ, 90 fF and the constant at 1887.

============================== ============ ============ ============ ====================
Figure                         tt           ss           ff           Limit
============================== ============ ============ ============ ====================
pump codes picked, N = 8 to 16 9 to 11      12 to 14     7 to 11
``bw_min_mhz``                 11.40        8.317        17.36        at least 8
``bw_max_mhz``                 17.30        17.22        19.28        at most 20
``peaking_db``                 0.787        1.16         0.511        at most 2
``lock_time_us``               0.863        0.863        0.863        at most 3
``icp_headroom``               2.67         2.05         2.70         at least 1.5 (ours)
CPU of the bench (min)         9.3          8.0          10.1
============================== ============ ============ ============ ====================

The margins are 4.0 % at the low end (ss, N = 8) and 3.6 % at the high end (ff, N = 13). The CPU
includes the characterisation, which CI then shared with the ``loop`` bench. Each bench now
characterises for itself.

Two ``loop`` runs with the same netlists (``signoff sim signoff/txpll.toml loop --corner C``) used the
code that the band search picks at N = 16 on the corner's table, 9 at tt and 12 at ss:

================================= =========== =========== ====================
Figure                            tt          ss          Limit
================================= =========== =========== ====================
``lock_error_ps``                 3.35        3.06        at most 10
``sign_flips``, final 20 cycles   12          10          at least 1 (ours)
``start_offset_ps``               −2.96       −2.31       −20 to 20 (ours)
``spur_dbc``                      −55.1       −57.3       at most −35
``power_mw``                      4.30        3.57        at most 20 at tt
``count_error``                   0           0           0
``model_error_pct``               30.6        25.5        at most 20
CPU of the bench (min)            22.6        20.8
================================= =========== =========== ====================

With 6 kΩ and the first bias, two runs at ss gave one and two sign changes in the final 20 cycles, and
the first missed the count by one, because the last ``clk_p`` edge fell 1.2 ps after the check's window
closed while the loop won back the 30 ps step.

Attempts
~~~~~~~~

Each cell gives the least and greatest bandwidth (MHz) and the peaking (dB) over N = 8 to 16.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss
     - ff
     - From
   * - 10 kΩ, constant 1560 to 900, tracking step 2^-10, acquisition step 2^-5
     - 8.50 to 11.59, 1.59
     - 7.61 to 11.84, 1.38
     - 12.72 to 15.67, 1.18
     - sign-off run of commit 10fc788
   * - 10 kΩ, constant 1000 (0.6 % of margin, no constant from 900 to 2047 gives more)
     - 8.50 to 12.68, 1.31
     - 8.53 to 12.94, 1.09
     - 14.65 to 19.87, 0.80
     - ``model/linear.py`` on the committed tables
   * - 5 kΩ and 167 fF, constant 2045 (the best up to 2047)
     - 9.00 to 12.43, 1.35
     - 7.97 to 12.51, 1.13
     - 15.04 to 19.54, 0.88
     - ``model/linear.py``, R and C scaled in the committed tables
   * - 6 kΩ and 120 fF, constant 1810, first ring bias
     - 9.61 to 12.69, 1.21
     - 8.55 to 13.71, 1.06
     - 15.80 to 18.75, 0.84
     - ``model`` runs on the first bias
   * - 6 kΩ and 120 fF, constant 1810, rebuilt swing reference
     - 9.01 to 12.91, 1.31
     - 6.71 to 13.48, 1.86
     - 13.08 to 15.09, 0.77
     - ``model`` runs on the rebuilt swing reference
   * - 6 kΩ and 120 fF, constant 2047, rebuilt swing reference
     - 9.85 to 14.99, 1.09
     - 7.37 to 14.63, 1.46
     - 14.90 to 17.30, 0.62
     - ``model/linear.py`` on the tables of those runs
   * - as above with the tracking step at 2^-9
     - 11.16 to 15.78, 1.95
     - 8.55 to 15.33, 2.53
     - 15.85 to 18.29, 1.14
     - ``model/linear.py`` on the same tables
   * - 7.5 kΩ and 90 fF, constant 1887, rebuilt swing reference
     - 11.40 to 17.30, 0.79
     - 8.32 to 17.22, 1.16
     - 17.36 to 19.28, 0.51
     - ``model`` runs above

Half the resistor needed a constant above the 11 bits that the constant then had in the ICP register
before ss at N = 8 reached 8 MHz. The scaled tables move ``r_ohm``, ``cr_f`` and ``c_vctrl_f`` only, which is all that the
resistor and capacitor change in the table. For 6 kΩ on the first bias and for 7.5 kΩ on the rebuilt swing reference
they gave the figures of the runs to the third digit.
