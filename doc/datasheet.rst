Transmit-clock PLL
==================

The transmit-clock PLL is a hybrid integer-N PLL that multiplies a 300 MHz reference by 8 to 16 and delivers
2.4 to 4.8 GHz in 300 MHz steps to the serializer of the ASAP7 serial-link test chip. Its oscillator is a
five-stage differential CML ring DCO. An analog proportional path moves a small varactor on every ring
stage, and a digital integral path moves the fine capacitor bank. The design is pre-layout, on the
predictive FinFET models of the PDK, for a supply of 0.7 V ±5 % and a temperature of −40 to 125 °C.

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

The swing is held by the bias. An amplifier sets vbp so that a replica of half a stage, carrying the
whole tail current on one side, drops a fixed share of the gate-source voltage of the reference device:
158 mV at ss, 179 mV at tt and 197 mV at SS models and −40 °C. The target falls where the pair's threshold
falls, which keeps the pair in saturation. Both load halves are slvt PMOS, the diode half 336 fins and the
biased half 176 fins, which keeps the stage gain above what five stages need at 125 °C.

The stage gain follows the swing target closely, so the target must hold under mismatch. It is the current
of a large copy of the device that feeds the reference resistor, in a second resistor, and the tails are
copies of the same mirror. Over the 20 mismatch seeds of the fine bench the target spreads by 3 % (one
sigma) at every corner, and the least stage gain at the 4.8 GHz code, from operating points of the whole
DCO, is 1.58 at tt, 1.38 at ss and 1.49 at ff, against the 1.236 that five stages need. The design note
"Mismatch seeds whose ring stops" gives the steps that led there.

The table gives the margins at the code nearest 4.8 GHz, from ``benches/bias_dco.py`` (one 12 ns run a
column, five cycles measured after 6 ns, the DCO alone with 2 fF on each output and ``bias_fast`` high).
The last two columns are crossings of the specification's ranges: SS models at −40 °C and 0.665 V, and SS
models at 125 °C and 0.665 V with rscale and cscale at 0.8.

======================= ========== ========== ========== ========== ========== ===============
Figure                  tt         ss         ff         SS −40 °C  SS, 0.8    Target at 0.665 V
======================= ========== ========== ========== ========== ========== ===============
range, coarse, fine     2, 27, 64  3, 30, 64  1, 28, 64  2, 31, 64  1, 27, 64
frequency (GHz)         4.714      4.851      4.943      4.877      4.803
tail current (µA)       772        682        764        662        675
DCO supply current (mA) 5.53       4.74       5.85       4.79       5.21
``swing_mv``            173.8      130.8      169.5      174.9      141.6      150 to 200
``tail_vds_margin_mv``  199.1      148.2      267.6      154.2      141.9      at least 80
``pair_vds_margin_mv``  49.9       56.1       76.0       86.8       45.4       at least 30
======================= ========== ========== ========== ========== ========== ===============

Every margin is met. The swing in oscillation is under 150 mV at ss and with fast passives, because at
125 °C the pair does not steer the whole tail current within the swing. This stands on
``signoff/pending`` as ``ring_headroom``. The half-scale load replica and the larger swing reference
raised the DCO supply current at tt by about 0.9 mA.

Bias
~~~~

The reference current is the gate-source voltage of a 32-fin device across 1.38 kΩ, about 0.19 mA at tt,
and the 16-fin mirrors carry about 20 µA. An error amplifier senses the reference device and drives the
mirror diode, so every PMOS of the mirror keeps about 0.3 V across it at 0.665 V. The reference current then
moves by less than 0.01 % for 1 % of supply, and the swing target by 0.17 to 0.19 %, where the first bias,
whose mirror was in triode, moved by 1.3 to 1.5 %. A start-up device pulls the reference up
while a copy of the reference device is off, and it lets go at every corner and at both crossings (start
node 11 to 19 mV, leakage under 0.01 nA).

The reference current is mirrored into a one-eighth replica of a stage, and a follower closes the loop from
the replica drain to the tail gate, so the stage tails run at the replica's drain voltage. Two range bits
switch the gates of two more legs, for 1, 1.38, 1.85 and 2.23 times the range 0 current. Because tail
current and swing both scale with a gate-source voltage over a resistor, the frequency goes roughly as
1/(RC), and mainly the passives spread the bands between corners.

