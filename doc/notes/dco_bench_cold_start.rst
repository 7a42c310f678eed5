DCO benches that started cold
=============================

Until commit 87b756d the first run of every DCO bench ramped vdd up from 0 V under ``uic``. Under ``uic``
ngspice takes every node that ``.ic`` does not list as 0 V, so the bias filter capacitors C3 (200 pF behind
8 kΩ) and C4 (100 pF behind 16 kΩ) started empty. Their time constant is 1.6 µs, and even with
``bias_fast`` high C3 charges through R5 from ``vbn_drive``, which the replica follower cannot hold. The
ring therefore ran 4.7 to 6.3 % slow and kept rising by 0.11 to 0.24 MHz a ns for the whole of every
bench. The review of the calibrating loop (finding C1) read 4796.7, 4796.3 and 4799.2 MHz at the 4.8 GHz
code of tt, ss and ff from the cold start, against 5033.6, 5101.5 and 5102.3 MHz from the DC operating
point. The warm starts from saved node voltages carried the charging filters into the later runs.

Fix
---

Every run of ``dco_tune``, ``dco_fine`` and ``dco_push`` now starts from the DC operating point of its
own first code (``.tran`` without ``uic``). There the filter capacitors are charged to their drive
voltages and the ring sits at its balanced point, so a differential current pulse of 50 µA for 20 ps
(1 fC) into the first stage sets it going. No run starts from another run's node voltages any more. The
bench drives ``bias_fast`` as the logic holds it in the state the bench stands for:

=============  ===========  ===============================================
Bench          bias_fast    State of the logic
=============  ===========  ===============================================
``dco_tune``   high         band search and bias wait
``dco_fine``   high, low    probe as in the search, seeds as in tracking
``dco_push``   high         lock, with the filters settled on the running ring
=============  ===========  ===============================================

The pushing bench stands for lock, but its deck holds ``bias_fast`` high. The balanced ring of the DC
operating point is not the running ring, and with the filter in, the running ring moves the filtered bias
by a small amount that settles through R5 and R6 over microseconds. At the lowest code at ff, with the
bare converter load and a supply of 0.99, the frequency fell from 1.46290 to 1.45935 GHz between 1.7 and
4.1 ns with ``bias_fast`` low, and stayed within 0.03 MHz (1.46350 to 1.46347 GHz) with it high. The logic
keeps ``bias_fast`` high for 4096 reference cycles after every start, so in lock the filters have settled
on the running ring, which is where the bypassed bias is at once. These readings come from a one-off
driver of ``stepped_deck`` and ``operating_point`` at the tree of commit 2ebe8a4 (one dwell, 2.5 ps).

The default sparse solver does not find the operating point at ff. Dynamic and true gmin stepping and
source stepping all fail on the inner nodes of idle bank capacitors, and neither ``rshunt`` of 1 TΩ nor a
larger ``gmin`` helped. With ``.options klu`` the deck of range 2 solves at every corner, so the settled
decks set KLU. In range 0 at ff, with the converter's clock buffers as load, even KLU fails, whatever
``gmin``, ``rshunt``, ``itl1``, ``.nodeset`` hints or ``optran`` ramp it is given. A ``.dc`` sweep of the
``range0`` input from vdd (range 1) down to 0 in 30 steps follows the operating point all the way,
though. A settled run whose operating point fails therefore runs that sweep at its first code, holds every
node at the last point with ``.ic`` and starts again (``operating_point`` in ``dco_codes.py``, about 0.03
CPU minutes). The stepped deck's power-up start is kept for the divider bench, which calls it with
``bias_fast`` left out.

Since the fine bench's band at ff moved to range 1, the sweep of ``range0`` has to start there from range
0, whose operating point fails, and it failed for the top code of range 0 as well. Source stepping took
0.53 to 0.62 CPU minutes to give up each time, while a ``.dc`` sweep of temperature from 27 °C to the
corner's temperature found the point in 0.01 to 0.05 CPU minutes at every code that needed one. The
temperature sweep therefore comes first, and the sweep of ``range0`` is kept behind it.

After the pulse the frequency rings for a few periods while the swing builds up. At the lowest code of
range 0 at ss the drift over a 1.2 ns window falls from −65 700 ppm/ns at 1.2 ns to −81 at 2.8 ns and
stays within its error (about 20 ppm/ns) from 3.2 ns. At tt the same code gave +135 ppm/ns at 1.2 ns and
+0.3 at 3.6 ns. These readings come from a one-off driver of ``stepped_deck`` at the tree of commit
87b756d (one dwell, ``bias_fast`` low, 5 ps). The first dwell of a run in range 0 therefore settles for
3.5 ns, and every other first dwell for 1.2 ns.
