Phase detector, sampling flop and charge pump
=============================================

Design
------

``pfd`` compares the rising edges of ``ref`` and ``fb`` and drives the pump. ``bb_flop`` reads the
same two pulses and gives the integral path its sign, and ``charge_pump`` turns the pulses into
current on ``vctrl``. All three are xschem leaves built from our own devices. ``bb_flop`` has 20 and
``charge_pump`` 51, 19 more than in the first cut, which had used the whole budget of 76 for the three.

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

``bb_flop`` is an arbiter that decides which of ``up`` and ``dn`` rose first. Its two halves are
identical. In each, an NMOS foot gated by the half's own input sits under one device of a
cross-coupled pair, so the first input to rise pulls its node (``up_wins_b`` or ``dn_wins_b``) low
and holds the other one high. A close call is resolved by the pair in a few picoseconds, well inside
the 44 ps or more for which the reset keeps both inputs high. Each node is precharged through two
series PMOS gated by ``up`` and ``dn``, so the winner stays low until both inputs have fallen,
whichever falls first.

Two inverters pass the result to a latch of two cross-coupled inverters, and two-fin NMOS write it.
``early`` is 1 when ``up`` won, that is when the reference leads, and it is held until the next
comparison, well past the falling edge of ``ref`` where the logic samples it. The inverters keep the
latch off the arbiter nodes, because a load that follows the stored sign would tilt the next decision
(``pd_flop_decision.rst``).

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

A sixth leg of half a unit, a one-fin mirror with a one-fin ``slvt`` switch on ``probe``, joins the
same sum. With every code bit low and ``probe`` high the pump carries about 10 uA on both sides. The
band search holds it once on dn and once on up, so that ``vctrl`` sits about 77 mV either side of
vrest, where the varactor is still close to its slope at vrest (design note "Pump probe of the band
search"). In ``txpll`` a NAND2 of the two inverted probe inputs raises ``probe`` whenever ``probe_up``
or ``probe_dn`` is high.

The output side has twice the fins of the first pump (``pd_pump_full_scale.rst``): 192 fins in the
up source, 224 in the sink and a sum diode of 96. The switches sit next to ``out`` and are ``slvt``,
128 fins for up and 80 for dn, so that their drop at full scale stays near 40 mV.

Each of ``up`` and ``dn`` drives one inverter of 16 and 12 fins inside the cell, so the two detector
outputs carry equal loads and the flop sees matched edges. The dn switch and its steering switch
take ``dn_buf`` after two inverters. The up switch takes ``upb`` after three and its steering switch
``up_buf`` after two.

While a switch is open its current source is not stopped. It is steered through a second switch
(``Nup_dump`` or ``Ndn_dump``) into ``dump``, a node that a small follower holds at the voltage of
``out``. The nodes ``source`` and ``sink`` therefore idle close to the level they
have with the switch closed, and closing a switch moves almost no charge into ``out``. Both steering
switches are PMOS. The follower is a five-device amplifier whose tail is a small copy of the sink, so
its current scales with the code. It is slow, and ``Cdump`` (80 fF) holds ``dump`` while one side
idles through a phase error. The sizes of the two steering switches set the idle levels of ``source``
and ``sink`` and are the values that trim the zero-charge point. ``Ndn_dump`` moves it by about the
same amount at every corner and ``Nup_dump`` mostly at 125 °C, so together they centre the hot and the
cold cases on the flop's decision (28 and 50 fins, see the results).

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
     - from ``pfd``, compared with ``dn``
   * - dn
     - in
     - from ``pfd``, compared with ``up``
   * - early
     - out
     - 1 when ``up`` rose first (reference leads), held until the next comparison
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
   * - probe
     - in
     - adds the half-unit probe leg, held low outside the band search's probe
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

All figures are from the schematic netlists. ``benches/pfd.sp`` and ``benches/loop_filter.sp`` were run
outside sign-off with the corner header of ``benches/header.py`` put after the title line. The pump
offset figures come from ``signoff sim signoff/txpll.toml pump_offset``, and the pump currents from
``signoff sim`` on a configuration that holds ``benches/charge_pump.sp`` as a deck, with the same corners
and netlists. The crossings were run with ``--at temp=-40`` on ss and ``--at temp=125 --at vdd=0.665``
on ff.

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

.. list-table:: ``benches/charge_pump.sp``, ``out`` at vrest
   :header-rows: 1

   * - Corner
     - vrest (V)
     - Code 1 up, dn (uA)
     - Code 6 up, dn (uA)
     - Code 31 up, dn (uA)
     - Worst mismatch, codes 1 to 31
     - Worst change at vrest +-100 mV
     - Output capacitance
     - Current with en low
   * - tt
     - 0.387
     - 20.4, 20.6
     - 120.3, 121.5
     - 583.6, 585.8
     - 1.0 %
     - 7.0 %
     - 2.62 fF
     - 13 nA
   * - ss
     - 0.373
     - 16.9, 15.1
     - 94.0, 93.1
     - 434.5, 438.1
     - 11.5 % (code 1)
     - 14.1 %
     - 2.54 fF
     - 617 nA
   * - ff
     - 0.413
     - 27.8, 28.1
     - 164.0, 165.7
     - 804.8, 809.7
     - 1.3 %
     - 4.4 %
     - 2.74 fF
     - 0.08 nA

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

.. list-table:: ``benches/pump_offset.py`` (bench ``pump_offset``), code 6, ``out`` held at the vrest of ``ring_bias``, offsets in ps (feedback less reference at the detector inputs)
   :header-rows: 1

   * - Case
     - vrest (V)
     - Zero-charge point
     - Flop decision
     - Flop less pump
     - Charge slope (fC/ps)
     - CPU (min)
   * - tt
     - 0.387
     - −1.289
     - 0.094
     - 1.382
     - 0.114
     - 3.2
   * - ss
     - 0.373
     - 0.994
     - 0.112
     - −0.881
     - 0.095
     - 3.3
   * - ff
     - 0.413
     - −1.735
     - 0.094
     - 1.829
     - 0.140
     - 3.0
   * - SS, −40 °C, 0.665 V
     - 0.329
     - −1.733
     - 0.096
     - 1.829
     - 0.082
     - 2.7
   * - FF, 125 °C, 0.665 V
     - 0.391
     - 2.003
     - 0.093
     - −1.910
     - 0.142
     - 3.0

At +-10 ps the difference of the widths follows the phase error within 1 ps, so there is no dead
zone.

The pump offset bench runs the detector, flop and pump twice a corner. A first run of nine comparisons
(feedback at −40 to +40 ps) checks the sign table and brackets both points, and a second run of twelve
comparisons places five points within 1 ps of the pump's zero and seven across the flop's bracket. The
zero-charge point is a straight-line fit through the five charges, and the decision point lies halfway
between the latest early = 0 and the earliest early = 1 (0.15 to 0.19 ps apart). The bench fails when a
sign is undecided, changes before the next comparison or contradicts the sign table, and when a charge
is missing. It takes vrest from an operating point of ``ring_bias`` in its top range. The CPU times
were measured with the other benches of the project running beside it on all eight cores. Earlier runs
of the same bench took 2.3 to 2.7 minutes.

The flop decides within 0.02 ps of +0.1 ps in every case, so what is left is the pump. Its zero-charge
point moves with temperature, by about 3.7 ps from the cold cases to the hot ones, which leaves less than
0.2 ps of margin in the flop row at ff and at both crossings. In a waveform of the tt run the arbiter
settles 9 ps after the later input at a difference of 0.06 ps, and at ss 16 ps after it at 0.02 ps,
against 67 and 100 ps for which the reset keeps both inputs high.

The deck prints the mean of up and dn at vrest for every code as ``icp_code_K_ua``, the table of up
and dn at vrest and +-100 mV, and the summary figures above. Up and dn match within 1.3 % at every
code at tt and ff. At ss up exceeds dn by about 1.8 uA at the low codes (11.5 % at code 1, 1.0 % at
code 6), and from code 6 up they match within 1 %. The top codes at ss lose up to 14 % of their up
current with ``out`` 100 mV above vrest (``pd_pump_full_scale.rst``). The current with ``en`` low is the
leakage of the wide output devices, highest at 125 °C. The deck takes 1.2 to 1.8 CPU minutes a corner.

The pump deck of the model's characterisation measures the probe leg with every code bit low and
``out`` at the vrest of the corner's table (a run of ``pump_run`` outside sign-off, about 5 CPU
seconds a corner):

