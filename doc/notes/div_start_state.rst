Start state of the divider and the detector
===========================================

The first closed loop locked with the feedback 195 ps late at tt and 1472 ps early at ss and ff. The
two results are eight DCO periods apart at N = 16, which is what the last ``div23`` gives when it starts
in its other state. The divider had no reset, so the ``uic`` start left each cell wherever its dynamic
nodes happened to sit. The PFD had no start state either. The ``uic`` start left ``dn`` set, so in a run
whose first feedback edge followed the first reference edge the detector read the feedback a whole
period early, pulled vctrl near 20 mV for some 24 cycles and locked a period late.

Both cells now have a reset input. ``div23`` holds ``out`` low and ``modout`` high while ``rst`` is
high, which is the state of every cell just after a feedback edge. The first feedback edge after the
release therefore comes N input cycles after the first clock edge that the chain sees. Cell 0 is
released by a kit flop on the input clock, so its release never races a clock edge. The ``pfd`` holds
its internal clear high while ``rst`` is high, so both flops stay empty and ``up`` and ``dn`` stay low
whatever the clocks do. The design note of the converter, buffer and divider gives the details and the
bench results.

Note that a detector released while ``ref`` is high ignores that reference edge, because its armed
node can only charge while its clock is low. The logic must therefore release ``pfd_rst`` while
``ref`` is low, for example on the falling edge that follows the divider's release. If it is released
on a rising edge instead, the first feedback edge finds the detector armed and empty, ``dn`` stays high
until the next reference edge, and the loop gets the whole-period pulse that this reset was meant to
remove.
