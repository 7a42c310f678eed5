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
load                   diode (7 µm) with biased PMOS (4 µm)  diode (128 fins) with biased PMOS (256 fins)
bias                   PMOS and NMOS bias generators         threshold reference and stage replica
current ranges         none                                  four, 1 to 1.67 times the base current
capacitor banks        low-VT PMOS, 576 codes                lvt NMOS at 42 nm, 31 coarse units and
                                                             7 fine bits, plus a dither bit
proportional path      none, the DCO is purely digital       one varactor on every stage
====================== ===================================== ==========================================

Supply and swing
~~~~~~~~~~~~~~~~

Each stage stacks a tail device, one side of the pair and the load between vdd and vss. The published cell
has 1 V for this stack and spends 400 mV of it on the swing (section II.B). At the slow corner we have
0.665 V. The 335 mV that are lost are nearly the whole of the published swing, before any device has been
sized.

The on side of the pair sets the limit. Its gate sits at the high level of the previous stage, close to vdd,
and the tail node sits one gate-source voltage below that. With its drain at the low level, the pair stays
in saturation only while the swing is smaller than its gate-source voltage less its saturation voltage. The
tail in turn needs the tail node to stay above its own saturation voltage. In the ss run of the headroom
table, repeated with extra measures on the tail node, that node sits at 0.30 to 0.31 V. A 400 mV swing would
put the low level at about 0.27 V, below the tail node, and the pair would lose its gain. We therefore keep
the single-ended swing at 150 to 200 mV at 0.665 V, with at least 80 mV of drain voltage beyond saturation
for the tail and 30 mV for the pair at the output low level.

The swing is set by the load. Both load devices are slvt PMOS, which carry the full tail current in weak
inversion with a small drop. When one side carries the whole tail current its output sits at vbp. The swing
is then vdd − vbp, and it follows vdd rather than ground. The pair is 128 fins wide so that it runs near
weak inversion, which keeps its gate-source voltage low and leaves room for the tail.

Delay cell
~~~~~~~~~~

Widths are now whole fins, and the ratios in the design are ratios of fin counts. For example, the bias
replica is one eighth of a stage (a 16-fin pair device against 128 fins). Lengths are 21 nm (the minimum we
use) for the pair, the load and the plate drivers, and 42 nm wherever the published design used long devices (its
tail at 250 nm and its bias devices at 0.5 to 3 µm). The tail is 128 fins at 42 nm for output resistance and
lower flicker noise.

The symmetric load of section II.B is kept: a diode-connected PMOS in parallel with a PMOS biased at vbp on
each output. The published cell makes the diode the larger device, and we made it half the biased one (128
against 256 fins). Our first stage had equal halves, and at ss (125 °C) the weak-inversion load had so much
transconductance for its current that the stage gain fell below the 1.24 that five stages need, and the ring
died out. A smaller diode raises the small-signal resistance of the load and restores the gain. The low
level still sits at vbp, because the load replica in the bias holds both halves together. An 18 fF metal
capacitor on each output sets the coarse bank to about 2.2:1 and places the bands over the output range.

Bias
~~~~

The published design makes vbn and vbp with two supply-independent bias generators. Our first bias was a
beta multiplier, whose current falls when cold while the swing of the weak-inversion load grows. The hot
corner then ran fastest and the cold corner slowest, and the bands of the corners drifted far apart. We
replaced it with a threshold reference, the gate-source voltage of a 10-fin device across 10 kΩ. Its current
rises when cold and falls with the resistor spread at ss, which keeps the bands of the three corners within
about 20 % of each other.

The reference current is mirrored into a one-eighth replica of a stage, a pair device with its gate at vdd
over a tail device whose gate comes from its own pair drain. That node is vbn, which makes the stage tails
run at the same drain voltage as the replica. A second replica leg with a diode load of one eighth of both
load halves makes vbp, the low level of a stage. Two more mirror legs, switched by range0 and range1, set
the tail current to 1, 1.2, 1.47 and 1.67 times that of range 0. The current ranges are new, and they take
up the spread between corners. A start-up inverter turns the reference on at power-up.

