Charge pump up/dn matching
==========================

With single-device mirrors the up and dn currents at code 6 were within 5 % only for ``out``
from 0.29 V to 0.39 V, and code 1 was 16 % off. Each output current moved by about 5 % per 0.1 V
of drain voltage, in opposite directions. A longer channel did not help. From 21 nm to 168 nm the
relative change of drain current with drain voltage stayed between 10 % and 12 % over 0.2 V to
0.45 V, so this model gains nothing from length.

Two changes fixed it. The sink bias now comes from a replica of the whole output branch (source,
up switch, dn switch and sink, at a quarter size), so up equals dn exactly when ``out`` sits at
``nbias``. Every current source is a self-cascode, an ``slvt`` device on top of an ``lvt`` or
``rvt`` device with the same gate. The low-threshold top device keeps the bottom one at an
almost fixed drain voltage, and the current then moves by about 0.3 % per 0.1 V. The match
range at tt widened to 0.16 V to 0.51 V.
