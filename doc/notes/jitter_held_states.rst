Holding the ring for .noise
===========================

A ring has a single DC operating point, with every node at mid-swing. We meant to reach the states of the
cycle with ``.ic`` at the node voltages of a transient, but ngspice applies ``.ic`` only to the operating
point of a transient, and ``.noise`` solves its own. A check on a ring of three inverters on the kit
models, with ``.ic`` at 0.7, 0 and 0 V gave 0.337 V at every node in its operating point, so each phase
would have returned the noise of the mid-swing point.

The estimate now runs on a copy of the ``dco`` subcircuit (``dco_probe``), made each time from
``spice/dco.sp`` and the ring_stage netlist, whose ten ring nodes and the stages' vbn and vbp are ports.
DC sources hold them at each phase, and the current in the two sources on outp and outn is the
short-circuit noise current that the impulse sensitivity needs.

Two more traps of the same run. ``.noise`` refuses an input source without an AC value ("ac input not
found"), so the deck carries a spare source for it. Every operating point of a held state also needs gmin
stepping, which took 6 to 8 s for the three runs of a phase at tt on the ring of the bias redesign. Source
stepping alone (``gminsteps=0``) took 3.1 to 3.6 s there, but at ff it failed at the first phase, and
ngspice's fallback, a transient operating point, then ran for minutes and failed too ("Timestep too small"
at ``xdco.xbias.pbias``). Gmin stepping found the same ff state in under 2 s, so the held deck keeps
ngspice's default order, and ``noopiter``, which skips the first direct attempt, took 31 s at one tt
phase and is not used.
