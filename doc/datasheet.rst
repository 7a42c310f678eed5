Transmit-clock PLL
==================

The transmit-clock PLL is a hybrid integer-N PLL that multiplies a 300 MHz reference by 8 to 16 and delivers
2.4 to 4.8 GHz in 300 MHz steps to the serializer of the ASAP7 serial-link test chip. Its oscillator is a
five-stage differential CML ring DCO. An analog proportional path moves a small varactor on every ring
stage, and a digital integral path moves the fine capacitor bank. The design is pre-layout, on the
predictive FinFET models of the PDK, for a supply of 0.7 V ±5 % and a temperature of −40 to 125 °C.

Every figure in this datasheet comes from the schematic netlists, with the bench or the model that made it
named beside its table.

Margins
-------

The table gives every row of the specification and of our own at each corner, the limit, the least
margin over the corners and the run that makes the figure. A margin is a share of the limit, or of half
the window for a two-sided row, and a row whose limit is zero gives its distance from the limit in its
own unit. A negative margin is a row not met, and every such row stands on ``signoff/pending`` with its
reason. ``benches/margins.py`` writes the table from the ``spec/values.csv`` of a sign-off run, named in
its caption. Rows of the logic and its flow have no corner, so they stand in the tt column.

.. include:: tables/margins.rst

Move to FinFET
--------------

The DCO is carried from "Design of a 1.5 GHz Low Jitter DCO Ring in 28 nm CMOS Process" (Bisiaux et al.,
ECCTD 2020). We kept its structure: five current-steered stages with a symmetric PMOS load, a
supply-independent bias, and MOS-capacitor banks switched at their back plates with thermometer-coded coarse
and binary-coded fine bits. Most sizes and levels had to change, chiefly because the supply fell from 1 V to
0.7 V.

====================== ===================================== ==========================================
Item                   Published design (28 nm planar)       This design (ASAP7 FinFET)
====================== ===================================== ==========================================
supply                 1 V                                   0.7 V, 0.665 V at the slow corner
stages                 5                                     5
frequency              1.13 to 1.54 GHz                      2.4 to 4.8 GHz
single-ended swing     0.6 to 1 V (about 400 mV)             150 to 200 mV at 0.665 V
device size            W/L, lengths of 80 nm to 3 µm         fins, lengths of 21 nm and 42 nm
load                   diode (7 µm) with biased PMOS (4 µm)  diode (336 fins) with biased PMOS (176 fins)
bias                   PMOS and NMOS bias generators         threshold reference, stage replicas,
                                                             swing amplifier, filtered outputs
current ranges         none                                  four, 1 to 2.23 times the range 0 current
capacitor banks        low-VT PMOS, 576 codes                lvt NMOS at 42 nm, 31 coarse units and
                                                             7 fine bits, plus a dither bit
proportional path      none, the DCO is purely digital       one varactor on every stage
====================== ===================================== ==========================================

Supply and swing
~~~~~~~~~~~~~~~~

Each stage stacks a tail device, one side of the pair and the load between vdd and vss. The published cell
has 1 V for this stack and spends 400 mV of it on the swing (section II.B). At the slow corner we have
0.665 V, so the 335 mV that are lost are nearly the whole of the published swing. The on side of the pair
sets the limit: its gate sits near vdd and the tail node one gate-source voltage below, so the pair stays
in saturation only while the swing is smaller than its gate-source voltage less its saturation voltage. We
therefore keep the single-ended swing near 150 to 200 mV at 0.665 V, with at least 80 mV beyond saturation
for the tail and 30 mV for the pair at the output low level.

The swing is held by the bias. An amplifier sets vbp so that a half-stage replica, carrying the whole tail
current on one side, has its low level at a swing reference. The reference is the current of a large copy
of the reference mirror in R4, so it follows the gate-source voltage of the reference device and falls
where the pair's threshold falls. Both load halves are slvt PMOS, the diode half 336 fins and the biased
half 176 fins, which keeps the stage gain above what five stages need at 125 °C.

When cold, the load's threshold rises above a fixed swing, and the diode half of the load then hardly
conducts at the low level. A higher tail current would then lower the frequency. To avoid that, a
diode-connected slvt PMOS of the load's own flavour (N44, 16 fins) sits across R4. When hot it takes about a
tenth of the R4 current, and when cold it lets go, so the swing grows with the load's threshold. The
design notes "Ring bias redesign" and "Ring frequency falls with the tail current at ff" give the circuit
and the attempts behind it.

The table gives the margins at the code nearest 4.8 GHz, from ``python3 benches/bias_dco.py CASE --out
FOLDER`` on commit 1af35b2, whose circuits are those of the sign-off run. The bench starts the DCO alone,
with 2 fF on each output, from the settled bias with the filter in, and measures five cycles. The held-bias
gains are the frequency per volt of vbn and vbp with the other bias nets held on the filter capacitors.
The crossings are SS models at −40 °C and 0.665 V (ss cold), FF models at 125 °C and 0.665 V (ff hot), SS
models with rscale and cscale at 0.8 (ss fast passives) and FF models with them at 1.2 (ff slow passives).
These runs are not part of the sign-off run and were made one case at a time. The CPU row is user plus
system time of each case.

======================== ========= ========= ========= ========= ========= ========= ========= ===========
Figure                   tt        ss        ff        ss cold   ff hot    ss fast   ff slow   Target at
                                                                           passives  passives  0.665 V
======================== ========= ========= ========= ========= ========= ========= ========= ===========
range, coarse, fine      2, 27, 64 3, 28, 64 1, 29, 64 3, 26, 64 1, 29, 64 1, 25, 64 3, 29, 64
frequency (GHz)          4.726     4.857     4.808     4.754     4.910     4.771     4.870
tail current (µA)        790.9     711.5     776.2     819.6     649.9     710.0     808.9
DCO supply current (mA)  5.684     4.942     5.982     5.725     4.971     5.472     5.609
``swing_mv``             178.9     116.3     192.3     190.7     117.0     140.3     171.2     150 to 200
``tail_vds_margin_mv``   193.9     147.5     256.3     128.4     216.5     138.5     261.0     at least 80
``pair_vds_margin_mv``   45.23     70.35     50.64     76.46     37.07     48.84     75.37     at least 30
held vbn gain (GHz/V)    19.36     16.87     0.917     −20.39    35.01     21.99     −39.26    above 0
held vbp gain (GHz/V)    −30.60    −17.82    −70.29    −66.20    −13.35    −13.54    −100.3    below 0
``vbp_filter_offset_mv`` 0.851     2.120     0.260     1.045     −1.772    −0.849    0.694     −1 to 1
CPU (min)                0.561     0.468     0.585     0.520     0.486     0.438     0.571
======================== ========= ========= ========= ========= ========= ========= ========= ===========

``vbp_filter_offset_mv`` is vbp_filter less vbp_drive at the end of the start-up run. The bench exits
with status 1 when vbp_filter has not come within 1 mV of vbp_drive by then, so the runs at ss, ss cold
and ff hot exited with status 1 after printing the figures above. This stands on ``signoff/pending`` as
``bias_filter_offset``.

