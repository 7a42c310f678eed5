Fine fraction at the tracking entry
===================================

Cause
-----

The code search finds the 4.8 GHz code as a fine code and a dither density (53 and 0.577 at tt in the
run of the datasheet). The FINE register held whole codes, and the tracking entry loaded the accumulator
with a zero fraction, so the loop started up to half a code (about 2 MHz) off. The integral path then had
to walk the lost fraction back at one tracking step (2^-8 codes) a cycle. In that settling run this took
about 160 of its 235 cycles, at some 3 CPU seconds a cycle.

Fix
---

FINE_FRAC (address 10) holds the 12 fractional bits of the accumulator. The tracking entry and
``hold_fine`` preset the accumulator to FINE plus FINE_FRAC/4096, and the delta-sigma residue is cleared
whenever the loop is not running, so the dither after the entry depends on the preset alone. The loop
bench loads the code search's fraction for the settling run (53 + 2364/4096 for 53.577 at tt) and the
settled accumulator to 2^-12 for the transistor check, whose start state then holds that exact value.

What is left
------------

A start at the 4.8 GHz code is not yet lock. The integral path still walks until the phase sits at the
flop's decision point, where the pump's net charge holds vctrl off vrest and the accumulator makes up
the difference. The old runs hid this walk inside the walk of the lost fraction (53.58 loaded as 54
settled near 53.0).

A first tt run with the fraction loaded and only 40 cycles of margin (a table whose code was 102.255)
kept the signs one-sided for about 110 cycles after the pull-in. The phase step came in the middle of
that walk, the accumulator settled near 101.9, and the final 20 cycles held only 4 sign changes. The
bench then sized the settling as 30 cycles of pull-in, a margin of 100 cycles for this walk and the final
20 cycles before the phase step, and 40 cycles after it, where the step is won back in about 12 cycles.
Since the settling run starts at the predicted lock, the margin is 60 cycles (design note "Closed loop in
two runs").

============================== ================ ================ ================
Run at tt                      whole code       40 cycles        100 cycles
                                                margin           margin
============================== ================ ================ ================
start                          54               102 + 1044/4096  53 + 2364/4096
cycles before and after step   186 and 50       91 and 50        151 and 40
settled accumulator            53 (rounded)     101.9            53.30
sign changes before the step   2                0                13
``sign_flips``                 12               4                11
``lock_error_ps``              3.54             4.79             3.29
settling run (CPU min)         7.4              4.2              7.1
============================== ================ ================ ================

The first and last columns share one table (4.8 GHz code 53.577). ``sign_flips_before_step`` is
printed so that a corner whose walk is longer is seen.
