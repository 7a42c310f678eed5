Time step of the settling run
=============================

In the settling run only the detector, flop and pump are transistors, so we hoped to let ngspice take
steps of 50 ps between comparisons. With a 50 ps limit the run stopped with "timestep too small" at the
first detector reset, and with 6 or 10 ps at a later one. Gear, a damped trapezoid (``xmu``), more Newton
iterations, a tighter ``reltol`` and ``cshunt`` all failed the same way. A bare detector driven by two
pulse sources failed too, so the behavioural blocks are not the cause. The dynamic nodes of ``pfd`` carry
little besides their wire load, and a large step into a reset edge leaves Newton no way back.

Forcing time points every 2 ps around each edge with a dummy PWL source converged, but ngspice cuts the
step after every breakpoint to a tenth of the gap to the next one, so that run took more points than a
plain 2 ps limit. A 3 ps limit saved a third of the time in a 60 ns run and then failed after 7 CPU
minutes of a full settling run, and 4 ps failed at 30 ns.

Every run of the bench therefore uses the 2 ps limit of the transistor runs. The settling run costs about
3 CPU seconds a reference cycle with it, against about 14 for the whole transistor deck.