Two items were open in the runs of the bias work (design note "Ring bias redesign"). At 125 °C the pair
does not steer the whole tail current within the swing, so the swing in oscillation fell under 150 mV at
ss, ff hot and ss fast passives, which stands on ``signoff/pending`` as ``ring_headroom``. The held vbn
gain was still negative at SS −40 °C and with ff slow passives, whose 4.8 GHz code lies in range 3, which
the design review keeps open under finding C14.

Bias
~~~~

The reference current is the gate-source voltage of a 32-fin device (N8) across R1 (1.38 kΩ), carried by
N3 at 8.8 times the current of a unit mirror, while the 16-fin unit mirrors carry about 20 µA at tt. An
error amplifier senses the drain of the reference device and drives the mirror diode, so every PMOS of the
mirror keeps about 0.3 V across it at 0.665 V, and the reference current hardly moves with the supply. A
start-up device pulls the reference up while a copy of the reference device is off, and it lets go at
every corner and at the crossings.

The reference current is mirrored into a one-eighth replica of a stage, and a follower (N23) closes the
loop from the replica drain to the tail gate, so the stage tails run at the replica's drain voltage. Two
range bits switch the gates of two more legs, for 1, 1.38, 1.85 and 2.23 times the range 0 current. Because
tail current and swing both scale with a gate-source voltage over a resistor, the frequency goes roughly as
1/(RC), and mainly the passives spread the bands between corners.

vbn and vbp are filtered near 100 kHz: R5 (8 kΩ) into C3 (200 pF), and R6 (16 kΩ) into C4 (100 pF, to vdd).
The load replica takes the unfiltered amplifier output, so the filter sits outside the swing loop. While
``bias_fast`` is high the ring takes the unfiltered drive levels (vbn_drive and vbp_drive), N54 and N55
open R5 and R6, and each capacitor is charged by a follower of its own:

* N45 and N46, copies of the follower N23 and its sink on the same gates, drive C3 through N47.
* A follower amplifier (N48 to N52) copies vbp_drive and drives C4 through N53.

The drive nodes therefore carry no charging current, and the ring runs at its final frequency within a
fraction of a microsecond after power-up. R7 with C5 (0.25 pF) and R8 with C6 (0.125 pF) load the drive
nodes as the filter branches would, which damps the replica loop and the swing amplifier while the
resistors are open. When ``bias_fast`` falls, the charging paths open and R5 and R6 close, so the filter
takes over from capacitors that already sit at the drive levels. The follower amplifier leaves C4 within
about 2 mV of vbp_drive, and that remainder decays through R6.

The logic holds ``bias_fast`` high for 4096 reference cycles (13.7 µs) after reset, a restart or a range
change, which gives the charging paths time to fill C3 and C4. When it falls the ring steps by up to
1.6 % as the filters take over (the handover step, see the model below), and the search counts nothing
for another 4096 cycles while the step decays.

Frequency control
~~~~~~~~~~~~~~~~~

The banks are MOS capacitors switched at their back plates, as in section II.C, and no switch sits on a ring
node. We use lvt NMOS at 42 nm with the gate on the ring node and source, drain and body tied together as
the back plate. A plate at vss keeps the channel inverted over the swing, and with the plate high only the
overlap remains. The longer device raises this on/off ratio.

================ ======= ================ ============ =================================
Bank             Units   Fins each        Driver fins  Placed on
================ ======= ================ ============ =================================
coarse           31      220              73           stage (k mod 5) + 1 for unit k
fine             7       5 · 2^bit        2 · 2^bit    stage 2
dither           1       5                2            stage 1
varactor         5       73               none         every stage, plate on vctrl
================ ======= ================ ============ =================================

The coarse bank is thermometer coded and spread evenly over the five stages. The binary fine bank sits
whole on one stage, so at the carry from 63 to 64 the coupled charge of the falling and rising plates
cancels on that stage. Each plate has its own plate driver of two inverters, scaled with the plate, and a
code bit of 1 drives its plate high (see the sign table). The varactor is new, since the published DCO is
purely digital. Its plate sits on vctrl, and the loop resistor returns vctrl to vrest, which comes from a
follower of the same flavour and length as the varactor.

DCO range, bands and pushing
----------------------------

Three command benches judge the transistor DCO with the CML-to-CMOS converter as its load. ``dco_tune``
measures every range and coarse band at fine 0 and 127, ``dco_fine`` steps the fine bank through its
single bits and its carries in 20 mismatch seeds, and ``dco_push`` moves the supply by 1 % either way at
the lowest and the highest code. In ``dco_tune`` and ``dco_fine`` the converter drives its real next
stage, one ``clk_buf`` a side into 20 fF of clock wire. Each bench steps the codes inside one transient and
reads the frequency from the zero crossings of all five stage outputs. Every run starts from the DC
operating point of its first code, with ``bias_fast`` as the logic holds it in the state that the bench
stands for, so the bias filters are charged. Every bench prints the ring's drift over each of its
windows. The design note "DCO benches" describes the method and its accuracy.

Mismatch is a threshold offset of 15 mV/√fins on every device of the DCO, drawn from 20 fixed seeds. The
carry from 63 to 64 is read on a grid of at least 200 time steps a period, and the seed with the largest
kick runs once more on a grid of half that spacing, so the bench shows whether the figure moves with the
step.

A band is the span from fine 0 to fine 127 at one range and coarse code. Two neighbouring bands overlap by
the frequency range they share, taken as a share of the larger of their two spans. Within a range the
neighbours are coarse c and c + 1. At a range change the top band of a range is compared with the band of
the next range that overlaps it most. ``overlap_pct`` is the least of these overlaps. At the ss corner
``dco_tune`` also runs the two crossings that set the band ends: the top codes with SS models at −40 °C
and 0.665 V, and the bottom codes with SS models at 125 °C and rscale and cscale at 0.8.

The drift row ``dco_drift`` takes the largest drift of the ring over a window of ``dco_push``, whose
windows are long enough to resolve it. A ring measured in the state it means moves by less than a tenth of
one fine step over the window.

The figures are from ``signoff sim signoff/txpll.toml BENCH --corner C`` in the clean-clone sign-off run of
commit 43b6ca2.

================================ ============ ============ ============ =========================
Figure                           tt           ss           ff           Limit
================================ ============ ============ ============ =========================
lowest frequency (GHz)           1.293        1.424        1.274        at most 2.4
highest frequency (GHz)          6.968        5.551        9.444        at least 4.8
least band overlap (%)           57.00        55.40        49.72        at least 20
top code, SS −40 °C (GHz)                     5.839                     at least 5.04 (ours)
bottom code, ss fast passives                 2.105                     at most 2.28 (ours)
(GHz)
controls that do not raise f     0            0            0            0 (ours)
Kvp at the 4.8 GHz code (GHz/V)  0.944        0.810        1.217
fine reversals, 20 seeds         0            0            0            0
least fine step (LSB)            0.632        0.736        0.448
phase kick, 63 to 64 (ps)        0.641        0.100        1.778        at most 2 (ours)
same seed on the half grid (ps)  0.637        0.100        1.781
pushing (%/%)                    0.154        0.0927       0.216        at most 0.5
``dco_drift`` (ppm/ns)           1.24         1.87         3.32         a tenth of a fine step
                                                                        over the window (ours)
CPU, dco_tune (min)              4.34         4.51         4.86
CPU, dco_fine (min)              8.99         7.71         12.54
CPU, dco_push (min)              0.72         0.54         1.05
================================ ============ ============ ============ =========================