vbn and vbp are filtered near 100 kHz (8 kΩ into 200 pF, and 16 kΩ into 100 pF to vdd). While
``bias_fast`` is high, the ring takes the unfiltered bias, which settles in 2 to 3 ns after power-up and
within a few ns after a range change, while the capacitors follow through the resistors. The logic holds
``bias_fast`` high through the search and for 4096 reference cycles (13.7 µs) after reset, a restart or a
range change, so the filters have settled before the bypass drops, also at a tracking entry. The bias design note "Ring
bias redesign" gives the circuit, its noise and every figure by corner.

Frequency control
~~~~~~~~~~~~~~~~~

The banks are MOS capacitors switched at their back plates, as in section II.C, and no switch sits on a ring
node. We use lvt NMOS at 42 nm with the gate on the ring node and source, drain and body tied together as
the back plate. A plate at vss keeps the channel inverted over the swing, and with the plate high only the
overlap remains. The longer device raises this on/off ratio. The ring current was raised by about 1.6 for
phase noise, and the banks with it.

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

Three command benches judge the transistor DCO with the CML-to-CMOS converter as its load and
``bias_fast`` held high. ``dco_tune`` measures every range and coarse band at fine 0 and 127, ``dco_fine``
steps the fine bank through its single bits and its carries in 20 mismatch seeds, and ``dco_push`` moves
the supply by 1 % either way at the lowest and the highest code. Each bench steps the codes inside one
transient and reads the frequency from the zero crossings of all five stage outputs. The DCO bench note
"DCO benches" describes the method and its accuracy (readings about 0.1 to 0.3 % low against a run with a
2 ps step). Mismatch is a threshold offset of 15 mV/√fins on every device of the DCO, drawn from 20 fixed
seeds.

A band is the span from fine 0 to fine 127 at one range and coarse code. Two neighbouring bands overlap by
the frequency range they share, taken as a share of the larger of their two spans. Within a range the
neighbours are coarse c and c + 1. At a range change the top band of a range is compared with the band of
the next range that overlaps it most. ``overlap_pct`` is the least of these overlaps.

The three benches run in CI. The figures are from ``signoff sim signoff/txpll.toml BENCH --corner C`` on
the schematic netlists with the rebuilt swing reference, one bench and corner a run. In ``dco_tune`` and
``dco_fine`` the converter drives its real next stage, one ``clk_buf`` a side into 20 fF of clock wire,
since bare converter outputs switched in about a picosecond and stopped every run at ff with a time step
too small (design note "DCO bench traps").

================================ ============ ==================== ==================== ===============
Figure                           tt           ss                   ff                   Limit
================================ ============ ==================== ==================== ===============
lowest frequency (GHz)           1.295        1.421                1.372                at most 2.4
highest frequency (GHz)          6.928        5.227                10.04                at least 4.8
least band overlap (%)           57.2         56.9                 50.0                 at least 20
controls that do not raise f     0            0                    0                    0 (ours)
Kvp at the 4.8 GHz code (GHz/V)  0.994        0.825                1.299
fine reversals, 20 seeds         0            0                    0                    0
least fine step (LSB)            0.509        0.745                0.513
phase kick, 63 to 64 (ps)        0.53         0.09                 2.14                 at most 2 (ours)
pushing (%/%)                    0.194        0.269                0.232                at most 0.5
CPU, dco_tune (min)              4.4          4.5                  4.2
CPU, dco_fine (min)              5.1          4.5                  7.5
CPU, dco_push (min)              1.1          0.9                  1.4
================================ ============ ==================== ==================== ===============

At the ss corner ``dco_tune`` also runs the crossings that set the band ends. SS models at −40 °C and
0.665 V reach 5.992 GHz at the top code (our row ``dco_high_cold``, at least 5.04), and SS models at
125 °C with rscale and cscale at 0.8 reach 2.025 GHz at the bottom code (our row
``dco_low_fast_passive``, at most 2.28).

Every seed now runs at every corner. With the first bias, seed 13 at ss and seed 10 at ff stopped once
the bias settled, because offsets in the bias lowered the swing target and with it the stage gain (design
note "Mismatch seeds whose ring stops").