Note that the bias does not yet give the supply rejection of the published design, which moves by less than
4.5 % for a 10 % change of supply (section III). The DCO design note "Pushing over budget" records 0.98 %
and 1.13 % of frequency for each 1 % of supply at the lowest and highest code (``benches/dco_run.sp`` at
0.693 and 0.707 V against 0.70 V, tt). This is over the specification's limit of 0.5 % per 1 %, and the
cause is the reference mirror, not the stage.

Frequency control
~~~~~~~~~~~~~~~~~

The banks are MOS capacitors switched at their back plates, as in section II.C, and no switch sits on a ring
node. The published design uses low-VT PMOS devices and keeps its output above 0.6 V so that an enabled
device stays in strong inversion. We use lvt NMOS at 42 nm with the gate on the ring node and source, drain
and body tied together as the back plate. The ring nodes stay between about 0.49 and 0.66 V at ss (outp in
the ss headroom run), and a plate at vss keeps the channel inverted over that whole swing. The DCO design
note gives about 0.11 fF a fin with the plate low and 0.023 fF a fin with the plate high, from an AC run of
one device at 1 GHz at tt. With the plate high only the overlap remains, and the longer device raises this
on/off ratio.

================ ======= ================ ============ =================================
Bank             Units   Fins each        Driver fins  Placed on
================ ======= ================ ============ =================================
coarse           31      135              45           stage (k mod 5) + 1 for unit k
fine             7       3 · 2^bit        2^bit        stage 2
dither           1       3                1            stage 1
varactor         5       45               none         every stage, plate on vctrl
================ ======= ================ ============ =================================

The coarse bank is thermometer coded and spread evenly over the five stages. Like the published fine block,
our binary fine bank sits whole on one stage (stage 2). At the carry from 63 to 64 the plates of bits 0 to 5
fall while bit 6 rises, and on one stage their coupled charge cancels. The DCO design note "Phase kick of
the fine carry" gives 0.17 ps for this carry (``benches/dco_kick.sp`` at tt, range 3, coarse 24), against
2.14 ps while the bits were spread over the stages and a budget of 2 ps.

Each plate has its own plate driver of two inverters, and a code bit of 1 drives its plate high (see the
sign table). Both inverters scale with the plate at one driver fin for every three plate fins. All plates
then settle with the same delay and RC.

The varactor is new. The published DCO is purely digital, while our proportional path needs an analog input.
Each stage carries a 45-fin bank device with its plate on vctrl, and the loop resistor returns vctrl to
vrest. vrest comes from an lvt follower of the same flavour and length as the varactor. At rest the varactor
then sees about one threshold voltage less half the swing, which is on the slope of its C-V curve. vrest is
0.359 V at ss, 0.376 V at tt and 0.402 V at ff in the code searches of the headroom table.

The band moves from 1.13 to 1.54 GHz (Table III of the published design) to 2.4 to 4.8 GHz. Five stages are
kept for the reasons of section II.A (low intrinsic jitter and an even spread of the banks).

Headroom at 4.8 GHz
~~~~~~~~~~~~~~~~~~~

The table gives the margins of stage 5 (which drives outp) at the 4.8 GHz code of each corner. Each column
is one run of ``benches/ring_headroom.sp`` with the corner header placed after the title and the leaf and
``spice/dco.sp`` netlists included, at the range, coarse and fine code that ``find_codes`` of
``benches/dco_codes.py`` gives for 4.8 GHz at that corner. The bench loads each output with 2 fF as a
stand-in for the CML-to-CMOS input, starts from power-up and measures over 4 to 8 ns. The frequency, Kvp and
supply current rows come from the same code search, at the integer fine code. The last column repeats the ss
run at the same code with the wire loads doubled (cwire = 0.3 fF).