The tuning curves below show every range at fine 0 and fine 127 against the coarse code, with 2.4 and
4.8 GHz marked. ``make plots`` draws them (``model/plots.py``) from the ``band_table.json`` that each
``dco_tune`` run writes to its own folder. Those are fresh runs of their own, so the curves are not the
runs of the table above, and the line at the foot of the picture names them. ``make plots`` runs each
bench under a name of its own (``plot_dco_tune``, ``plot_loop`` and ``plot_model`` in
``build/plots/plots.toml``) with the same command and cells, so that no row is judged in these runs.

.. figure:: plots/dco_tuning.png
   :width: 720

   DCO frequency against the coarse code at tt, ss and ff, from ``make plots`` on commit 1452117
   (``signoff sim build/plots/plots.toml plot_dco_tune --corner C``).

Sign table
----------

Every code and control raises the frequency when it rises, from the detector through the banks.

=============================== ================================================ ===================
Control                         Rising means                                     Frequency
=============================== ================================================ ===================
range (2 · range1 + range0)     more tail current                                rises
coarse code                     one more unit plate high, that capacitor off     rises
fine code (fine0 to fine6)      more fine plate fins high, less capacitance      rises
dither                          one fine step of plate high                      rises
vctrl, against vrest            varactor plate higher, less capacitance          rises
up, from the PFD                current into vctrl                               rises
early, from bb_flop             accumulator counts up, fine code rises           rises
=============================== ================================================ ===================

A code bit of 1 drives its back plate high, which turns that capacitor off, so the plate drivers are
non-inverting. When the reference leads the feedback, up rises first and the charge pump sends current into
vctrl. The varactor capacitance falls and the frequency rises. ``bb_flop`` decides which of up and dn rose
first, so the same case gives early = 1, and the accumulator counts up. Both paths therefore pull a slow DCO
up. Our own row ``dco_raise`` of the ``dco_tune`` bench counts every step that breaks this table.

Control logic
-------------

The logic (``rtl/txpll_ctrl.sv`` with ``txpll_regs``, ``txpll_band_search``, ``txpll_integral``,
``txpll_lock_detect``, ``txpll_edge_counter`` and ``txpll_ref_monitor``) runs on the reference clock. It
takes ``fb`` through one kit ``BUFx2`` placed at the divider's output, so that ``fb`` itself carries only the
probe gate and that buffer. The design note "Control logic" gives its sequences, ports and bench in full.

Band search
~~~~~~~~~~~

After reset, ``start`` or a valid change of ratio, the logic runs the band search with the pump off. Every
decision counts feedback edges over M = 2^count_shift reference cycles (256 after reset), whose target is M
at any N. The search tries the four ranges from the lowest up at coarse 31 and fine 64, and keeps the first
whose count reaches the target. A binary search then brackets the target between two coarse codes, and
counts of both over 32M cycles at fine 64 keep the one nearer the target, so the fine code starts near
mid-scale. The same pair gives the fine codes per coarse unit for the coarse hop.

The chosen band is checked over 8M cycles at fine 0 and at fine 127, and accepted when the target lies at
least a sixteenth of the fine span inside both counts. Otherwise its neighbour is tried, and when that
fails too the search ends with ``cal_fail``. The two counts give the start fine code by interpolation.

Last, the search measures the proportional gain. It counts the band at the start fine code over 32M cycles
with ``probe_dn`` high, which holds the detector's reference input low so that the pump's half-unit probe
leg sinks its current from R, and again with ``probe_up`` high, which holds the feedback input low so that
the leg sources it. vctrl then sits about 77 mV below and above vrest, on the varactor's slope. The UP
count less the DN count is D, the ring's step between the two levels times 32M/(N·f_ref), and the pump
code is PUMP_K·2^count_shift/256 over D, rounded and held to 1 to 31. That holds Kvp·Icp·R/N at vrest
close to one value at every N, range and corner. PUMP_K is 1750 after reset. The design note "Pump probe
of the band search" gives the probe's levels and the bandwidths that it gives.

The probe waits until ``bias_fast`` has been low for 4096 cycles. ``bias_fast`` falls 4096 cycles after the
search's last change of range, usually in the middle of a count, and the search counts nothing for the next
4096 cycles and then starts that count again. The probe therefore runs on filters that took over at least
4096 cycles earlier (about six of their time constants at the slow corner), and the loop starts two probe
counts later still. At the reset windows the search took 45 935 cycles (153 µs) at
N = 16 in the logic bench on commit 9aaeed0 (case ``lock_tt_full_windows``).

When the search ends the logic resets the divider and the PFD, releases the divider on a reference edge,
and enables the pump and releases the PFD on the falling edge after the next one, so the first feedback
edge follows a known reference edge. The integral path starts from the start fine code at the acquisition
step (2^-5 codes a cycle after reset).

Tracking and its exceptions
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Lock is judged over windows of 64 cycles after reset. Lock is declared after two balanced windows in a row
with the fine code off both rails, and the integral step then drops to the tracking step (2^-10 after
reset). When the fine code comes within a sixteenth of the span of a rail, the coarse code steps one unit
and the fine code moves by the measured codes per unit the other way, on the same edge. Once locked, a
whole window with the fine code on a rail, or two one-sided windows in a row, is a loss of lock. A loop
that has not locked 4096 cycles after its enable (64 lock windows) counts as a loss of lock as well. With
``auto_recal`` set, a loss of lock restarts the search, at most three times, and the fourth ends in
``cal_fail``. ``cal_fail`` holds, with the pump off, until ``start`` or a valid new ratio. A DIV write
outside 8 to 16 is refused, the ratio and the lock are kept, and ``err`` is set.

A monitor clocked by the feedback, which runs on with the DCO, watches the reference. When four feedback
edges see the reference's edge count stand still, it holds the pump and the detector at once. Once the
reference returns, the logic sets the sticky ``ref_lost``, drops lock and resumes from its held codes
through a fresh divider release. A reference lost during a search restarts the search. A reference loss
neither sets ``lol`` nor counts as a retry.

With ``hold_band`` set, ``start`` skips the search and enters tracking from the loaded BAND, FINE and
FINE_FRAC, with the pump code from ICP and the integral path at the tracking step. The loop benches enter
this way.

Registers
~~~~~~~~~

The register port is synchronous to the reference. ``reg_read_data`` shows the addressed register one
edge after the address, and unused bits read 0.

======= ========== ===================================================================== ===========
Address Register   Fields                                                                Reset
======= ========== ===================================================================== ===========
0       CTRL       0 start (self-clearing), 1 auto_recal, 2 hold_band, 3 hold_fine,      0
                   4 hold_icp, 5 pump_off
1       DIV        4:0 N, 8 to 16                                                        16
2       ICP        4:0 pump code override, for ``hold_icp`` and the tracking entry       0
3       BAND       1:0 range, 6:2 coarse, for the tracking entry                         0, 16
4       FINE       6:0 fine code, 14:8 codes per coarse unit, for the tracking entry     64, 0
5       GAIN       3:0 acquisition shift, 7:4 tracking shift (step 2^-shift codes)       5, 10
6       WINDOW     3:0 count_shift (4 to 8), 7:4 lock_shift (3 to 8)                     8, 6
7       STATUS     0 lock, 1 lol, 2 cal_done, 3 cal_fail, 4 err, 5 fine_rail,            read only
                   6 searching, 7 ref_lost (sticky), 9:8 recalibrations so far,
                   10 ref_missing
