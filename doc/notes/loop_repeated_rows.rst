Settling run read with repeated rows
====================================

The loop bench at ff with the wire loads doubled (``signoff sim signoff/txpll.toml loop --corner ff --at
cwire=0.3e-15`` on commit 1d984a8) stopped before any figure, with "time is not strictly increasing" for
the settling run's wrdata file. The run was sound. wrdata prints time to 7 digits, and after a breakpoint
near 220 ns ngspice took a step of under 0.1 ps, so two rows carried the same printed time
(2.200611e-07). Once those rows were merged, the same run stopped again in the spur measurement, because
the behavioural oscillator's phase, thousands of cycles printed to 7 digits, repeated over such a step.

Both readers now drop a row that repeats the one before it and still fail on a time or phase that falls
(``measure.read_wrdata`` and ``measure.phase_ticks``). The rerun on commit ead736c locked within 4.672 ps
with 7 sign changes. No figure of a run without repeated rows moves, since nothing is dropped there.
Printing more digits would be the fuller cure, but it moves every figure of the settling run by a little,
so it was left for a change of its own.
