The bound on a ring's figure of merit
=====================================

The jitter estimate checks the ring's own phase noise against the least that any ring can reach, and
refuses its result only when the ring comes out better than that. A poorer ring is a real outcome. It
raises the estimate, and the jitter row then judges it.

Derivation
----------

Navid, Lee and Dutton showed that no RC oscillator, and so no ring of gain stages that charge node
capacitances, gets below

    L(f) = 7.33 (kT / P) (f0 / f)^2

at an offset f in the thermal (1/f^2) region, where P is the power that the oscillator draws (R. Navid,
T. H. Lee and R. W. Dutton, "Minimum achievable phase noise of RC oscillators", IEEE Journal of
Solid-State Circuits, 2005). The figure of merit that the estimate prints is

    FOM = L(f) - 20 log(f0 / f) + 10 log(P / 1 mW)

so at the bound f0, f and P drop out and

    FOM_min = 10 log(7.33 kT / 1 mW) = -173.83 + 8.65 + 10 log(T / 300 K) dBc/Hz.

The bound moves with the absolute temperature alone, by 10 log of the ratio of temperatures:

=========== ============= ================
Corner      T (K)         FOM_min (dBc/Hz)
=========== ============= ================
-40 C       233.15        -166.3
25 C        298.15        -165.2
125 C       398.15        -163.9
=========== ============= ================

The estimate takes T from the corner's table (``temp``) and prints the bound as
``ring_fom_bound_dbc_hz`` beside the ring's own ``ring_fom_dbc_hz``. Short-channel devices have more
channel noise than the long-channel value behind the constant, which only moves a real ring further
from the bound. A figure beyond it therefore points at a broken run, for example a sensitivity that is
too small because the kicks missed part of the cycle, or a device whose noise was not read.

Why the old range went
----------------------

The estimate used to refuse any figure of merit outside -150 to -165 dBc/Hz. The lower end was a
typical value, not a limit, and a CML ring at 150 mV of swing sits near it. In the model runs on the
rebuilt swing reference it refused 1.64 ps at tt for -149.8 dBc/Hz and 2.13 and 2.14 ps at ss and ff for
-147.2 dBc/Hz, all well inside the specification's 5 ps. The upper end was close to the bound at room temperature,
which is 1.3 dB too strict at -40 C and 1.0 dB too loose at 125 C.

Checks
------

``tests/test_noise.py`` covers the bound at the three temperatures, a ring 20 dB poorer than a plausible
one (given, with a larger jitter), a ring beyond the bound (refused), and one ring at -165.1 dBc/Hz,
which passes at -40 C and is refused at 125 C.
