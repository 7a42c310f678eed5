DCO bench traps
===============

The first stepped run of range 1 failed in the reader with "time is not strictly increasing". After a
code step ngspice takes a few very small time steps, and ``wrdata`` prints eight significant digits by
default, so ten rows near 4.3 ns carried the same time. The template now sets ``numdgt=12``.

With a 5 ps maximum step, the Kvp run at tt stopped with "timestep too small" at 3.56 ns, halfway through a
dwell, with the trouble at ``range0``. Each code bit then came from its source through 1 kΩ into a few
gates, a node with a time constant near 0.1 ps, which trap does not damp at a step fifty times longer. The
bits are now driven straight from their sources with 20 ps edges. A 6 ps step still stopped the same run
at another node, so the stepped runs were held to 4 ps until the converter got its load (below).

The redesigned bias starts slowly. At ss the ring only starts about 3 ns after the supply ramp and runs
fast at first, and the lowest code then takes until about 7 ns to come within 0.02 % of its final
frequency. A range change takes up to 2 ns to settle at ss, even with ``bias_fast`` high. The benches
therefore power up once, for 6 ns (8 ns in the pushing bench), and start their other runs from node
voltages saved at the end of a dwell with the same range.

The period after a one-unit coarse step does not settle within the 150 ps that the plate drivers need. At
ss in range 0 it moves about a third of the way at once and the rest with a time constant of 0.35 ns, which
is about 0.6 of a period, while vbn, vbp and vrest stay within 0.2 mV. Our first ss table read each code
part-way between its own frequency and the previous one, and 1.5 % spreads inside one window failed it.
Dwells now settle for 1.2 periods (2.5 after the fine jump) in ``dco_tune`` and 1.5 to 3 periods in
``dco_fine``, which is most of their CPU time.

Starting a mismatch seed from the nominal node voltages works for most seeds, but at ss the ring of seed 3
died down to 15 mV within 0.75 ns and took 2 ns to grow again. A seed that cannot be measured from the
nominal state is run again from power-up, where a ring that really does not run fails as well.

At ff every power-up stopped near 1.8 to 2 ns with a time step too small at ``vctrl``, at 4 ps and at 5 ps,
and ran through at 2 ps. A 100 Ω resistor between the offset source and ``vctrl``, ``rshunt`` and a damped
trap (``xmu`` of 0.45 and 0.4) did not help, and the range 0 run of ``dco_tune`` still stopped at 2 ps (19.8
ns, at the dither source) and at 1 ps (13.5 ns, at the vctrl offset source). The node that ngspice names was
not the cause. The converter's outputs carried only their wire (0.12 fF at ff), far less than the clock
buffers they drive in the PLL. The tuning and fine benches now give the converter its real next stage, one
``clk_buf`` a side into 20 fF of clock wire, and with it every run of both benches at ff went through at the
first step it was given (6 ps for the probe, 5 ps or less for the others). The ff probe deck with the
buffers taken out again stopped at 0.72 ns at 6 ps and at 1.79 ns at 4 ps, both at ``vctrl``. With 40 fF in
place of the 20 fF wire, the nominal run of the fine bench at ff read the same 5.1766 GHz to within 1 ppm,
so the serializer's flop pins are left off. ``dco_push`` keeps the bare converter, because its configuration
holds no ``clk_buf``, and at ff its three runs of the lowest code still stop at 5 ps and run through at 2.5
ps.

Some mismatch seeds at ff run up to a third slower than the nominal ring (193.2 ps at fine 127), with 400 to
450 mV of differential swing. Seeds 11 and 19 read 257 and 245 ps at fine 127 and 288 and 278 ps at fine 0,
and the last window, 1.25 nominal periods (303 ps), then held no whole period of any crossing kind. A seed
that fails to measure is therefore run again from power-up with every dwell 1.5 times as long.

Other seeds run faster than the nominal ring. At tt seed 1 read 178.5 ps at fine 127 against 196.8 ps
nominal, and seed 13, with 90 mV of swing, about 140 ps. A step sized from the nominal ring then gave them
fewer than 36 steps a period. Sizing every seed for seed 13 would take 40 % more steps in every seed, so
only a seed that runs too fast is run again, at a 40th of its own shortest period. At ff seed 13 read 124.6
ps and was run again at 3.12 ps. In the earlier tt run, at 4 ps for every seed and so about 35 steps a
period, seed 13 gave 12 reversals. Run again at 3.49 ps, with 3 periods of settling after the steps from 32
to 0 and from 0 to 16, it gave none, and its least step was 0.119 LSB.

The pushing bench first took 0.24 %/% at the highest code at tt from three runs that each powered up and
were measured from 2.5 ns. The nominal run kept drifting long after that, by about 7e-5 a nanosecond at
8 ns, because the bias filter capacitors (200 pF and 100 pF behind 8 kΩ and 16 kΩ) charge for
microseconds even while ``bias_fast`` bypasses them. Measured from one run that settles for 8 ns and two
that start from its end, the same code gives 0.35 to 0.36 %/%. A short run therefore does not show the
DC pushing, and the fine bench takes the drift out with a second reading of code 0.
