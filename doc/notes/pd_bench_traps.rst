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