=============================== ============ ============ ============ ============ =================
Figure                          ss           tt           ff           ss, 2 cwire  Target at 0.665 V
=============================== ============ ============ ============ ============ =================
models                          SS           TT           FF           SS
vdd                             0.665 V      0.70 V       0.735 V      0.665 V
temperature                     125 °C       25 °C        −40 °C       125 °C
rscale, cscale                  1.2          1            0.8          1.2
range, coarse, fine             3, 26, 65    3, 24, 56    3, 21, 75    3, 26, 65
frequency at that code          4.7993 GHz   4.7976 GHz   4.7960 GHz   not measured
Kvp at that code                0.757 GHz/V  0.775 GHz/V  0.742 GHz/V  not measured
supply current at that code     2.99 mA      3.87 mA      5.24 mA      not measured
outp high level                 656.3 mV     699.4 mV     735.3 mV     656.3 mV
outp low level                  493.6 mV     467.3 mV     469.4 mV     493.7 mV
``swing_mv``                    162.6        232.1        265.9        162.6        150 to 200
``tail_vds_margin_mv``          118.2        135.1        161.8        118.2        at least 80
``pair_vds_margin_mv``          41.6         6.4          −10.3        41.6         at least 30
=============================== ============ ============ ============ ============ =================

At ss every figure is inside its target, and doubling the wire loads moves none of them by more than 0.1 mV.
The other corners are not, because the swing grows from ss to ff. We expect this from the bias, whose
threshold reference gives more current when cold while the weak-inversion load needs more gate voltage for
the same current when cold. The runs do not separate temperature from supply and process, though. At tt the
swing is 232 mV and the pair keeps only 6.4 mV beyond saturation at the low level. At ff the swing is 266 mV
and the on side of the pair is 10 mV into triode at the low level. The ring still runs there (the code
search rejects a run with under 100 mV of differential swing or uneven periods), but the cell is outside our
headroom rule at the fast, cold corner, and this is not fixed yet. The tail keeps a wide margin at all three
corners.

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
vctrl. The varactor capacitance falls and the frequency rises. ``bb_flop`` samples up on the rising edge of
dn, so the same case gives early = 1, and the accumulator counts up. Both paths therefore pull a slow DCO
up. The searches behind the headroom table show the signs at all three corners: Kvp is positive, and the
frequency at fine 127 is above that at fine 0.

Closed loop on transistors
--------------------------

The loop bench (``benches/loop.py``, bench ``loop`` of ``signoff/txpll.toml``) runs the whole PLL with
every analog block at transistor level and ``txpll_integral`` co-simulated from its RTL through
``d_cosim`` and Icarus. It is the only figure here that closes the loop, so it is worth knowing what it
does at each corner:

1. The serializer clock load is measured from 16 kit flop clock pins and 20 fF of wire
   (``benches/clk_buf_load.sp``) and placed on ``clk_p`` and ``clk_n`` as a capacitor.
2. Short runs of the DCO, loaded by ``cml2cmos``, both ``clk_buf`` and the serializer load, find the
   range, coarse and fine code for 4.8 GHz (``benches/dco_codes.py``). The fraction comes from one run
   with the dither bit off and one with it on, so it holds the DCO's real dither step.
3. The RTL is compiled with that code as its preset. This is the tracking entry: the accumulator
   starts from the preset at the tracking step of 2^-8 codes a cycle.
4. A run with the pump off finds where the feedback edges fall. The reference is then placed 200 ps
   ahead of the feedback at the fifth reference edge, where the pump and the integral path are enabled.
5. The loop settles for 40 reference cycles, the reference steps 30 ps later, and the loop runs 60
   cycles more. Lock, count, spur, power and the signs come from the final 20 cycles.

The reference enters through 200 Ω into a kit inverter, and the pump enable through 200 Ω into a kit
inverter. The static register bits (range, coarse, pump code and divide ratio) are tied to the rails.
The only ideal elements in the deck are these sources and the XSPICE bridges of the co-simulated logic,
whose outputs have 15 ps edges.

The table gives the figures of one whole sign-off run (``signoff run signoff/txpll.toml``, bench
``loop``, called by ``.ci/run`` in a fresh clone), on the schematic netlists. The three corners ran at once
with the other benches, so the CPU times include some load from the machine. A run in the work tree
before it gave the same figures and 2 to 4 minutes less CPU at each corner.

========================================= ========== ========== ========== ==================
Figure                                    tt         ss         ff         Limit
========================================= ========== ========== ========== ==================
range, coarse, fine at 4.8 GHz            3, 24,     3, 26,     3, 21,
                                          47.82      49.45      71.05
