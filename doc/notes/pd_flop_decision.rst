Sampling flop decided with the feedback early
==============================================

The first ``bb_flop`` was a TSPC flop with ``dn`` as its clock and ``up`` as its data. In the loop runs
and with the detector, flop and pump alone at code 6, it turned from late to early with the feedback
4 to 5 ps early at tt, 5 to 6 ps at ss and 4 to 8 ps at SS models, −40 °C and 0.665 V. The pump's
zero-charge point was −0.8, +1.8 and −1.4 ps, so the integral path held the loop where the pump
delivered 0.4 to 0.65 fC a comparison.

The cause was the first stage. ``Nsample_n`` is gated by ``up`` and keeps discharging ``sample``
after ``dn`` rises, while the evaluate stage is already reading it. An ``up`` edge that came a few
picoseconds after ``dn`` still reached the evaluate stage in time, so the flop called it early. The two inputs went
through different paths, and nothing made the decision symmetric.

The new flop is an arbiter of ``up`` against ``dn``. Two identical halves, each an NMOS foot gated by
its own input under one device of a cross-coupled pair, race to pull their node low. The first input
to rise wins, and the pair regenerates a close call in a few picoseconds. Each node is precharged
through two series PMOS gated by ``up`` and ``dn``, so the winner stays low until both inputs have
fallen, whatever order the reset brings them down in. Inverters pass the result to a latch that holds
``early`` until the next comparison.

Two details mattered on the way:

- A cross-coupled NAND latch straight on the arbiter nodes loaded them with a capacitance that
  depended on the stored sign. At −1 ps at tt the flop then repeated whatever it had decided the
  comparison before. The inverters between the arbiter and the latch removed that memory, and runs
  that reach the same offset from either side now agree.
- With the arbiter symmetric, its decision still moved from −2.0 ps at ss to −0.5 ps at ff, because
  ``dn`` drove 144 fins of pump switches and ``up`` only 92. The pump now takes each input through
  one identical inverter (``pd_pump_full_scale.rst``), and the decision sits at +0.1 ps at every
  corner.

.. list-table:: Decision point and pump zero-charge point (ps, feedback less reference), code 6, out at vrest, bench ``pump_offset``
   :header-rows: 1

   * - Case
     - First flop
     - Arbiter
     - Pump zero-charge point
     - Arbiter less pump
   * - tt
     - −4 to −5
     - 0.094
     - −1.289
     - 1.382
   * - ss
     - −5 to −6
     - 0.112
     - 0.994
     - −0.881
   * - ff
     -
     - 0.094
     - −1.735
     - 1.829
   * - SS, −40 °C, 0.665 V
     - −4 to −8
     - 0.096
     - −1.733
     - 1.829
   * - FF, 125 °C, 0.665 V
     -
     - 0.093
     - 2.003
     - −1.910

The arbiter now sits within 0.02 ps of +0.1 ps in every case, and what moves is the pump's zero-charge
point, which runs about 3.7 ps later at 125 °C than at −40 °C. The two steering switches of the pump
centre the hot and the cold cases on the flop (``pd_design.rst``), which leaves less than 0.2 ps of the
±2 ps row at ff and at both crossings.
