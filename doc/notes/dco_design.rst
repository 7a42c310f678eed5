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

``.subckt dco vctrl vrest range0 range1 coarse0 ... coarse30 fine0 ... fine6 dither bias_fast outp outn vdd vss``

========================= ========= ==========================================================
Port                      Direction Use
========================= ========= ==========================================================
vctrl                     in        varactor plates, from the pump and loop resistor
vrest                     out       varactor rest voltage, far end of the loop resistor
range0, range1            in        current range, code = 2·range1 + range0
coarse0 to coarse30       in        thermometer units, a 1 removes one unit of capacitance
fine0 to fine6            in        binary fine bank, fine0 is the LSB
dither                    in        one fine LSB, for the delta-sigma dither
bias_fast                 in        high bypasses the bias filter (start-up, search, range changes)
outp, outn                out       outputs of stage 5, to the CML-to-CMOS converter
vdd, vss                  supply
========================= ========= ==========================================================

Code inputs are logic levels (0 or vdd) from a register bank. The leaves and their port orders are:

=============== ============================================== ===================================
Leaf            Ports                                          Parameter
=============== ============================================== ===================================
ring_stage      inp inn outp outn vbn vbp vdd vss
tune_cap        outp outn plate vdd vss                        fins (default 1)
plate_drv       in out vdd vss                                 fins (default 1)
ring_bias       vbn vbp vrest range0 range1 bias_fast vdd vss
=============== ============================================== ===================================

Ring stage
----------

The tail (208 fins, 42 nm) feeds a 208-fin pair, and each output has a load made of a diode-connected slvt
PMOS (336 fins) in parallel with an slvt PMOS biased at vbp (176 fins). The bias sets vbp so that the whole
tail current gives the swing target, which grows when cold, and the diode is the larger half so that the
stage keeps its gain at the balanced point (see the note "Ring held at its balanced point"). A 29 fF
metal capacitor on each output sets the span of the coarse bank and puts the bands over the output
range. The ring was scaled by 1.6 from the first one, banks included, for lower phase noise.

Bias
----

``ring_bias`` holds a threshold reference, a one-eighth replica of a stage, an amplifier that sets vbp for
a swing that grows when cold, a filter with a bypass whose capacitors charge from paths of their own,
and the vrest follower. The design note "Ring bias redesign" describes it with its figures.

Banks and plate drivers
-----------------------

Every bank element is a ``tune_cap``, an lvt MOS capacitor (42 nm) on each output of one stage, with
source, drain and body tied to the back plate. With the plate low the capacitor is inverted (about
0.11 fF a fin at tt in an AC run of one device at 1 GHz), and with the plate high only the overlap
remains (0.023 fF a fin). Each plate has
its own non-inverting ``plate_drv`` of two inverters, both scaled with ``fins``, at one driver fin for
every three plate fins in the coarse bank and for every 2.5 in the fine bank and dither, so the plates of
one bank settle with the same delay and RC.

========== ======= ============= ============= ===============================
Bank       Units   Fins each     Driver fins   Stage
========== ======= ============= ============= ===============================
coarse     31      220           73            unit k on stage (k mod 5) + 1
fine       7       5 · 2^bit     2 · 2^bit     2
dither     1       5             2             1
varactor   5       73            none          every stage, plate on vctrl
========== ======= ============= ============= ===============================

The whole fine bank sits on stage 2. At the carry from 63 to 64 the falling plates of bits 0 to 5 and
the rising plate of bit 6 then cancel their coupled charge on the same nodes, which keeps the phase kick
small (see the note "Phase kick of the fine carry").
The whole DCO holds 333 BSIM-CMG devices (ring 35, bias 54, capacitors 88, plate drivers 156).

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

The figures of the first DCO (swing, band ends and the 4.8 GHz codes at each corner) were taken before the
bias redesign and the scaling of the ring, and no longer hold. The current figures are in the design note
"Ring bias redesign". The code search has not been rerun on the new DCO here.