One result is open. The phase kick at ff is 2.14 ps on seed 1, over our limit of 2 ps. The kick of that
seed moves with the time step (+2.14 ps at the bench's 4.46 ps, +0.50 ps at 3.3 ps, −0.94 ps at 2.23 ps
and −1.49 ps at 1.115 ps), so the bench does not resolve it at ff. The crossings push up to 0.79 %/% at
the top code in the bias runs (0.67 up and 0.79 down at SS −40 °C, 0.46 and 0.50 with fast passives),
against 1.07 %/% with the first swing reference. Pushing at ss fell from 0.662 to 0.405 %/% once the vbp
filter switch stopped leaking into vbp in fast mode (design note "vbp filter switch leaked in fast
mode"), and to 0.269 %/% with the rebuilt swing reference.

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
up. Our own row ``dco_raise`` of the ``dco_tune`` bench counts every step that breaks this table. Note that
the model's block runs at ss found Kvp negative at range 0, coarse 31 (see Loop model).

Control logic
-------------

The logic (``rtl/txpll_ctrl.sv`` with ``txpll_regs``, ``txpll_band_search``, ``txpll_integral`` and
``txpll_lock_detect``) runs on the reference clock. After reset it searches the band with the pump off. It
tries the four ranges from the lowest up and keeps the first whose band brackets the target, finds the
coarse code by binary search over 256-cycle counts, checks the band over 2048 cycles at fine 0 and 127
with an eighth of the fine span to spare, and tries the neighbour before it gives up with ``cal_fail``.
The same counts give the fine gain, from which it sets the pump code (the pump constant of the ICP
register over the counted fine span) and the start fine code. Codes per coarse unit come from
8192-cycle counts of the chosen code and its neighbour at fine 64, for the coarse hop.

When the search ends it resets the divider and the PFD, releases the divider on a reference edge, and
enables the pump and releases the PFD on the falling edge after the next one. A detector released while
the reference is high would miss that edge and read the next feedback edge a whole period early. The
registers, the lock detector and the tracking entry are given in the design note "Control logic". At
reset the pump constant is 1887, the acquisition step 2^-5 and the tracking step 2^-10 codes a cycle,
which the loop model below centres in the bandwidth window at every corner.

The logic bench (``tb/logic.py``, bench ``logic``) closes the RTL in Icarus through cocotb around the
model's plant, with the corner tables in ``model/tables/``. Its 15 cases are in ``tests/cases/logic/``:
lock at every N from 8 to 16 at each corner's table, a target above every band, a band that the fine code
cannot reach, loss of lock with recalibration and the retry limit, a refused ratio, a new ratio while
locked, the tracking entry with a fine fraction, the bias timer, a slow drift through a coarse hop, and the
plant held beyond either rail. All
but one case scale the count windows through the WINDOW register (64, 512 and 2048 cycles) to keep the
bench near two CPU minutes; ``lock_tt_full_windows`` runs the reset windows. In the sign-off run of
commit 9e68570 the case ``drift_coarse_hop`` failed on the renewed tt table, because the plant's
interpolation between measured coarse codes put a kink at the chosen code and the hop overshot by 18 fine
codes (design note "Loss of lock after a coarse hop in the drift case"). With the plant's chosen range
refitted through its three measured codes, the sign-off run of commit 10fc788 gave 0 failed checks and
no output unknown after reset, in 0.9 CPU minutes. The sign-off run of commit 6804c85, on the tables of the
rebuilt swing reference and 7.5 kΩ with the constant at 1887, gave the same in 2.2 CPU minutes on a slower
machine.

Proportional path
-----------------

The pump drives ``vctrl``, a 7.5 kΩ resistor returns it to ``vrest``, and a 90 fF ripple capacitor holds
it between comparisons. The pump takes its reference current from a replica of the loop resistor, so that
Icp·R holds over corners. Its output side now has twice the fins, which gives a full scale (code 31) of
585, 436 and 807 µA at tt, ss and ff, against 535 and 369 µA at tt and ss in the first pump
(``benches/charge_pump.sp``, output at vrest). At vrest + 100 mV the top codes still lose up to 14 % of
their up current at ss, and codes up to 11 stay within 5 % at every corner.

``bb_flop`` is an arbiter of up against dn: two identical halves race to pull their node low, the first
input to rise wins, and a latch behind two inverters holds ``early`` until the next comparison. The pump
takes up and dn through equal inverters, and its two steering switches centre its zero-charge point on
the flop's decision. The ``pump_offset`` bench finds both points by a short search, with the detector,
flop and pump at code 6 and the output held at vrest. The figures are from ``signoff sim
signoff/txpll.toml pump_offset --corner C`` on the schematic netlists. The crossings used ``--corner ss
--at temp=-40`` and ``--corner ff --at temp=125 --at vdd=0.665``.

==================================== ======= ======= ======= =========== =========== ==============
Figure                               tt      ss      ff      SS −40 °C   FF 125 °C,  Limit
                                                                         0.665 V
==================================== ======= ======= ======= =========== =========== ==============
``zero_charge_offset_ps``            −1.29   0.99    −1.74   −1.73       2.00        −3 to 3 (ours)
flop decision, fb − ref (ps)         0.09    0.11    0.09    0.10        0.09
``flop_offset_ps``                   1.38    −0.88   1.83    1.83        −1.91       −2 to 2 (ours)
CPU of the bench (min)               3.2     3.3     3.0     2.7         3.0
==================================== ======= ======= ======= =========== =========== ==============

The zero-charge point moves about 3.7 ps between −40 °C and 125 °C, which is why the flop row keeps only
0.1 to 0.2 ps of margin at ff and at both crossings.

Closed loop on transistors
--------------------------

The whole transistor loop took 31 to 61 CPU minutes a corner, so the ``loop`` bench (``benches/loop.py``,
called by bench ``loop`` of ``signoff/txpll.toml`` through ``model/bench.py``) uses the specification's
two-run form. Both runs keep the detector, flop, pump and filter at transistor level on the schematic
netlists, and run ``txpll_ctrl`` from its RTL through ``d_cosim`` and Icarus. The logic enters by the
tracking entry: ``hold_band`` set, BAND, FINE and FINE_FRAC loaded from the corner's 4.8 GHz code, DIV 16,
the pump code that the band search picks at N = 16 on the corner's table (codes 9, 12 and 7 in the run
below)
and a tracking step of 2^-8 codes a cycle (the bench's own register values, a faster step than the reset
value of 2^-10). Its register writes and the divider's release come on a train
of reference edges 0.4 ns apart, while the divider and detector are held.

