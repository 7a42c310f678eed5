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
``preset``       input     7+FRAC     whole accumulator value, integer and fraction
``fine``         output    7          integer part of the accumulator
``dither``       output    1          carry of the delta-sigma of the fraction
``fine_rail``    output    1          ``fine`` is 0 or 127
================ ========= ========== =========================================================

After reset ``fine`` is ``RESET_CODE`` (64), ``dither`` is 0 and ``fine_rail`` is 0.

Co-simulation in ngspice
------------------------

The closed transistor loop runs this RTL inside ngspice through the XSPICE ``d_cosim`` model with
Icarus (``simulation="ivlng"``). ``rtl/txpll_integral_cosim.sv`` wraps the module with one input
vector and one output vector, and fixes the preset, gains and ``track`` as Verilog parameters.

================ ========= ======================================================================
Port             Width     Bits, first to last
================ ========= ======================================================================
``in``           5         ``early``, ``clk``, ``rst_n``, ``enable``, ``load``
``out``          8         ``dither``, ``fine[6]`` down to ``fine[0]``
================ ========= ======================================================================

ivlng maps the first node of each ``d_cosim`` port list to the most significant bit, so the node
lists are written in the same order as the table. The wrapper parameters are ``PRESET``,
``ACQ_SHIFT``, ``TRACK_SHIFT``, ``TRACK`` and ``FRAC``. ``benches/build_cosim.py`` compiles them
into a .vvp and writes the run folder's ``.spiceinit``::

    python3 benches/build_cosim.py RUNDIR --preset 0x28000 --track 1 --track-shift 3

``--bench-files tt`` also writes ``header.sp`` and ``kit.sp`` for the smoke deck. ivlng opens the
.vvp relative to the working directory, so ngspice must be started in ``RUNDIR``. The deck then
holds::

    Aintegral [d_early d_clk d_rst_n d_enable d_load]
    + [d_dither d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0] integral
    .model integral d_cosim simulation="ivlng" sim_args=["txpll_integral.vvp"] delay=10p

ivlng finds ``libvvp.so`` and ``ivlng.vpi`` in ``/usr/local/lib/ngspice`` without help. The
``delay`` of ``d_cosim`` and every bridge defaults to 1 ns, which is a third of a reference
period. We set 10 ps on ``d_cosim``, 1 ps on the ``adc_bridge`` (threshold vdd/2) and 15 ps edges
on the ``dac_bridge``.

``benches/cosim_smoke.sp`` checks this setup. A 300 MHz clock and ``early`` held at 1 come through
kit inverters (INVx2_ASAP7_75t_R behind 200 ohm) into the ``adc_bridge``, and the fine code and
dither leave through the ``dac_bridge`` into eight kit inverters, each loaded with 1 fF, as a
stand-in for the plate drivers. The deck loads 40.0, reads the code at the inverters in the middle
of each of the next 64 cycles, and compares every fine code and dither bit with the expected
values. It ends with ``cosim_smoke: PASS`` or ``cosim_smoke: FAIL``. ngspice exits 0 even when the
.vvp cannot be opened, so only that line counts.

Verification
------------

The testbench ``tb/txpll_integral_tb.sv`` covers the reset values and the asynchronous reset,
release through the synchroniser, the tracking entry, both gains, the falling-edge retiming,
the hold with ``enable`` low, both rails and the dither density. At each rail the sign is held
beyond the rail for 400 cycles, and the effective code (``fine + dither``) must never move by
more than the step plus one. The dither density over 1024 cycles must be within 1/256 of the
fraction. Any unknown output after reset is a failure. It ends with ``N passed, N failed`` and
calls ``$fatal`` on a failure::

    iverilog -g2012 -Wall -s txpll_integral_tb -o build/rtl_integral/txpll_integral_tb.vvp \
        rtl/txpll_integral.sv tb/txpll_integral_tb.sv
    vvp -n build/rtl_integral/txpll_integral_tb.vvp

``tb/Makefile.inc`` holds the same commands as ``make -f tb/Makefile.inc integral-tb`` and the
smoke deck as ``make -f tb/Makefile.inc cosim-smoke``.

========================================== ===========================================================
Run                                        Result
========================================== ===========================================================
``integral-tb``                            56 passed, 0 failed
``cosim-smoke``, tt                        fine 40 to 48 in 64 cycles (0.125 a cycle), 0 errors, PASS
smoke deck built with ``--bench-files ss`` 0.125 a cycle, 0 errors, PASS
smoke deck built with ``--bench-files ff`` 0.125 a cycle, 0 errors, PASS
========================================== ===========================================================

The dither densities from ``integral-tb`` were exact to 1/1024 for 0.25, 0.5, 0.8125 and 0.0, and
0.999023 for 4095/4096 and 0.333008 for 1/3. A smoke run (226 ns) took 17 to 22 s of wall
time on one thread, and most of that goes to the 40 devices of the ten kit inverters and their
parasitics rather than to Icarus.
