Phase detector, sampling flop and charge pump
=============================================

Design
------

``pfd`` compares the rising edges of ``ref`` and ``fb`` and drives the pump. ``bb_flop`` reads the
same two pulses and gives the integral path its sign, and ``charge_pump`` turns the pulses into
current on ``vctrl``. All three are xschem leaves built from our own devices, 76 in all (``pfd``
24, ``bb_flop`` 13, ``charge_pump`` 39) against a budget of 76.

Phase-frequency detector
~~~~~~~~~~~~~~~~~~~~~~~~

Each half is a dynamic flop with its data tied high. While ``ref`` is low the armed node
(``ref_pre``) is charged through two series PMOS, one gated by ``ref`` and one by ``rst``. The
rising edge of ``ref`` then pulls ``upb`` low through a two-high NMOS stack and ``up`` rises. Once
``up`` and ``dn`` are both high, a NOR of ``upb`` and ``dnb`` followed by two slow inverters raises
``rst``. That discharges both armed nodes, their PMOS clear ``upb`` and ``dnb``, and both outputs
fall. An armed node stays low until its own clock falls, so a clock that is still high cannot set
its output a second time. The output node floats while the clock is low, which is how the state
is kept across the low half of the reference period.

The reset path sets the overlap of the two pulses. Its inverters are ``rvt`` at 84 nm, which keeps
the shortest pulse above 30 ps at ff and so keeps the pump out of its dead zone.

Sampling flop
~~~~~~~~~~~~~

``bb_flop`` is a true single-phase clock flop with ``dn`` as its clock and ``up`` as its data. The
first stage follows ``up`` while ``dn`` is low, the second is precharged while ``dn`` is low and
evaluates on its rise, and the third holds the result. An inverter gives ``early`` with the sense
of the sign table, so ``early`` is 1 when the reference leads. Note that ``up`` always stays high
for at least the reset delay after ``dn`` rises, which is far longer than the few picoseconds the
flop needs to close its first stage. The store node floats for most of the reference period, so a
weak keeper (one fin at 42 nm each side) holds it until the logic samples on the falling edge of
``ref``.

Charge pump
~~~~~~~~~~~

The unit current comes from ``Rreplica`` (32 kOhm times ``rscale``) between ``vdd`` and a two-fin
diode, through a switch that ``en`` closes. It is about (vdd - Vgs)/R, about 10 uA. Because the
replica spreads with ``rscale`` exactly as the loop resistor does, Icp times R holds over corners
and what is left is the spread of vdd - Vgs.

Five binary NMOS mirrors (2 to 32 fins) with ``slvt`` switches on ``icp0`` to ``icp4`` sum the
unit into a PMOS diode. The up source is the same PMOS at twice the fins, so one code step is about
20 uA at ``out``. The sink bias comes from a quarter-size replica of the whole output branch,
a copy of the source, an always-on copy of each switch, and the sink diode. Up therefore equals dn
when ``out`` sits at ``nbias``, which is about 0.33 V at code 6. Every current source and both
diodes are self-cascodes, an ``slvt`` device on top of an ``lvt`` or ``rvt`` device with the same
gate, because a single device of any length moved by about 5 % per 0.1 V of drain voltage.

The switches sit next to ``out`` and are ``slvt``, 64 fins for up and 40 for dn, so that their
drop does not eat the headroom of the sources. An inverter inside the cell makes ``upb``.

While a switch is open its current source is not stopped. It is steered through a second switch
(``Nup_dump`` or ``Ndn_dump``, 32 fins each) into ``dump``, a node that a small follower holds at
the voltage of ``out``. The nodes ``source`` and ``sink`` therefore idle close to the level they
have with the switch closed, and closing a switch moves almost no charge into ``out``. Both steering
switches are PMOS, so ``up`` and ``dn`` drive them directly and no inverter is needed on the dn
side. The follower is a five-device amplifier whose tail is a small copy of the sink, so its
current scales with the code. It is slow, and ``Cdump`` (40 fF) holds ``dump`` while one side
idles through a phase error. The size of ``Ndn_dump`` sets the idle level of ``sink`` and is the
one value that trims the zero-charge phase error (48 fins gave -3.8 ps at code 6 at tt, 32 fins give -0.9 ps).

With ``en`` low the reference current stops, ``pbias`` is pulled to ``vdd`` and ``nbias`` to
``vss``, the follower loses its tail, and ``out`` is left floating.

Ports
-----

.. list-table:: pfd
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - reference clock, rising edges compared
   * - fb
     - in
     - divider output
   * - up
     - out
     - high from the ``ref`` edge until the reset, active high
   * - dn
     - out
     - high from the ``fb`` edge until the reset, active high
   * - vdd, vss
     - supply
     -

.. list-table:: bb_flop
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - up
     - in
     - data, from ``pfd``
   * - dn
     - in
     - clock, from ``pfd``
   * - early
     - out
     - 1 when ``up`` was high at the rise of ``dn`` (reference leads)
   * - vdd, vss
     - supply
     -

.. list-table:: charge_pump
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - up
     - in
     - sources current into ``out`` while high
   * - dn
     - in
     - sinks current from ``out`` while high
   * - en
     - in
     - 0 turns the pump off and leaves ``out`` floating
   * - icp0 to icp4
     - in
     - current code, binary, ``icp0`` is the LSB
   * - out
     - inout
     - to ``vctrl``
   * - vdd, vss
     - supply
     -

Loop filter
-----------

