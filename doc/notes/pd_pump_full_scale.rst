Charge pump full scale at 0.665 V
=================================

The first pump's top code gave 535 uA at tt and 369 uA at ss instead of about 620 uA, and with ``out``
100 mV above vrest it lost another 14 %. Icp times R at ss was then 0.69 to 0.83 of tt at the codes the
loop needs at N = 8. An operating point at ss, code 31, with ``out`` at vrest showed why. The up source
is a self-cascode under a 64-fin switch. At 6.5 uA a fin its top device needed more than the
0.12 V it had, and the switch dropped 0.1 V more. The sink side only mirrors the replica branch, which
carries the same source, so the dn current fell with the up current.

We doubled every device of the output side and kept the reference DAC as it was. The sum diode, the
replica branch, the source, the sink, both switches, both steering switches and the follower now have
twice the fins, and ``Cdump`` is 80 fF. The current of each code is unchanged, but the current density
halves, which brings the switch drop at full scale to about 40 mV at ss. Wider devices on the up side alone (four times the fins) gave 462 uA
at ss instead of 438 uA, at twice the leakage, so we stopped at two.

The wider switches load ``dn`` with 144 fins of gate against 92 on ``up``, and that moved the flop's
decision by corner (``pd_flop_decision.rst``). Each input now drives one inverter of the same size. The
dn switch and its steering switch take ``dn`` through two inverters. The up switch takes ``up``
through three and its steering switch through two, so each steering switch still moves one inverter
ahead of or together with its main switch, as in the first pump. The delays do not change the pulse
widths, which set the charge.

.. list-table:: ``benches/charge_pump.sp``, ``out`` at vrest (uA, mean of up and dn)
   :header-rows: 1

   * - Corner
     - vrest (V)
     - Code 1
     - Code 6
     - Code 31, first pump
     - Code 31
     - Worst change at vrest +-100 mV
   * - tt
     - 0.387
     - 20.53
     - 120.88
     - 535, 501
     - 584.7
     - 7.0 %
   * - ss
     - 0.373
     - 16.00
     - 93.54
     - 369, 342
     - 436.3
     - 14.1 %
   * - ff
     - 0.413
     - 27.94
     - 164.84
     - 764, 729
     - 807.3
     - 4.4 %

The first pump's column is up and dn with ``out`` at 0.35 V. The worst change is over every code and
both directions, and at ss it is the up current of the top codes with ``out`` 100 mV above vrest
(code 31 falls from 435 to 373 uA, code 20 from 296 to 269 uA). Codes up to 11 stay within 5 % at tt,
ss and ff. At the crossings, run on the netlist before the last trim of ``Nup_dump`` (a steering switch
that carries no current into ``out``), code 31 gives 403 uA at SS, −40 °C and 688 uA at FF, 125 °C and
0.665 V, where it loses 16.5 % at vrest + 100 mV and codes up to 8 stay within 5 %. At 125 °C up
exceeds dn by about 2 uA at every low code (11.5 % of code 1 at ss). The current with ``en`` low (0.6
to 0.9 uA at 125 °C) explains only part of that, and the rest has not been traced. The deck takes 1.2
to 1.8 CPU minutes a corner.