8       BAND_RD    1:0 range, 6:2 coarse, 12:8 pump code                                 read only
9       FINE_RD    6:0 fine code, 14:8 codes per coarse unit                             read only
10      FINE_FRAC  11:0 fraction of the FINE code in 1/4096, for the tracking entry      0
                   and ``hold_fine``
11      PUMP_K     10:0 pump constant K of the search                                    1750
12      PROBE_RD   14:0 probe count D of the last search                                 read only
======= ========== ===================================================================== ===========

Logic bench
~~~~~~~~~~~

The logic bench (``tb/logic.py``, bench ``logic``) runs a reset test in Icarus that fails on any unknown
output, and then closes the RTL through cocotb around the loop model's plant, with the corner tables in
``model/tables/``. The harness drives every pin and reads the status, codes and probe count through the
register port. Its 24 cases are in ``tests/cases/logic/``: lock at every N from 8 to 16 on each corner's
table and on a plant cut to 20 % band overlap, the reset windows, a target above every band, a neighbour
that is taken and one that fails, the retry limit, a refused ratio, a new ratio while locked, the
tracking entry, the acquisition time-out, a held band that cannot reach a new ratio, the reference stopped for 10, 100 and
1000 cycles in lock and once during a search, the registers and overrides (twice, the second time with
the lock window left at 64 when WINDOW shortens the count window), the fine fraction, the bias timer, a
slow drift through a coarse hop, and the plant held beyond either rail. All cases but
``lock_tt_full_windows`` scale the count windows through WINDOW to keep the bench short.

The case ``registers`` is a listed miss. Its WINDOW write also sets 8-cycle lock windows, and the
tracking loop's bang-bang limit cycle runs 6 to 14 signs of one kind, so the lock detector does not
declare lock after the shortened search. The bench prints its failed check as a MISS line and counts it
in ``listed_misses``, not in ``failures``, and ``signoff/pending`` lists it.

The figures are from ``signoff sim signoff/txpll.toml logic`` in the clean-clone sign-off run of commit
43b6ca2.

=============================== ========== ======
Figure                          Value      Limit
=============================== ========== ======
``failures``                    0          0
``reset_unknowns``              0          0
CPU of the bench (min)          2.01
=============================== ========== ======

Proportional path
-----------------

The pump drives ``vctrl``, a 7.5 kΩ resistor returns it to ``vrest``, and a 90 fF ripple capacitor holds
it between comparisons. The pump takes its reference current from a replica of the loop resistor, so that
Icp·R holds over corners. Its five code bits give about 20 µA a step, and its output side is sized so that
the full scale still holds at 0.665 V, and a sixth leg of half a unit serves the band search's probe. The
probe enters the detector through a kit NAND2 and inverter on each input, ``probe_up`` on the feedback
input and ``probe_dn`` on the reference input, so both inputs see the same delay.

``bb_flop`` is an arbiter of up against dn: two identical halves race to pull their node low, the first
input to rise wins, and a latch behind two inverters holds ``early`` until the next comparison. The pump
takes up and dn through equal inverters, and its two steering switches centre its zero-charge point on
the flop's decision. The ``pump_offset`` bench finds both points by a short search, with the detector,
flop and pump at code 6 and the output held at vrest. The corner columns are from ``signoff sim
signoff/txpll.toml pump_offset --corner C`` in the clean-clone sign-off run of commit 43b6ca2. The
crossing columns are runs of their own on commit 1af35b2, ``--corner ss --at temp=-40 --at vdd=0.665``
and ``--corner ff --at temp=125 --at vdd=0.665``. The CPU row counts the ngspice runs only.

==================================== ======= ======= ======= =========== =========== ==============
Figure                               tt      ss      ff      SS −40 °C,  FF 125 °C,  Limit
                                                             0.665 V     0.665 V
==================================== ======= ======= ======= =========== =========== ==============
``zero_charge_offset_ps``            −1.289  0.997   −1.724  −1.778      2.092       −3 to 3 (ours)
flop decision, fb − ref (ps)         0.094   0.114   0.094   0.096       0.093
``flop_offset_ps``                   1.382   −0.883  1.818   1.874       −1.999      −2 to 2 (ours)
ngspice CPU (min)                    1.19    1.20    1.18    1.22        1.22
==================================== ======= ======= ======= =========== =========== ==============

After its nominal runs the bench runs ten fixed mismatch seeds, with ``delvtrand`` of 15 mV/√nfin on
every device of the detector, flop and pump, one comparison every 1.2 ns and six comparisons around the
nominal points. Every corner misses both rows by far, because the up and dn currents of the pump differ
by 5 to 8 % rms and its ``dump`` follower cannot take the difference (design note "Detector and pump
under mismatch"). The sign-off runs the seeds at tt only, where signoff draws its own samples, and the
rows hold there. The table gives the runs at every corner made while the seeds were built, ``signoff sim
signoff/txpll.toml pump_offset --corner C`` on commit 0682c9c (tt, ss) and 28aafb3 (ff), which only changes
how a seed's zero-charge point is fitted far from the nominal one and keeps the nominal rows when a seed
fails. At ff seed 9 could not be measured, so that run gives no worst figures (none in the table). The
same command at tt on commit 5cb196e, after the seeds moved to tt alone, gave 96.575 and −97.191 ps (seed
2) in 5.95 CPU minutes.

=========================================== ============= ============= ============= ==============
Figure                                      tt            ss            ff            Limit
=========================================== ============= ============= ============= ==============
``mismatch_zero_charge_offset_ps`` (seed)   96.587 (2)    59.199 (2)    none          −3 to 3 (ours)
``mismatch_flop_offset_ps`` (seed)          −97.203 (2)   −60.410 (2)   none          −2 to 2 (ours)
seeds outside the zero-charge row           8             7             7 of 9
seeds outside the flop row                  9             10            8 of 9
bench CPU, nominal and seeds (min)          6.37          7.35          6.90
=========================================== ============= ============= ============= ==============

Closed loop on transistors
--------------------------

The whole transistor loop took 31 to 68 CPU minutes a corner in its recorded runs, so the ``loop`` bench
(``benches/loop.py``, called by bench ``loop`` of ``signoff/txpll.toml`` through ``model/bench.py``) uses
the specification's two-run form. Both runs keep the detector, flop, pump and filter at transistor level
on the schematic netlists, and run ``txpll_ctrl`` from its RTL through ``d_cosim`` and Icarus. The bench
first characterises its own corner, as the model bench does, and writes nothing outside its run folder.

The logic enters by the tracking entry, with DIV N, BAND from the table's code run for that N, FINE and
FINE_FRAC at the predicted lock, the pump code that the band search picks at that N on the same table, and
the tracking step of 2^-10 that the logic resets to. Its register writes and the divider's release come on
a train of reference edges 0.4 ns apart, while the divider and detector are held. Every run starts from
the DC operating point of the DCO, so its bias filters are charged. Each corner runs N = 16, and the slow
corner also runs N = 8, where the search takes range 0 and Kvp is lowest.

1. The serializer clock load is measured from 16 kit flop clock pins and 20 fF of wire
   (``benches/clk_buf_load.sp``) and placed on ``clk_p`` and ``clk_n`` as a capacitor.
2. The settling run replaces the DCO, converter, buffers and divider by a behavioural oscillator and
   divider fitted to the bench's table (``benches/loop_oscillator.sp``, ``benches/loop_divider.sp``). It
   closes with the reference 200 ps ahead of the feedback and settles for 30 cycles of pull-in, 60 for the
   walk to the flop's decision point and the final 20, then takes a reference 30 ps later and settles for
   40 cycles more.
3. The transistor check runs the whole deck for ten reference cycles, started from the settled
   accumulator to 2^-12, vctrl and phase offset, and steps the reference 30 ps later at its fourth edge.

The reference enters through 200 Ω into a kit inverter. The only ideal elements in the decks are that
source, the behavioural blocks of the settling run and the XSPICE bridges of the logic, whose outputs have
15 ps edges. The design note "Closed loop in two runs" gives the definition of every figure.

The spur is the 300 MHz component of the oscillator phase of the settling run over its final 20 cycles,
as 20 log10(phi/2). It holds the vctrl ripple of the transistor pump and filter through Kvp, and not what
reaches the ring through its supply or bias. The runs carry no device noise, so no figure here is a random
jitter. Power is the IP's own supply from the second to the tenth reference edge of the transistor check,
and the logic runs in Icarus, so its power is not counted. ``check_drift_ppm_per_ns`` is the drift of the
transistor ring over the open-loop run before the check, with vctrl's share taken out.

The table gives the ``loop`` bench (``signoff sim signoff/txpll.toml loop --corner C``) in the clean-clone
sign-off run of commit 7032486. One ``make loop`` ran beside it, and benches whose code did not change
took about 20 % more CPU than in the run of commit b641439, so the CPU rows run high by about as much. The 4.8 GHz code is the one that the bench's own table (``table.json`` in
its run folder) holds for N = 16, and the N = 8 runs are the settling run and the check at N = 8.