The proportional path is the pump into ``vctrl``, R from ``vctrl`` to ``vrest``, and the ripple
capacitor Cr from ``vctrl`` to ``vss``. We chose R = 10 kOhm, Cr = 80 fF and pump code 6 for
N = 16 at Kvp = 0.75 GHz/V. The crossover is Kvp Icp R / (2 pi N), about 8.9 MHz at tt, and a
sampled loop puts the closed-loop -3 dB point 1.16 to 1.4 times higher, which brackets the 12 MHz
design centre. The ripple pole must stay above 10 times the crossover at ss. It is set by R and
the sum of Cr, the varactors (a 20 fF stand-in) and the pump output.

Results
-------

All figures are from the schematic netlists, run outside sign-off with the corner header of
``benches/header.py``. Every deck expects its bench driver to put the corner header and the
netlists it names after the title line.

.. list-table:: ``benches/pfd.sp``, up and dn widths in ps
   :header-rows: 1

   * - Corner
     - Shortest pulse
     - up, dn at 0 ps
     - up - dn at +10 ps
     - up - dn at -10 ps
     - up - dn at +50 ps
     - up - dn at -50 ps
   * - tt
     - 63.9
     - 66.2, 66.4
     - 9.7
     - -10.4
     - 49.1
     - -51.0
   * - ss
     - 93.6
     - 97.4, 97.2
     - 10.3
     - -9.9
     - 49.7
     - -50.3
   * - ff
     - 43.5
     - 46.1, 46.8
     - 9.2
     - -10.8
     - 48.7
     - -51.7

.. list-table:: ``benches/bb_flop.sp``, reference 20 ps ahead and behind
   :header-rows: 1

   * - Corner
     - early_lead
     - early_lag
   * - tt
     - 1
     - 0
   * - ss
     - 1
     - 0
   * - ff
     - 1
     - 0

.. list-table:: ``benches/charge_pump.sp``, ``out`` at 0.35 V
   :header-rows: 1

   * - Corner
     - Code 1 up, dn (uA)
     - Code 6 up, dn (uA)
     - Code 31 up, dn (uA)
     - Worst mismatch, codes 1 to 31
     - Range within 5 % at code 6
     - Output capacitance
     - Current with en low
   * - tt
     - 20.4, 20.6
     - 119.3, 119.5
     - 534.8, 500.9
     - 6.5 %
     - 0.16 to 0.51 V
     - 1.39 fF
     - 6.5 nA
   * - ss
     - 16.9, 16.2
     - 92.8, 92.6
     - 368.5, 341.9
     - 7.5 %
     - 0.21 to 0.46 V
     - 1.36 fF
     - 310 nA
   * - ff
     - 27.8, 27.9
     - 163.2, 163.2
     - 763.7, 728.7
     - 4.7 %
     - 0.15 to 0.55 V (whole sweep)
     - 1.44 fF
     - 0.02 nA

.. list-table:: ``benches/loop_filter.sp``, code 6, R = 10 kOhm, Cr = 80 fF
   :header-rows: 1

   * - Corner
     - Icp (uA)
     - R (kOhm)
     - Icp R (V)
     - Crossover (MHz)
     - Ripple pole (MHz)
     - Ratio
   * - tt
     - 119.3
     - 10.00
     - 1.19
     - 8.90
     - 157.0
     - 17.6
   * - ss
     - 92.8
     - 12.00
     - 1.11
     - 8.31
     - 113.0
     - 13.6
   * - ff
     - 163.2
     - 8.00
     - 1.31
     - 9.74
     - 232.9
     - 23.9

.. list-table:: ``benches/pump_offset.sp``, phase error (ps, feedback late is positive) at which the net charge into ``out`` per comparison is zero, ``out`` held at vrest
   :header-rows: 1

   * - Corner
     - vrest (V)
     - Code 6
     - Code 3
     - Code 12
   * - tt
     - 0.376
     - -0.9
     - -2.5
     - 3.5
   * - ss
     - 0.359
     - 1.8
     - 0.1
     - 6.6
   * - ff
     - 0.402
     - -1.6
     - -2.9
     - 1.7

At +-10 ps the difference of the widths follows the phase error within 1 ps, so there is no dead
zone. The flop holds its decision until just before the next reference edge at every corner.

The mismatch grows with the code because ``nbias`` rises with the current, so the match point
moves above 0.35 V. It stays within 5 % up to code 20 at every corner. The top codes compress,
most at ss, where code 31 gives about 370 uA instead of 620 uA. Icp R spreads from 1.10 V (ss) to
1.31 V (ff), against 1.19 V at tt, and the current with ``en`` low is the leakage of the large
output devices, highest at 125 C.

The zero-charge phase error is within 3 ps at code 6 at every corner and within 5 ps at codes 3
and 12 at tt. Code 12 at ss is 6.6 ps late. The bench reads the corner from the supply to pick
the vrest that ``ring_bias`` gives there, and it fails when a charge is not measured or the
charge does not change sign between -40 ps and 40 ps.

Open items
----------

- The full scale falls short of 620 uA at tt and ss (see the pump table). Whether the
  largest code the logic needs stays in the linear range has to be checked against the DCO's
  measured Kvp at N = 8.
- The varactor load is a 20 fF stand-in. The DCO netlist now hangs five ``tune_cap`` cells of 30
  fins on ``vctrl``, and their capacitance has not been measured here.
- The match range was swept at code 6 only, and no mismatch seeds (``delvtrand``) were run.
- The zero-charge phase error was run at codes 3, 6 and 12 only, with ``out`` held by a source.
  Its drift with ``out`` away from vrest and in the closed loop has not been run.
- The crossings of the specification's ranges (slow and cold, fast and hot at low supply) were
  not run.
- No driver in the repository runs these five decks yet. The figures above came from a driver
  outside the project that put the corner header and netlists after the title line.
