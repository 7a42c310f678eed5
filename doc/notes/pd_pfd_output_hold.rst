PFD output reset by the falling clock
=====================================

The first ``pfd`` had a PMOS from ``vdd`` to ``upb`` gated by ``ref``, meant to hold the output
stage while the clock was low. It did the opposite: every falling edge of ``ref`` pulled ``upb``
high, so ``up`` simply followed ``ref`` (1670 ps wide at tt) and ``dn`` never met it to fire the
reset. A tri-state detector must keep its state across the low half of the clock.

We removed that device. The output node now floats while the clock is low and only the armed
node clears it. The armed node itself gets a PMOS gated by ``rst`` in series with its precharge
device, so a reset that arrives while the clock is already low cannot fight the pull-down.