Kvp (GHz/V)                               0.775      0.758      0.743
fb − ref at the closing edge (ps)         +195.1     −1472.0    −1472.9
``lock_error_ps``, final 20 cycles        6.54       3.45       2.38       at most 10
``count_error``                           0          0          0          0
``spur_dbc``                              −65.9      −68.2      −66.7      at most −35
``power_mw``                              3.05       2.28       4.26       at most 20 at tt
``sign_flips``, final 20 cycles           0          0          0          at least 1 (ours)
CPU of the settling run (min)             25.4       23.6       25.7
CPU of the whole bench (min)              34.1       31.1       34.9
========================================= ========== ========== ========== ==================

At tt the loop closes with the reference 195 ps ahead (feedback late), the sign is early and the fine
code rises (the mean of fine code and dither over the final 20 cycles is 0.22 codes above the preset). At ss and
ff the divider started at another phase than in the open-loop run that places the reference, so the
loop closed with the feedback 1.47 ns early and pulled in from there. It settled well before the
phase step in all three runs. The lock error is read after the 30 ps step and 60 more cycles, with the
feedback a few ps early.

The sign never changed in the final 20 cycles. The flop's decision point sits with the feedback early by
about 5 ps at tt, 8 ps at ss and 2 ps at ff, read from the cycle where the sign turns after the phase
step. At the tracking step of 2^-8 codes a cycle the integral path needs longer than the run to move the
edge there, so the row ``lock_signs`` is open. Once it does, the lock error will be that offset plus the
bang-bang wander, which leaves little margin at ss.

The spur is the component at 300 MHz of the phase of the ``clk_p`` edges over the final 20 cycles, as
20 log10(phi/2). The runs have no device noise, so none of these figures is a random jitter. Power is the
IP's own supply (DCO, converter, buffers with the serializer load, divider, detector and pump). The logic
runs in Icarus, so its power is not in the figure.

Loop run time
~~~~~~~~~~~~~

The deck holds 500 BSIM-CMG devices (table below), the most the plan allows. The settling run is one
ngspice process with a 2 ps time-step limit. It takes 24 to 26 CPU minutes a corner, under the 30 minutes
at which the two-run form would replace it. With the code search and the load run the whole bench takes
31 to 35 CPU minutes a corner (table above). A 1 ps limit moved the DCO period by 0.1 ps
against 2 ps and took 2.6 times as long (a 20 ns open-loop run at tt), so the code search and the loop
use the same 2 ps limit, and their common error cancels.

=================== ======= ==========================================
Block               Devices Notes
=================== ======= ==========================================
``dco``             298     ring 35, bias 19, 44 capacitor pairs, 39 plate drivers
``cml2cmos``        16
``clk_buf`` (two)   8
``divider``         102     four ``div23`` and the range extension
``pfd``             24
``bb_flop``         13
``charge_pump``     39
total               500
=================== ======= ==========================================

Proportional path
-----------------

The pump drives ``vctrl``, a 10 kΩ resistor returns it to ``vrest``, and an 80 fF ripple capacitor
holds it between comparisons. The loop bench uses pump code 6 (about 120 µA at tt). The pump takes its
reference current from a replica of the loop resistor, so Icp·R moves only from 1.11 V at ss to 1.31 V at
ff (``benches/loop_filter.sp``, code 6). In that bench the ripple pole is 13.6 times the crossover at ss,
17.6 at tt and 23.9 at ff. Note that the bench loads ``vctrl`` with a 20 fF stand-in for the five
varactors, which has not been checked against the DCO's own varactor load.

Every comparison closes both pump switches for the PFD's reset delay (66 ps at tt). In the first pump the
current-source nodes sat at the rails while idle, and the charge they shared on closing left about 5 fC
of net sink charge a comparison. The first closed loop therefore settled with the feedback 42.6 ps late.
The pump now steers its idle current into a node held at ``vctrl`` by a follower, and the feedback delay
of zero net charge (``benches/pump_offset.sp``, code 6) is −0.9 ps at tt, 1.8 ps at ss and −1.6 ps at
ff (``doc/notes/pd_pump_offset.rst``).