===================================== ======== ========= ========= ========= =================
Figure                                Run      tt        ss        ff        Limit
===================================== ======== ========= ========= ========= =================
4.8 GHz code (range, coarse, fine)    table    2, 27, 76 3, 27, 82 1, 29, 52
pump code, band search at N = 16      table    8         10        6
``pump_charge_ratio``                 table    0.961     1.112     0.871
fb − ref at the closing edge (ps)     settling 199.0     199.2     198.9
``start_offset_ps``                   settling −0.986    −0.829    −1.090    −20 to 20 (ours)
``vctrl_excursion_mv``                settling 170.3     153.4     179.4
``lock_error_ps``, final 20 cycles    settling 4.056     2.608     4.566     at most 10
``sign_flips``, final 20 cycles       settling 8         11        8         at least 1 (ours)
sign changes before the phase step    settling 10        10        10
``spur_dbc``                          settling −57.56    −60.27    −54.55    at most −35
``count_error``                       check    0         0         0         0
``power_mw``                          check    4.381     3.666     4.828     at most 20 at tt
``step_correction_pct``               check    78.93     81.79     99.25
start error of the check (ps)         check    0.012     0.027     −0.108
``check_drift_ppm_per_ns``            open run −4.203    −9.692    1.095
``start_frequency_error_mhz``         model    0.645     0.178     −3.15
``model_error_pct``                   check    15        6.01      3.85      at most 20
pump code at N = 8                    table              16
``n8_start_offset_ps``                N = 8              −0.426
                                      settling
``n8_lock_error_ps``, final 20 cycles N = 8              4.617               at most 10 (ours)
                                      settling
``n8_sign_flips``, final 20 cycles    N = 8              0                   at least 1 (ours)
                                      settling
``n8_count_error``                    N = 8              0                   0 (ours)
                                      check
``n8_check_drift_ppm_per_ns``         N = 8              −7.55
                                      open run
CPU of the characterisation (min)              7.43      8.99      6.95
CPU of the settling run (min)                  7.39      7.83      7.45
CPU of the check (min)                         7.63      6.99      7.64
CPU of the N = 8 runs (min)                              15.8
CPU of the whole bench (min)                   22.9      40.3      22.8
===================================== ======== ========= ========= ========= =================

