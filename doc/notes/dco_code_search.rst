Code search read noise as a frequency
=====================================

When the ring stopped, ngspice still produced a few zero crossings of numerical noise on the differential
output, and the first version of the code search reported 30.9 GHz for a ring that was dead. The search
now rejects a run whose differential swing after settling is under 100 mV, or whose periods differ by more
than 10 %.

The same version treated every "failed" line in the log as a failed run. ngspice reports a failed gmin
stepping on the idle bank capacitors and then finds the operating point by source stepping, so only a
failure that ends the analysis (an error line, an abort, a timestep too small or a failed source stepping)
now counts.

At ff the first search stopped at range 3, coarse 19 with "timestep too small" at the first time point.
Source stepping had settled on a false operating point (hundreds of amperes in the supply). The frequency
runs of that search then skipped the operating point and powered up from zero, with vdd ramped over
0.3 ns, which also showed that the bias starts by itself. The same ff deck gave 4.4246 GHz both this way
and with the operating point rescued by a 1e12 Ohm shunt on every node. A power-up from zero leaves the
bias filters empty for microseconds, so the DCO benches now start from the DC operating point of the
settled bias (design note "DCO benches").
