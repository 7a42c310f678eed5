DCO
===

The DCO is a five-stage differential CML ring with capacitor banks on every stage, carried to ASAP7 from
"Design of a 1.5 GHz Low Jitter DCO Ring in 28 nm CMOS Process" (sections II.A to II.C). Each stage is a
current-steered pair with a symmetric PMOS load. A replica bias sets the tail current and the load bias,
and the frequency is tuned by MOS capacitors whose back plates are switched by the code bits, with no pass
gates on the ring nodes. A small MOS varactor on every stage, with its plate on vctrl, carries the
proportional path.

Every control raises the frequency when it rises. A code bit of 1 drives its plate high and turns its
capacitor off, vctrl above vrest lowers the varactor capacitance, and a higher range code gives more tail
current.

Ports
-----

``.subckt dco vctrl vrest range0 range1 coarse0 ... coarse30 fine0 ... fine6 dither outp outn vdd vss``

========================= ========= ==========================================================
Port                      Direction Use
========================= ========= ==========================================================
vctrl                     in        varactor plates, from the pump and loop resistor
vrest                     out       varactor rest voltage, far end of the loop resistor
range0, range1            in        current range, code = 2·range1 + range0
coarse0 to coarse30       in        thermometer units, a 1 removes one unit of capacitance
fine0 to fine6            in        binary fine bank, fine0 is the LSB
dither                    in        one fine LSB, for the delta-sigma dither
outp, outn                out       outputs of stage 5, to the CML-to-CMOS converter
vdd, vss                  supply
========================= ========= ==========================================================

Code inputs are logic levels (0 or vdd) from a register bank. The leaves and their port orders are:

=============== ==================================== ===================================
Leaf            Ports                                Parameter
=============== ==================================== ===================================
ring_stage      inp inn outp outn vbn vbp vdd vss
tune_cap        outp outn plate vdd vss              fins (default 1)
plate_drv       in out vdd vss                       fins (default 1)
ring_bias       vbn vbp vrest range0 range1 vdd vss
=============== ==================================== ===================================

Ring stage
----------

The tail (128 fins, 42 nm) feeds a 128-fin pair, and each output has a load made of a diode-connected slvt
PMOS (128 fins) in parallel with an slvt PMOS biased at vbp (256 fins). When one side carries the whole tail
current its output sits at vbp, so the single-ended swing is vdd − vbp, and it follows vdd instead of
ground. The load runs in weak inversion, and the swing is 160 mV at ss. We made the diode half the size of
the biased device because a diode of equal size takes the stage gain below what five stages need when hot
(see ``dco_stage_gain.rst``). An 18 fF metal capacitor on each output holds the coarse bank near 2.2:1 and
puts the bands over the output range.

Bias
----

The reference current is the gate-source voltage of a 10-fin device across 10 kOhm. It rises when cold,
where the weak-inversion load needs more current for the same delay, and it falls with rscale at ss, where
the load is strongest. This keeps the bands of the three corners close together (see
``dco_bias_reference.rst``).

The current is mirrored into a one-eighth replica of a stage: a pair device with its gate at vdd, like the
on side of a stage, over a tail device whose gate is taken from its own pair drain. That node is vbn, so
the stage tails run at the same drain voltage as the replica. A second replica leg with a diode load of
one eighth of both load halves makes vbp, the low level of a stage. Range0 and range1 switch two more
mirror legs (20 % and 47 % of the base leg) into the replica, which sets the tail current to 1, 1.2, 1.47
and 1.67 times that of range 0 by fin ratio. At tt the DCO draws 2.40, 2.85, 3.43 and 3.87 mA in the
four ranges.

vrest comes from a 28-fin lvt follower, of the same flavour and length as the varactor, with its gate at vdd
and a 12-fin sink mirrored from vbn. Its output resistance has not been measured yet. The varactor then sees
about one threshold voltage less half the swing, which is on its C-V slope, and vrest follows vdd and the
threshold of the varactor. A start-up inverter pulls the reference on when the reference gate sits low.

Banks and plate drivers
-----------------------

Every bank element is a ``tune_cap``, an lvt MOS capacitor (42 nm) on each output of one stage, with
source, drain and body tied to the back plate. With the plate low the capacitor is inverted (about
0.11 fF a fin at tt in an AC run of one device at 1 GHz), and with the plate high only the overlap
remains (0.023 fF a fin). Each plate has
its own non-inverting ``plate_drv`` of two inverters, both scaled with ``fins`` at one driver fin for
every three plate fins, so every plate settles with the same delay and RC.

========== ======= ============= ============= ===============================
Bank       Units   Fins each     Driver fins   Stage
========== ======= ============= ============= ===============================
coarse     31      135           45            unit k on stage (k mod 5) + 1
fine       7       3 · 2^bit     2^bit         2
dither     1       3             1             1
varactor   5       45            none          every stage, plate on vctrl
========== ======= ============= ============= ===============================

The whole fine bank sits on stage 2. At the carry from 63 to 64 the falling plates of bits 0 to 5 and
the rising plate of bit 6 then cancel their coupled charge on the same nodes, which keeps the phase kick
small (see ``dco_phase_kick.rst``).
The whole DCO holds 298 BSIM-CMG devices (ring 35, bias 19, capacitors 88, plate drivers 156).