At N = 8 the loop holds 4.617 ps, but its sign does not change over the final 20 cycles, so the row
``lock_signs_n8`` is not met. It stands on ``signoff/pending`` with its attempts (design note "Closed loop
at N = 8 at the slow corner").

The transistor responses at N = 16, feedback less reference per cycle in ps, with the step at edge 3, are:

===== ========== ========== ========== ========== ========== ==========
Edge  tt, trans. tt, model  ss, trans. ss, model  ff, trans. ff, model
===== ========== ========== ========== ========== ========== ==========
0     −2.53      −2.53      −1.65      −1.65      −2.70      −2.70
1     −1.48      −1.75      −0.03      −0.07      1.45       1.17
2     −1.30      −1.15      −0.75      −0.72      4.10       4.26
3     −31.08     −30.70     −31.40     −31.28     −23.42     −23.22
4     −24.18     −22.79     −23.38     −22.12     −14.93     −14.10
5     −21.17     −16.69     −18.10     −16.45     −8.31      −7.29
6     −16.36     −14.84     −14.21     −12.41     −7.21      −6.21
7     −12.55     −10.90     −9.32      −7.68      −2.65      −1.49
8     −9.72      −7.91      −7.49      −6.10      1.26       2.11
9     −7.58      −5.70      −6.33      −5.08      3.89       5.03
===== ========== ========== ========== ========== ========== ==========

The picture shows the transistor check at tt as ``make plots`` ran it: the phase error at every reference
edge with the model's response to the same step beside it, then vctrl less vrest and the fine code plus
the dither bit through the closed run. The dotted line marks the edge where the reference moves 30 ps
later. ``model/plots.py`` reads ``response.json`` and ``model_response.json`` of the bench's run folder
and the check's own ``wrdata`` file, so the picture comes from a run of its own and not from the table
above.

.. figure:: plots/lock_transient_tt.png
   :width: 640

   Transistor check at tt and the model's response, from ``make plots`` on commit 1452117
   (``signoff sim build/plots/plots.toml plot_loop --corner tt``).

The whole transistor loop stays as the main job (``make loop``, ``CORNER=tt`` by default), outside CI.
It runs the sequence of the settling run with the whole deck on transistors and the logic in Icarus. The
table gives ``make loop`` at tt on commit 3944413. It ran beside the sweeps of the sections below, so its
84.9 CPU minutes (user plus system) and 87.8 minutes of wall time run high.

================================== ====== =================
Figure                             tt     Limit
================================== ====== =================
fb − ref at the closing edge (ps)  199.5
``start_offset_ps``                −0.536 −20 to 20 (ours)
``vctrl_excursion_mv``             177.3
``lock_error_ps``, final 20 cycles 4.474  at most 10
``sign_flips``, final 20 cycles    7      at least 1 (ours)
sign changes before the phase step 8
``spur_dbc``                       −58.58 at most −35
``count_error``                    0      0
``power_mw``                       4.381  at most 20 at tt
pump code                          8
cycle of the phase step            111
``open_drift_ppm_per_ns``          8.435
``loop_devices``                   620
CPU as the bench prints it (min)   84.91
================================== ====== =================

The deck holds these BSIM-CMG devices, counted from the netlists (kit gates by their transistors), over
the plan's 500. The loop bench prints its own count as ``loop_devices``.

=================== ======= ==========================================
Block               Devices Notes
=================== ======= ==========================================
``dco``             333     ring, bias, 44 capacitor pairs, 39 plate drivers
``cml2cmos``        16
``clk_buf`` (two)   8
``divider``         148     four ``div23`` with reset, the range extension, the release flop
probe gates         20      three kit NAND2 and four kit inverters
``pfd``             26
``bb_flop``         20
``charge_pump``     49      with the probe leg
total               620
=================== ======= ==========================================

Loop model
----------

Bandwidth, peaking, lock time and jitter come from a sampled model of the loop, not from transistors.
The model (``model/loop_model.py``, design note "Sampled loop model") steps once a reference cycle and
solves each cycle exactly for its blocks: the pump's charge into R and the capacitance on vctrl as
exponentials with the pump's clip limits, the DCO's phase from its band table, fine step, Kvp and the
varactor's measured curve against vctrl, and the divider firing on whole multiples of N. The integral path, lock detection, coarse hop and the band
search's arithmetic, pump probe included, are copied from the RTL, and the model reads the RTL's reset
values (pump constant, gains and windows) from the RTL files.

Every parameter comes from block runs that the ``model`` bench makes on the same netlists at the same
corner before it runs the model (``model/characterise.py``). Each bench characterises for itself, every
block run starts from the DC operating point of the DCO with the bias filters charged, and nothing is
written outside the bench's run folder. The pump's gain is its charge per ps of phase error from a
detector and pump run at the corner, not its DC current, and the bench prints their ratio as
``pump_charge_ratio``. The table gives the main parameters, from ``signoff sim signoff/txpll.toml model
--corner C`` in the clean-clone sign-off run of commit 43b6ca2.

=================================== =============== =============== ===============
Figure                              tt              ss              ff
=================================== =============== =============== ===============
4.8 GHz code (range, coarse, fine)  2, 27, 76       3, 27, 82       1, 29, 52
fine step at 4.8 GHz (MHz)          3.784           2.774           4.883
dither step at 4.8 GHz (MHz)        3.905           2.729           5.719
Kvp at 4.8 GHz (GHz/V)              0.954           0.799           1.204
varactors on vctrl (fF)             31.00           27.92           34.57
all of vctrl, with Cr, pump, wire   123.9           138.7           109.6
(fF)
vrest (V)                           0.3963          0.3730          0.4325
pump clip limits, top code (V)      0.165, 0.505    0.185, 0.450    0.160, 0.560
pump full scale, code 31 (µA)       583.9           436.3           805.4
``pump_charge_ratio``               0.9608          1.112           0.8712
zero-charge offset, code 6 (ps)     −1.493          0.804           −2.020
flop decision offset (ps)           0.000           0.000           0.000
divider delay, ring to fb, N = 8    48.08           70.90           36.92
(ps)
largest drift of a block run        58.5            −43.8           13.3
(ppm/ns)
CPU of the block runs (min)         3.83            3.36            4.67
=================================== =============== =============== ===============

The bench prints ``pump_charge_ratio``, the drifts and the CPU times. The other figures are those of the
block table that it writes to its run folder (``table.json``), with the offsets as feedback less
reference. The largest drift is that of the band sweep at tt and ff and of one window of the code run at
ss.

The bandwidth and peaking come from the linearised loop (``model/linear.py``) with the band and pump code
that the search picks at each N. The sign's gain grows as the detector jitter falls, so ``bw_min_mhz`` is
taken at the highest detector jitter of the corner's estimate and ``peaking_db`` and ``bw_max_mhz`` at the
lowest (see the jitter estimate below). ``prop_gain_spread_pct`` is the spread of Kvp·Icp·R/N over N = 8
to 16 at the picked pump codes, largest over smallest less one. A search that held the gain exactly would
give 0 %.

The model bench gives three lock times, each the worst over N = 8 to 16 and eight start phases spread
over a DCO period, from the end of the band search. Each run starts with the codes that the mirrored
search finds at that N, releases the divider and enables the pump and detector on the falling reference
edge after it, as the RTL does. Each run lasts 3000 cycles (10 µs). ``lock_settle_us`` is the first cycle
from which every phase error stays within 10 ps to the end of the run, ``lock_declare_us`` the first from
which the logic's lock flag stays set, and ``lock_time_us``, the row, the first from which both hold.

Every lock run also carries the bias filter's handover. The bench measures the ring's step when
``bias_fast`` falls at the codes that the search picks for N = 16 and 8, and the model steps its ring by
that share (linear in frequency between the two) and lets it decay with R6 C4. The run starts with the
handover 20 544 cycles (68.5 µs) behind it, the fewest that the logic allows at the reset windows
(``handover_lead_cycles``). ``handover_lock_time_us`` (our row ``handover_lock``) is the lock time over
N = 8 and 16 alone. The steps come from schematic DCO runs in the ``model`` bench, here those of
``make -j3 model-tables`` on commit fda0e90, and the clean-clone run of commit c32976c gave the same
(design note "Loss of lock at the bias filter's handover"):

=================================== ============ ============ ============
Handover                            tt           ss           ff
=================================== ============ ============ ============
step at the 4.8 GHz code (%)        −0.265       −0.688       +0.835
step at the 2.4 GHz code (%)        +0.886       −0.041       +1.594
vbp_filter − vbp_drive, 4.8 GHz     +0.85        +2.12        +0.26
(mV)
vbp_filter − vbp_drive, 2.4 GHz     −1.01        −7.56        −0.21
(mV)
R6 C4 (µs)                          1.6          2.3          1.02
=================================== ============ ============ ============

``icp_headroom`` is the pump's full-scale current over the largest current that the picked codes use
over N = 8 to 16, both from the pump run at that corner (our row ``pump_headroom``). The figures below
are from the clean-clone sign-off run of commit c32976c, whose CPU includes the mismatch seeds at tt.
The pump code rests on the probe's count, so ``prop_gain_spread_pct`` holds both the rounding of the code
and the varactor's share between the probe's two levels, 0.82 to 0.98 over the ranges (design note "Pump
probe of the band search").

============================== ============ ============ ============ ====================
Figure                         tt           ss           ff           Limit
============================== ============ ============ ============ ====================
pump codes picked, N = 8 to 16 11 to 8      16 to 10     9 to 5
``probe_gain_ratio``           0.8979       0.8606       0.9002       0.8 to 1.25 (ours)
``detector_jitter_high_ps``    2.134        3.033        2.604
``detector_jitter_low_ps``     1.808        2.401        2.257
``bw_min_mhz``                 10.99        13.00        9.115        at least 8
``bw_max_mhz``                 13.33        15.13        12.24        at most 20
``peaking_db``                 0.221        0.0773       0.322        at most 2
``prop_gain_spread_pct``       18.4         13.4         31.2
``lock_time_us``               0.863        0.863        1.080        at most 3
``lock_settle_us``             0.357        0.227        0.490
``lock_declare_us``            0.863        0.863        1.080
``handover_lock_time_us``      0.863        0.650        0.863        at most 3 (ours)
``icp_headroom``               2.67         1.81         3.28         at least 1.5 (ours)
CPU of the whole bench (min)   32.9         21.6         21.6
============================== ============ ============ ============ ====================

At tt the model bench also runs the detector, flop and pump in the ten mismatch seeds of the pump offset
bench, at the pump code that the search picks at N = 16, and locks the loop model with the worst seed's
zero-charge and decision points (``model/spur.py``). The spur is the 300 MHz component of the model's DCO
edges in lock, beside a closed form of the same charge into the loop filter. In the clean-clone sign-off
run of commit 7032486 the worst seed (seed 2, code 8) puts the zero-charge point at 64.92 ps and the
decision at −0.76 ps, so the pump delivers −10.11 fC a comparison in lock. That gives ``mismatch_spur_dbc``
−30.15 dBc (closed form −28.98 dBc), over the −35 dBc that the specification allows, against −62.33 dBc with
the nominal points. The cause is the pump's current matching (row ``pump_offset_mismatch`` on
``signoff/pending``, design note "Detector and pump under mismatch").

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The ``loop`` bench compares the model with the ten cycles of its transistor check at N = 16. The model
runs the same step from the same ratio, range, coarse code, pump code, accumulator, vctrl and first phase
error, with its DCO taken from the table's code run and the pump and detector released on the falling
edge. The check's start frequency is not known from the table alone, so the model fits it to the three
edges before the step (``start_frequency_error_mhz``) and adds it to its DCO. ``model_error_pct`` is the
largest difference of the two phase errors (feedback less reference edge) over the edges from the step on,
divided by the step, in percent. For example, transistor errors of −30.0, −21.5 and −15.2 ps against model
errors of −30.0, −23.0 and −15.0 ps give 5 %. The figures are in the table of the closed loop above, and
the design note "Model against the transistor step" takes the responses apart.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an
estimate from simulated sensitivities and device noise (``model/noise.py``, method in the design note
"Linearised loop and jitter estimate"). Every run starts from the DC operating point with ``bias_fast``
low, as in lock, so the ring has the bias that it has in lock. The DCO's impulse sensitivity comes from 20
kicks of 1.25 fC in one transient, its noise sources from ``.noise`` at 20 held phases of the ring, and
the bias's noise through its measured frequency gains, with the filter in. The pump, loop resistor, sign
quantisation, delta-sigma dither, divider, PFD and flop and the reference (−150 dBc/Hz floor) enter
through the closed-loop transfer functions of ``model/linear.py``.

The estimate prints the ring's figure of merit (``ring_fom_dbc_hz``) and refuses its result only when that
figure lies beyond the physical bound of any ring, 10 log(7.33 kT/1 mW), which is −166.3 dBc/Hz at −40 °C
and −163.9 dBc/Hz at 125 °C (design note "The bound on a ring's figure of merit"). A poorer ring only
raises the estimate, and the row judges it.

The ASAP7 model cards carry no flicker parameters, so the flicker in ``jitter_ps`` is BSIM-CMG's default,
which puts the ring's 1/f³ corner at 2.6 to 20 kHz (``ring_flicker_corner_khz``). A real 7 nm ring will have
far more. The estimate therefore also gives ``jitter_flicker3mhz_ps``, with the flicker of every ring
device scaled so that the ring's 1/f³ corner lies at an assumed 3 MHz. That figure is an assumption, not a
simulation. ``detector_jitter_high_ps`` is the detector jitter that the loop settles on with that flicker,
and ``detector_jitter_low_ps`` the one from the simulated sources alone. Both are in the table of the loop
model above.

The table gives the estimate at 4.8 GHz, rms from 10 kHz to 100 MHz, from ``signoff sim
signoff/txpll.toml model --corner C`` in the clean-clone sign-off run of commit 7032486. Every figure is a
model estimate.

============================== ========== ========== ========== ========================
Source                         tt (ps)    ss (ps)    ff (ps)    Limit or budget
============================== ========== ========== ========== ========================
DCO devices                    1.339      2.136      1.553
bias and vrest                 0.645      0.590      0.926
delta-sigma dither             0.682      0.508      0.970
charge pump                    0.246      0.227      0.269
loop resistor                  0.136      0.136      0.141
reference                      0.103      0.109      0.101
divider, PFD and flop          0.101      0.129      0.0833
sign quantisation              0.0676     0.0605     0.0963
``jitter_ps``, total           1.667      2.296      2.081      at most 5 (stretch 3.5)
``jitter_flicker3mhz_ps``      2.015      2.949      2.453      assumed 1/f³ corner
============================== ========== ========== ========== ========================

============================ ============= ============= ==============
Figure                       tt            ss            ff
============================ ============= ============= ==============
``ring_fom_dbc_hz``          −150.3        −146.7        −148.8
``ring_fom_bound_dbc_hz``    −165.2        −163.9        −166.3
``ring_flicker_corner_khz``  6.405         2.612         19.96
DCO at 1 MHz, alone (dBc/Hz) −82.67        −78.21        −81.50
DCO at 1 MHz, with bias      −80.72        −77.75        −77.80
(dBc/Hz)
held vbn, vbp gain (GHz/V)   17.76, −29.19 16.01, −17.11 −12.06, −60.14
``noise_drift_ppm_per_ns``   0.310         −2.55         3.17
noise runs (CPU min)         2.59          1.93          3.83
============================ ============= ============= ==============

The held gains are those of the noise runs at the table's 4.8 GHz code. At ff the held vbn gain of the
noise run is negative (range 1, coarse 29, fine 52), while ``benches/bias_dco.py`` on commit 1af35b2 gives
+0.917 GHz/V at fine 64 (see the table under Supply and swing).

The picture shows the output phase noise of every source at tt in lock, with the free-running DCO and
bias for comparison. ``make plots`` draws it (``model/plots.py``) from the ``noise.json`` that the
estimate writes to the model bench's run folder. It comes from a model run of its own, whose jitter by
source is in the legend and may differ in the last digits from the table above.

.. figure:: plots/phase_noise_tt.png
   :width: 640

   Output phase noise by source at tt, an estimate, from ``make plots`` on commit 1452117
   (``signoff sim build/plots/plots.toml plot_model --corner tt``).

Wire loads doubled
------------------

No analog block is drawn on ASAP7, so the wire-load study stands in for the layout. Every local net
carries an estimated wire load of ``cwire*max(cscale,1)``, 0.15 fF at every corner and more where the
capacitors run slow. ``make wires`` runs every bench of the sign-off configuration at tt, ss and ff twice,
once as signed off and once with ``cwire`` at 0.3 fF (``signoff sim signoff/txpll.toml BENCH --corner C
--at cwire=0.3e-15``), each run in its own folder under ``build/wires``, and writes the table below
(``benches/sweeps.py``). Margins are a share of the limit, or of half the window for a two-sided row, and
a row whose limit is zero gives its distance from the limit in its own unit. The runs were made on
commit 3944413, four side by side and beside other runs, 408.0 CPU minutes in all, so their CPU times
say little.
A row at one corner only (``corners`` in the configuration) is given there alone.

.. include:: tables/wire_loads.rst

Most margins hardly move, because 0.15 fF more on a net is small beside the device and bank capacitance
that the ring, the detector and the pump already carry. What did move:

- The DCO's top code is 0.2 to 0.3 % slower. At ss the highest frequency is 5.537 GHz with doubled loads,
  1.153 times 4.8 GHz. An extracted ring runs at 0.45 to 0.8 of its bare schematic, so a drawn ring of
  this schematic would reach only 2.5 to 4.4 GHz at ss. The range will have to be won back once a layout
  exists.
- The divider at ss shows one runt at N = 8 with 6.3 GHz at its input, which fails ``divider_ratio`` and
  ``divider_reset`` there although every ratio counts right. The runt is on ``rst_retimed``, the output
  of the kit flop that retimes the release of cell 0. The extra load on its input delays the release
  into the flop's metastable window at the bench's fixed release phase. The same window exists at
  0.15 fF, about 5 ps earlier, where the bench's phases miss it. It moves with any sizing, so no size was
  changed. A second flop after the first would give it a whole period to settle (design note "Release
  window of the divider's reset flop"). The check at 1.25 times the search's top frequency (6.81 GHz,
  ``divider_fast``) passes at every corner.
- The flop's decision against the pump's zero-charge point moves most at ss (``flop_offset`` −0.884 to
  −1.417 ps, 29 % margin left), because the zero-charge point moves later (0.997 to 1.511 ps) while the
  flop's decision hardly moves. At ff, where the margin is thinnest, it goes from 1.818 to 1.849 ps.
- The fine carry kick at ff grows from 1.778 to 1.896 ps, 5 % under its limit. The runs do not show which
  net's load moved it.
- The loop bench at ff with doubled loads first stopped in its own reading of the settling run, where
  ngspice stepped below the 7 digits that it prints of time and of the oscillator's phase. The readers
  now drop a row that repeats the one before it, and the run on commit ead736c locked within 4.672 ps.
- In the loop, the spur at tt falls from −57.56 to −61.68 dBc and at ss rises from −60.27 to −58.82 dBc.
  The model's agreement at tt goes from 15 to 7.42 %. Its figure is the largest difference over single
  cycles of the step response, so the bang-bang sign pattern of one run moves it by several per cent.
- The mismatch rows at tt move by about 8 % with the loads (zero-charge point 96.57 to 104.5 ps,
  ``mismatch_spur`` −30.15 to −28.22 dBc), and stay missed at both loads.

Crossings of the ranges
-----------------------

Before the corners count as closed, each block's shortest bench runs once at the crossings that the
specification's ranges allow: SS models at −40 °C and 0.665 V (slow and cold), FF models at 125 °C and
0.665 V (fast and hot at low supply), and passives against transistors (SS models with rscale and cscale
at 0.8, FF models with them at 1.2). ``make crossings`` runs ``dco_push``, ``dco_tune``, ``divider``,
``pump_offset``, ``model`` and ``loop`` with ``signoff sim signoff/txpll.toml BENCH --corner C --at ...``,
and the bias bench ``benches/bias_dco.py CASE``, each in its own folder under ``build/crossings``, and
writes the table below (``benches/sweeps.py``). A run that gave no figure is listed with its exit status.
The mismatch seeds run only at the typical corner, so no mismatch row appears here. These runs are
outside CI, and they ran beside other work on the machine.

.. include:: tables/crossings.rst

The crossings found two faults of the DCO benches, both mended (design note "DCO benches at the
crossings"):

- At FF with slow passives the ring runs at 0.818 GHz at its lowest code, and the benches' 600 ps windows
  held no whole half period. A window that holds none is now run again with longer windows, which
  measure a ring down to about 0.6 GHz. The range there is 0.818 to 5.819 GHz.
- At SS −40 °C the check that every control raises the frequency read fine bit 0 on a ring still ringing
  after the step from fine 95 to fine 0. The Kvp run now settles for 8 periods after a fine step of 32
  codes or more. The figures at tt, ss and ff did not move.

Two cases stay open and stand on ``signoff/pending`` as ``crossing_characterisation``. The model's block
runs, which the ``model`` and ``loop`` benches both start with, find no DC operating point for the band
sweep at SS −40 °C, and at FF with slow passives the band run's window in range 0 holds too few zero
crossings of the 0.82 GHz ring. The DCO benches measure the ring at both crossings, so the ring runs there.
The runs are of commit 3944413 and took 145.3 CPU minutes in all. Every row that ran was met at every
crossing but three, all with fast passives at ss, and all three stand on ``signoff/pending``:

- The search there picks pump code 20 at N = 8, so the pump's full scale is only 1.43 times the largest
  code used (``pump_headroom``, ours). The probe's levels there are −55.6 and +66.0 mV and it reads 0.86
  to 0.91 of Kvp. On the tables of these runs no pump constant holds this row and ``bandwidth_low`` at FF
  125 °C together (``crossing_probe_headroom``). The bandwidth itself, 10.93 to 11.96 MHz, is met.
- The loop at N = 16 (code 12) holds 2.996 ps but its sign never changes in the settling run
  (``lock_signs``, ``crossing_lock_signs``).
- The loop at N = 8 holds 8.144 ps but does not change its sign, as at ss (``lock_signs_n8``).

The thinnest margins that are met are ``bandwidth_low`` at FF 125 °C, 8.364 MHz (4.6 %), and the flop's
decision against the pump's zero-charge point: ``flop_offset`` reads −1.999 ps at FF 125 °C and 1.874 ps
at SS −40 °C against a window of ±2 ps. The divider met every row at every crossing. The bias bench gave
the same figures as in the table under Supply and swing, with the vbp filter offset over 1 mV at SS
−40 °C and FF 125 °C (``bias_filter_offset``) and the swing under 150 mV at FF 125 °C and SS with fast
passives (``ring_headroom``).

Run time
--------

The table gives the CPU time (user plus system) of each bench a corner in the clean-clone sign-off run
of commit c32976c, as each bench prints it (for ``divider`` the ngspice runs only). Every bench
characterises and runs for itself. The ten mismatch seeds run at tt only, in ``pump_offset`` and in
``model`` (8.46 of its 32.9 minutes). The two handover runs add 2.2 to 2.7 minutes to each ``model``
bench.

=================== ================ ================ ================ ======
Bench               tt (min)         ss (min)         ff (min)         In CI
=================== ================ ================ ================ ======
``loop``            41.9             61.1             40.3             yes
``model``           32.9             21.6             21.6             yes
``dco_tune``        11.61            11.69            13.91            yes
``dco_fine``        25.63            26.81            38.00            yes
``divider``         3.38             2.71             2.82             yes
``pump_offset``     9.99             2.70             2.14             yes
``dco_push``        2.01             1.87             3.19             yes
``logic``           10.46, once                                        yes
=================== ================ ================ ================ ======

The whole ``.ci/run`` took 391.4 CPU minutes (user 23344 s, system 141 s) and 68.3 minutes of wall time on
8 cores with nothing else running, far over the 150 CPU minutes allowed. The benches whose code did not
change took about 1.8 times as long as in the run of commit 7032486 (210.3 CPU minutes), for example
``loop`` at tt 41.9 against 22.9 and ``dco_tune`` at tt 11.61 against 7.12 minutes, so the machine ran
that much slower. The logic bench's searches now wait for the bias filters, and it has three more cases.
The item stands on ``signoff/pending`` as ``ci_cpu`` (design note "CPU time of the sign-off run"). The
verdict was ``SIGNOFF OPEN``, 35 of 42 items met. Every row was met except the three mismatch rows,
``lock_signs_n8`` and the three rows of the logic's flow, which is not built yet, and all seven stand on
``signoff/pending``.
