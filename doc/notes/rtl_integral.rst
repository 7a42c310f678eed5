Integral path
=============

Design
------

``txpll_integral`` is the digital half of the loop filter. It runs on the 300 MHz reference clock
and holds a fixed-point accumulator with 7 integer bits and 12 fractional bits (``FRAC``). Every
cycle the bang-bang sign moves the accumulator up when ``early`` is 1 (the reference leads and the
DCO is slow) and down when it is 0. The step is 2^-shift fine codes, so a shift of 0 moves one
whole code a cycle and a shift of 12 moves one LSB of the fraction. Shifts above 12 are treated as
12. ``track`` picks ``track_shift`` over ``acq_shift``.

The accumulator is clamped to 0.0 and 127.0. The integer part drives the fine bank directly, and a
second accumulator of the fraction (a first-order delta-sigma) gives the dither bit, which moves
one fine step. At 127.0 the fraction is zero, so the dither stays at 0 and the effective code
never passes 127. The fine code and the dither come from flops clocked on the same edge, so they
leave one register bank and switch together.

The sign from the sampling flop settles shortly after the detector acts on the rising edge, so we
retime it on the falling edge and use it at the next rising edge. A sign is therefore counted one
and a half periods after the detector fires. The module contains its own two-flop reset
synchroniser. ``rst_n`` clears it at once, and the logic leaves reset on the second rising edge
after ``rst_n`` rises.

The tracking entry is ``load``. While it is high the accumulator takes ``preset`` (clamped to
127.0) at each rising edge, whatever ``enable`` and ``early`` are. For example, a preset of
``0x28000`` is 40.0, and at a tracking shift of 3 the code then rises by 1/8 code a cycle while
``early`` stays at 1. With ``enable`` low the accumulator holds and the dither keeps running.

``clear`` empties the residue of the delta-sigma and holds the dither at 0. Before it was there a
load kept whatever residue the last run had left, so two entries with the same preset could dither
differently for the first few cycles. ``txpll_ctrl`` holds ``clear`` high whenever the loop is not
running, so the dither after an entry depends on the preset alone. With a fraction f in 1/4096 the
dither in the k-th cycle after the clear is then floor(k f / 4096) − floor((k − 1) f / 4096). For
example, 70 + 1024/4096 gives 0, 0, 0, 1 and repeats. The residue is not cleared by the loads of
``hold_fine``, which come every cycle and must still dither their fraction.

Ports
-----

================ ========= ========== =========================================================
Port             Direction Width      Function
================ ========= ========== =========================================================
``clk``          input     1          reference clock
``rst_n``        input     1          reset, asserted asynchronously
``early``        input     1          sign from the sampling flop, 1 when the reference leads
``enable``       input     1          integrate when high, hold when low
``track``        input     1          0 selects ``acq_shift``, 1 selects ``track_shift``
``acq_shift``    input     4          acquisition step as a shift
``track_shift``  input     4          tracking step as a shift
``load``         input     1          copy ``preset`` into the accumulator
``clear``        input     1          empty the delta-sigma residue, dither 0
``preset``       input     7+FRAC     whole accumulator value, integer and fraction
``fine``         output    7          integer part of the accumulator
``dither``       output    1          carry of the delta-sigma of the fraction
``fine_rail``    output    1          ``fine`` is 0 or 127
``value``        output    7+FRAC     whole accumulator, for the coarse hop of ``txpll_ctrl``
``sign``         output    1          retimed sign, for lock detection
================ ========= ========== =========================================================

After reset ``fine`` is ``RESET_CODE`` (64), ``dither`` is 0 and ``fine_rail`` is 0.

Co-simulation in ngspice
------------------------

The module runs inside ngspice as part of the control logic, through that logic's ``d_cosim``
wrapper (see the control logic's note). The first closed loop used a wrapper of this module alone,
with the preset, gains and ``track`` as parameters, which has gone now that the loop runs the whole
logic.

Verification
------------

The testbench ``tb/txpll_integral_tb.sv`` covers the reset values and the asynchronous reset,
release through the synchroniser, the tracking entry, both gains, the falling-edge retiming,
the hold with ``enable`` low, both rails, the dither density and the dither after a cleared load,
which must follow the formula above exactly, also after another fraction has run. At each rail the sign is held
beyond the rail for 400 cycles, and the effective code (``fine + dither``) must never move by
more than the step plus one. The dither density over 1024 cycles must be within 1/256 of the
fraction. Any unknown output after reset is a failure. It ends with ``N passed, N failed`` and
calls ``$fatal`` on a failure::

    iverilog -g2012 -Wall -s txpll_integral_tb -o build/rtl_integral/txpll_integral_tb.vvp \
        rtl/txpll_integral.sv tb/txpll_integral_tb.sv
    vvp -n build/rtl_integral/txpll_integral_tb.vvp

``tb/Makefile.inc`` holds the same commands as ``make -f tb/Makefile.inc integral-tb``.

========================================== ===========================================================
Run                                        Result
========================================== ===========================================================
``integral-tb``                            62 passed, 0 failed
========================================== ===========================================================