Code search
-----------

``benches/dco_codes.py`` finds the codes of a target frequency from short transients of the DCO alone, with
vctrl held at the DCO's own vrest. It is called as::

    import dco_codes
    found = dco_codes.find_codes(folder, header, netlists, 4.8e9, load="")

where ``header`` is a SPICE header file (models, .temp, vdd, cwire, cscale, rscale), ``netlists`` lists
the four leaf netlists and ``spice/dco.sp``, and ``load`` is SPICE text for the load on outp and outn.
Until the CML-to-CMOS converter can be included, an empty ``load`` puts 2 fF on each output as a
stand-in. The result holds ``range``, ``coarse`` (units on, 0 to 31), ``fine``, ``frac``, ``fine_step_hz``,
``kvp_hz_per_v``, ``vrest``, ``f_hz`` (measured at the returned codes) and ``supply_a``.

The search runs the four ranges at coarse 16 and fine 64 and takes the range nearest the target. It then
bisects the coarse code at fine 64, keeps the neighbour nearer the target, and measures fine 0 and 127.
The period is linear in the fine code, so the fine position is interpolated in period. Kvp comes from
vctrl at vrest ± 20 mV. Every run is 10 ns at a 2 ps maximum step, and frequency is taken from the rising
zero crossings of outp − outn after 3 ns. A run whose log shows an error or abort, whose output is missing
or garbled, whose swing is under 100 mV or whose periods spread by more than 10 % raises ``RunError``, as
does a target outside the bank.

From the command line, ``python3 benches/dco_codes.py tt 4.8e9`` netlists the leaves into
``build/dco/codes_tt`` and prints the result, and ``--kick`` adds the phase kick of the fine carry.

Results
-------

Every figure below is from ``benches/dco_run.sp`` filled by ``benches/dco_codes.py`` (10 ns, power-up
start, 2 fF stand-in load on each output), at the corner header of the column. The band ends are single
runs at the code given. The 4.8 GHz rows are the output of ``python3 benches/dco_codes.py CORNER 4.8e9``.
The ss and ff searches and the ss headroom run were made while the fine bank was still spread over the
five stages (see ``dco_phase_kick.rst``), and they have not been rerun since it moved to stage 2.

========================================== ============ ============ ============
Figure                                     ss           tt           ff
========================================== ============ ============ ============
lowest band, range 0, coarse 0, fine 0     2.065 GHz    1.835 GHz    1.730 GHz
highest band, range 3, coarse 31, fine 127 5.722 GHz    6.569 GHz    8.215 GHz
4.8 GHz codes (range, coarse, fine)        3, 26, 69.53 3, 24, 56.61 3, 21, 76.07
frequency at those codes                   4.7968 GHz   4.7976 GHz   4.7997 GHz
Kvp at those codes                         0.754 GHz/V  0.775 GHz/V  0.741 GHz/V
fine step at 4.8 GHz                       2.70 MHz     3.24 MHz     3.98 MHz
vrest                                      0.359 V      0.376 V      0.402 V
supply current at those codes              2.99 mA      3.87 mA      5.24 mA
power at those codes                       1.99 mW      2.71 mW      3.85 mW
========================================== ============ ============ ============

Every corner covers 2.28 to 5.04 GHz. The ss corner sets both margins, with its lowest band 9 % under
2.28 GHz and its highest 14 % over 5.04 GHz. At tt, range 3 at fine 64 runs from 3.85 GHz at coarse 16
to 6.21 GHz at coarse 31. In the band used for 4.8 GHz at tt, the fine bank spans 2.6 coarse spacings
(4.627 to 5.044 GHz), so neighbouring bands overlap by about 62 % of a band. The fine step is 0.07 % of f.
The ranges at coarse 16 and fine 64 give 2.66, 3.04, 3.51 and 3.85 GHz at tt.

At ss, ``benches/ring_headroom.sp`` (range 3, coarse 26, fine 69) gave a single-ended swing of 160.5 mV,
118 mV of tail drain voltage beyond saturation and 43.8 mV for the pair at the output low level, with the
fine bank still spread. Rerun with the fine bank on stage 2, the ss search gives fine 65, and the bench
gives 162.6 mV, 118.2 mV and 41.6 mV there (the datasheet's headroom table, which also has tt and ff).

At tt (range 3, coarse 24) the fine carry from 63 to 64 kicks the phase by 0.17 ps, from ``dco_kick.sp``
through ``phase_kick`` against a run that stays at 63.

Pushing is over budget. At tt the lowest code moves 0.98 % and the highest 1.13 % for each 1 % of supply
(see ``dco_pushing.rst``).

Power at the 4.8 GHz code is 2.7 mW at tt, a third of the 8 mW that the phase-noise budget assumes. The
ring was sized for a clean tuning plan first. Scaling every fin count and the fixed capacitors by about
three should reach 8 mW at the same frequencies, which has not been tried, and the phase noise of this ring
has not been estimated.
