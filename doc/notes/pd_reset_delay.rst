PFD reset too short at ff
=========================

The reset path first used two ``lvt`` inverters at 42 nm. That gave a shortest pulse of 39.6 ps
at tt but only 28.7 ps at ff, under the 30 ps that keeps the pump out of its dead zone.

We changed both inverters to ``rvt`` at 84 nm. The shortest pulse is now set well above 30 ps at
every corner (see the design note for the figures). The extra overlap costs little because the
pump's up and dn currents match within about 1 % at ``vrest``.
