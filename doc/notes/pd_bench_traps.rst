Detector bench traps
====================

The PFD and flop benches first failed to find an operating point. The armed and output nodes of
the detector are dynamic and have no DC path in some states, so gmin and source stepping gave up
and two of the five transients aborted. We start those transients with ``uic`` and let the first
two reference cycles settle the state, and measure only on the third.

Two ngspice control-language habits also bit us. Each ``op`` or ``dc`` opens a new plot, so a
vector computed after one analysis is gone after the next. We carry such numbers in ``set``
variables or read them back as ``plotname.vector``. A string comparison inside ``if`` silently
took the wrong branch, and the "lead" case ran with the feedback early, so the flop bench now
loops over the numeric offset and names the case from its sign.

The pump offset bench met three more. With a 2 ps step limit the charge of a comparison scattered by
about 0.1 fC at ff, which is 1 ps of offset, while 1 ps gave a smooth line. At a source breakpoint ngspice
restarts with steps far below the twelve digits that ``wrdata`` prints, so a few rows repeat their time.
The bench integrates the pump current inside ngspice (``integ``) and drops those rows. One run at tt
stopped with "timestep too small" on a code source until every node got a 1 GOhm shunt (``rshunt``).

In the pump deck a vector made with ``let`` after an ``op`` belongs to that op's plot and is gone after
the next one. Vectors made before the first analysis live in the constant plot and survive, so the deck
makes all of them at the top.