1. The serializer clock load is measured from 16 kit flop clock pins and 20 fF of wire
   (``benches/clk_buf_load.sp``) and placed on ``clk_p`` and ``clk_n`` as a capacitor.
2. The model's characterisation of the same corner gives the band table, the 4.8 GHz code, the fine and
   dither steps, Kvp, vrest, the varactor capacitance and the divider delay.
3. The settling run replaces the DCO, converter, buffers and divider by a behavioural oscillator and
   divider fitted to that table (``benches/loop_oscillator.sp``, ``benches/loop_divider.sp``). It closes
   with the reference 200 ps ahead of the feedback and settles for about 150 cycles (30 of pull-in, 100 for
   the walk to the flop's decision point and the final 20), takes a reference 30 ps later and settles
   for 40 cycles more.
4. The transistor check runs the whole deck for ten reference cycles, started from the settled
   accumulator to 2^-12, vctrl and phase offset, with the same 30 ps step at the second cycle.

Each run is placed by a short run with pump code 0 that finds the first feedback edge after the release.
The reference enters through 200 Ω into a kit inverter. The only ideal elements in the decks are that
source, the behavioural blocks of the settling run and the XSPICE bridges of the logic, whose outputs have
15 ps edges. ``doc/notes/loop_two_runs.rst`` describes the runs and the definition of every figure.

Both runs follow the product's sequence. FINE_FRAC carries the fraction of the 4.8 GHz code, so the
integral path no longer walks off a lost fraction (design note "Fine fraction at the tracking entry").
``bias_fast`` comes from the logic, whose bias timer keeps the bypass on for 4096 cycles after the
entry, longer than either run (design note "Bias filter at the tracking entry").

The table gives the ``loop`` bench of one whole sign-off run (``signoff run signoff/txpll.toml``, called
by ``.ci/run`` in a fresh clone of commit 6804c85 with an empty HOME), on the schematic netlists. At each
corner the ``loop`` bench characterised the blocks and the ``model`` bench read its table.

============================================ ========== ======== ======== ======== ==================
Figure                                       Run        tt       ss       ff       Limit
============================================ ========== ======== ======== ======== ==================
4.8 GHz code (range, coarse, fine)           table      2, 27,   3, 29,   1, 27,  
                                                        80.81    85.79    87.50   
pump code, band search at N = 16             table      9        12       7       
fb − ref at the closing edge (ps)            settling   197.0    197.7    195.6   
``start_offset_ps``                          settling   −3.0     −2.3     −4.4     −20 to 20 (ours)
``vctrl_excursion_mv``                       settling   186.6    174.7    199.2   
``lock_error_ps``, final 20 cycles           settling   3.35     3.06     3.56     at most 10
``sign_flips``, final 20 cycles              settling   12       10       11       at least 1 (ours)
sign changes before the phase step           settling   14       10       12      
``spur_dbc``                                 settling   −55.1    −57.3    −51.5    at most −35
``count_error``                              check      0        0        0        0
``power_mw``                                 check      4.30     3.57     4.76     at most 20 at tt
``step_correction_pct``                      check      75.6     66.3     41.4    
start error of the check (ps)                check      −0.22    −0.13    −0.25   
``model_error_pct``                          check      30.6     25.5     63.9     at most 20
CPU of the characterisation (min)                       5.4      5.6      6.2     
CPU of the settling run (min)                           13.4     15.6     15.1    
CPU of the check (min)                                  11.8     10.0     12.0    
CPU of the whole bench (min)                            32.1     32.8     34.9    
============================================ ========== ======== ======== ======== ==================

The transistor responses, feedback less reference per cycle from the edge before the step, are:

===== ========== ========== ========== ========== ========== ==========
Edge  tt, trans. tt, model  ss, trans. ss, model  ff, trans. ff, model
===== ========== ========== ========== ========== ========== ==========
0     −1.96      −1.96      −2.08      −2.08      −1.79      −1.79
1     −30.01     −29.40     −31.98     −31.40     −32.15     −29.71
2     −24.16     −22.38     −24.23     −22.90     −24.09     −18.69
3     −17.23     −14.16     −17.93     −16.08     −19.00     −11.14
4     −15.07     −11.08     −13.79     −11.19     −20.01     −10.25
5     −11.23     −6.01      −13.35     −10.09     −17.35     −5.50
6     −11.31     −5.24      −11.56     −7.09      −16.08     −2.22
7     −9.02      −1.81      −10.48     −4.86      −15.80     0.01
8     −10.26     −2.21      −10.08     −3.28      −19.99     −2.71
9     −8.81      0.37       −12.16     −4.52      −19.58     −0.39
===== ========== ========== ========== ========== ========== ==========

The first two cycles after the step agree within 2.5 ps at tt and ss and 5.4 ps at ff. The transistors
then stay 9 to 20 ps early, while the model returns to within about 5 ps of zero. In the runs before the
bias and loop filter changes the same pattern came from a static offset of 1.5 to 3 MHz between the
transistor DCO at the settled accumulator and the table that the settling run and the model share
(design notes "Start of the transistor check" and "Model against the transistor step"). We have not taken
this run's responses apart. ``model_agreement`` stands on ``signoff/pending``. The correction has the right
sign at every corner.

The spur is the 300 MHz component of the oscillator phase of the settling run over its final 20 cycles,
as 20 log10(phi/2). It holds the vctrl ripple of the transistor pump and filter through Kvp, and not what
reaches the ring through its supply or bias. The runs carry no device noise, so no figure here is a
random jitter. Power is the IP's own supply from the second to the tenth reference edge of the
transistor check, with ``bias_fast`` still high from the bias timer, and the logic runs in Icarus, so its power is not counted.

The whole transistor loop stays as the main job (``make loop``, ``CORNER=tt`` by default), outside CI.

The bench took 32 to 35 CPU minutes a corner in that run, against 13 to 15 in the run of commit 10fc788
on a faster machine and the 15 we planned. The detector does not converge with a time-step limit above
2 ps (loop note "Settling run time step"). The deck holds 586 BSIM-CMG devices, over the plan's 500,
after the bias redesign and the divider's release flop.

=================== ======= ==========================================
Block               Devices Notes
=================== ======= ==========================================
``dco``             321     ring, bias, 44 capacitor pairs, 39 plate drivers
``cml2cmos``        16
``clk_buf`` (two)   8
``divider``         148     four ``div23`` with reset, the range extension, the release flop
``pfd``             26
``bb_flop``         20
``charge_pump``     47
total               586
=================== ======= ==========================================

Loop model
----------

Bandwidth, peaking, lock time and jitter come from a sampled model of the loop, not from transistors.
The model (``model/loop_model.py``, design note "Sampled loop model") steps once a reference cycle and
solves each cycle exactly for its blocks: the pump's charge into R and the capacitance on vctrl as
exponentials with the pump's clip limits, the DCO's phase from its band table, fine step and Kvp, and the
divider firing on whole multiples of N. The integral path, lock detection, coarse hop and the band
search's arithmetic are copied from the RTL, and the model reads the RTL's reset values (pump constant,
gains and windows) from the RTL files.

Every parameter comes from block runs that the ``model`` bench makes on the same netlists at the same
corner before it runs the model (``model/characterise.py``). The table gives the main ones, from the
characterisations of ``signoff sim signoff/txpll.toml model --corner C`` on the schematic netlists
(``make model-tables``), which wrote the committed tables.

=================================== =============== =============== ===============
Figure                              tt              ss              ff
=================================== =============== =============== ===============
4.8 GHz code (range, coarse, fine)  2, 27, 80.81    3, 29, 85.79    1, 27, 87.50
fine step at 4.8 GHz                3.78 MHz        2.88 MHz        4.90 MHz
dither step at 4.8 GHz              4.30 MHz        3.45 MHz        6.07 MHz
Kvp at 4.8 GHz                      0.972 GHz/V     0.824 GHz/V     1.294 GHz/V
varactors on vctrl                  31.3 fF         27.3 fF         36.0 fF
all of vctrl (with Cr, pump, wire)  124.2 fF        138.1 fF        111.0 fF
vrest                               0.397 V         0.375 V         0.433 V
pump clip limits (top code)         0.165, 0.505 V  0.185, 0.450 V  0.160, 0.560 V
pump full scale (code 31)           584 µA          436 µA          805 µA
zero-charge offset (code 6)         −1.48 ps        0.89 ps         −2.03 ps
flop decision offset                0 ± 1 ps        0 ± 1 ps        0 ± 1 ps
divider delay (ring to fb, N = 8)   48.4 ps         69.6 ps         35.6 ps
CPU of the block runs               6.4 min         5.7 min         6.2 min
=================================== =============== =============== ===============

The ``model`` and ``loop`` benches of one corner share a single characterisation. The first of them to
start runs it, and the other waits and reads its table from ``build/cache/tables/``. The table is filed
under a digest of the corner's header and settings, the netlists without their comment lines and the
characterisation's own sources and decks, so any change of a device, a deck or the code runs it again.

The pump code that the band search picks comes from N and the counted fine span of the chosen band, so
it follows the fine gain. The proportional gain then holds where Kvp and the fine slope scale together,
which they do within a range (about 10 %). Between ranges and corners they do not. At the bands that the
search picks, the ratio of Kvp to the fine slope is 179 to 263 codes/V at tt, 135 to 293 at ss and 257 to
276 at ff, and it rises with the range. Before the codes are rounded the bandwidths over N and the
corners then spread about 2.5:1, as wide as the limits, so the rounding of the pump code decides the
margin at both ends (design note "Loop bandwidth over ratios and corners").

With the first constant (1560) and a tracking step of 2^-8, the model gave 16.5 to 21.8 MHz and 2.21 dB at
tt and 29.3 to 34.2 MHz at ff. A sweep of the constant and the tracking step through ``model/linear.py``
on the tt and ff tables put the constant at 900 and the tracking step at 2^-10 (8.5 to 11.7 MHz at tt,
14.1 to 18.0 MHz at ff), and that lowered the tracking gain so far that the lock time at tt rose to
4.3 µs with the acquisition step at 2^-4. An acquisition step of 2^-5 brings it back to 1.1 µs. With the
10 kΩ resistor the codes were 3 to 8, one code was 12 to 33 % of the bandwidth, and ss at N = 8 stayed at
7.61 MHz. No constant kept more than 0.6 % of margin at both ends.

The rebuilt swing reference of the ring bias lowered Kvp at ss range 0 by about a fifth, and with 6 kΩ,
120 fF and a constant of 1810 ss at N = 8 fell to 6.71 MHz. The loop resistor is now 7.5 kΩ and the
ripple capacitor 90 fF, with the reset pump constant at 1887. A sweep of the resistor from 6.5 to 14 kΩ
and of every constant through ``model/linear.py`` on the three tables left no more than 4 % at both ends
for any resistor, and 7.5 kΩ holds both rows for constants from 1877 to 1897. The ripple pole is 9.4 times
the largest crossover at ss (128 MHz against 13.7 MHz), and the model includes it.

============================== ============ ============ ============ ====================
Figure                         tt           ss           ff           Limit
============================== ============ ============ ============ ====================
pump codes picked, N = 8 to 16 9 to 11      12 to 14     7 to 11
``bw_min_mhz``                 11.40        8.317        17.36        at least 8
``bw_max_mhz``                 17.30        17.22        19.28        at most 20
``peaking_db``                 0.787        1.16         0.511        at most 2
``lock_time_us``               0.863        0.863        0.863        at most 3
``icp_headroom``               2.67         2.05         2.70         at least 1.5 (ours)
============================== ============ ============ ============ ====================

The columns are ``signoff sim signoff/txpll.toml model --corner C`` on the schematic netlists with
7.5 kΩ, 90 fF and the constant at 1887. The sign's gain is taken at 0.5 ps of detector jitter, below the
estimate of any corner, which gives the most peaking. The low end keeps 4.0 % of margin (ss, N = 8) and
the high end 3.6 % (ff, N = 13). At ss range 0 serves N = 8 and 9, and its Kvp (0.25 GHz/V at its top
code) is the lowest of any range and corner, while the pump code follows the fine gain.

The ss table used to fail on a negative Kvp at range 0 (−7.8 MHz/V at 2.81 GHz). The first Kvp dwell
opened 0.2 ns after the fine step from 127 to 64, and the ring's first whole period after that step still
ran 21 to 27 MHz fast, more than the ±20 mV step moves it. That dwell now waits 0.8 ns (design note
"Kvp at range 0 read negative at ss").

The lock time is measured from the end of the band search. Each run starts with the codes that the
mirrored search finds at that N, releases the divider with the DCO at one of eight phases spread over a
DCO period, and enables the pump and detector on the falling reference edge after it, as the RTL does.
Lock is the first cycle from which the mirrored lock detector holds lock and every phase error stays
within 10 ps for the next 300 cycles. The row takes the worst over N = 8 to 16 and the eight phases. At
every corner that worst case ends at the same cycle, where the lock detector's window first declares
lock, so the figure is set by the window rather than by the loop's settling.

``icp_headroom`` is the pump's full-scale current over the largest current that the picked codes use
over N = 8 to 16, both from the pump run at that corner (our row ``pump_headroom``, at least 1.5).

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The ``loop`` bench compares the model with the ten transistor cycles of the loop bench. Those cycles
start from the settled accumulator of the settling run, loaded through FINE and FINE_FRAC, and the
reference steps 30 ps later at the second edge. The model runs the same step from the same ratio, range,
coarse code, pump code, accumulator, vctrl and first phase error, with its DCO taken from the table's code
run and the pump and detector released on the falling edge. ``model_error_pct`` is the largest difference
of the two phase errors (feedback less reference edge) over the edges from the step on, divided by the
step, in percent. For example, transistor errors of −30.0, −21.5 and −15.2 ps against model errors of
−30.0, −23.0 and −15.0 ps give 5 %.

The sign-off run gave 35.7 % at tt, 58.9 % at ss and 68.5 % at ff, with both responses in the closed-loop
section. The model note "Model against the transistor step" takes the error apart on the responses of the
run before these changes. Added as a drift fitted to the transistor run itself, which sign-off must not
do, the check's own DCO drift brought the error to 6.6, 4.6 and 8.2 %, so the rest of it lies in the
check's DCO and not in the loop's dynamics.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an
estimate from simulated sensitivities and device noise (``model/noise.py``, method in the design note
"Jitter estimate"). The DCO's impulse sensitivity comes from 20 kicks of 1.25 fC in one transient, its
noise sources from ``.noise`` at 20 held phases of the ring, and the bias's noise through its measured
frequency gains, with the filter in. The pump, loop resistor, sign quantisation, delta-sigma dither,
divider, PFD and flop and the reference (−150 dBc/Hz floor) enter through the closed-loop transfer
functions of ``model/linear.py``. The ASAP7 model cards carry no flicker parameters, so the flicker noise
is BSIM-CMG's default. The estimate is refused when the ring's figure of merit falls outside −150 to
−165 dBc/Hz, since that points at the method rather than the ring.

The estimate refused its result at every corner of the clean-clone sign-off run of commit 6804c85, since
the ring's figure of merit came out at −149.8, −147.2 and −147.2 dBc/Hz. The table gives what each
refused estimate found at 4.8 GHz, rms from 10 kHz to 100 MHz. These figures are not signed off.

============================== ========== ========== ==========
Source                         tt (ps)    ss (ps)    ff (ps)
============================== ========== ========== ==========
DCO devices                    1.31       1.92       1.57
bias and vrest                 0.58       0.61       1.00
delta-sigma dither             0.72       0.58       1.00
charge pump                    0.24       0.24       0.26
loop resistor                  0.13       0.13       0.13
reference                      0.11       0.11       0.12
divider, PFD and flop          0.11       0.14       0.10
sign quantisation              0.06       0.06       0.08
total                          1.64       2.13       2.14
============================== ========== ========== ==========

The free-running DCO gives −82.1, −78.6 and −79.9 dBc/Hz at 1 MHz alone and −80.3, −78.0 and −76.0
dBc/Hz with its bias at tt, ss and ff. The plan's budget of −83 dBc/Hz with the bias is missed at every
corner. Against the run of commit 10fc788 the bias term fell from 1.01 to 0.58 ps at tt, with the larger
devices of the rebuilt swing reference, and the wider loop lowered the DCO term. At ff the bias gains are
still negative on both nodes (vbn −47.9 GHz/V, vbp −72.0 GHz/V), because the diode half of the stage load
barely conducts when cold (design note "Ring frequency falls with the tail current at ff"). The row
``jitter`` stands on ``signoff/pending``. The noise runs took 2.6 to 4.3 CPU minutes a corner. The plot
below is from an earlier tt run.

.. image:: phase_noise_tt.png
   :width: 600

Run time
--------

The table gives the CPU time (user plus system) of each bench a corner in the clean-clone sign-off run of
commit 6804c85, with all benches running at once on 8 cores, as each bench prints it (for ``divider`` and
``pump_offset`` the ngspice runs only). The whole ``.ci/run`` took 202 CPU minutes and 45 minutes of wall
time, over the 150 CPU minutes allowed (``ci_cpu`` on ``signoff/pending``). That machine ran each bench
1.7 to 2.6 times as long as the machine of the run of commit 10fc788, which took 93 CPU minutes and 20
minutes of wall time (its figures in parentheses). The ``model`` bench reads the table that the ``loop``
bench characterised at the same corner.

=================== ================ ================ ================ ======
Bench               tt (min)         ss (min)         ff (min)         In CI
=================== ================ ================ ================ ======
``loop``            32.1 (14.0)      32.8 (13.2)      34.9 (14.3)      yes
``model``           4.0 (1.5)        2.7 (1.3)        4.4 (2.0)        yes
``dco_tune``        8.7 (4.1)        9.4 (4.5)        8.2 (4.0)        yes
``dco_fine``        10.6 (6.7)       9.5 (5.8)        16.0 (8.6)       yes
``divider``         3.1 (1.2)        2.4 (1.1)        2.9 (1.2)        yes
``pump_offset``     3.0 (1.3)        3.0 (1.3)        3.4 (1.3)        yes
``dco_push``        1.9 (1.1)        1.7 (0.9)        2.9 (1.3)        yes
``logic``           2.2 (0.9), once                                    yes
=================== ================ ================ ================ ======
