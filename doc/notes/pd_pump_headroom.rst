Charge pump switch drop
=======================

The first pump put a 24-fin ``pmos_lvt`` and a 16-fin ``nmos_lvt`` switch between the current
sources and ``out``. At full scale with ``out`` at 0.35 V they dropped 0.21 V and 0.23 V, which
left the sources in triode, and code 31 gave 380 uA instead of about 620 uA. At a source voltage
near mid-rail a ``pmos_lvt`` fin is about 14 kOhm and an ``nmos_lvt`` fin about 9 kOhm.

We moved both switches to the ``slvt`` flavour and widened them to 64 and 40 fins. The bit
switches of the reference DAC went to ``slvt`` at the fin count of their sources for the same
reason. The top codes still compress (see the design note), but codes up to about 20 are linear
within a few percent.