====== ========== ======== ======== ========== ========== ============ ============
Corner vrest (V)  Probe up Probe dn Code 1 up  Code 1 dn  Code 0 up    Code 0 dn
====== ========== ======== ======== ========== ========== ============ ============
tt     0.396      10.28    10.37    20.41      20.64      0.13         0.09
ss     0.373      9.18     7.52     16.95      15.10      1.62         0.93
ff     0.433      13.92    14.14    27.72      28.13      0.01         0.01
====== ========== ======== ======== ========== ========== ============ ============

All currents are in uA. The probe leg is half of code 1 within 1 % at tt and ff. At ss the pump
already carries 1.6 uA up and 0.9 uA dn at code 0, and the probe adds to that, so its up and dn
differ by 1.7 uA. The leg left the output capacitance unchanged, and it moved the zero-charge and
decision points at code 6 by 0.001 ps at most (bench ``pump_offset``).

Open items
----------

- The full scale was 585 uA at tt, 436 uA at ss and 807 uA at ff in these runs
  (``pd_pump_full_scale.rst``). At ss the top codes lose up to 14 % with ``out`` 100 mV above vrest.
  The model bench now holds the full scale against the largest current of the codes that the search
  picks (row ``pump_headroom``).
- The varactor load here is a 20 fF stand-in. The DCO hangs five ``tune_cap`` cells of 73 fins on
  ``vctrl``, whose capacitance the model's characterisation measures.
- Under mismatch seeds the pump's zero-charge point moves by tens of picoseconds, because the up and
  dn currents differ by about 6 % rms at code 6 and the ``dump`` follower cannot take the difference
  (design note "Detector and pump under mismatch").
- The zero-charge point was run at code 6 only, with ``out`` held by a source at vrest. Its drift
  with ``out`` away from vrest and in the closed loop has not been run.
- The flop row holds with less than 0.2 ps to spare at ff and at both crossings, because the pump's
  zero-charge point moves by about 3.7 ps between −40 °C and 125 °C. A pump whose switching charge
  does not depend on temperature would give the row its margin back.
- ``benches/pfd.sp`` and ``benches/loop_filter.sp`` have no driver in the repository.
