Block runs at two crossings
===========================

The model and loop benches begin with the model's block runs (``model/characterise.py``), and at two
crossings of ``make crossings`` they stop there, so neither bench gives a figure.

At SS models, −40 °C and 0.665 V the band sweep's DC operating point is not found. Newton, gmin and
source stepping fail, and so does the sweep of ``range0`` from its other level, which serves at ff. A DC
sweep of temperature from 27 °C on the same deck, tried by hand, failed at its first point. The DCO
benches find their points at this crossing by a sweep of temperature on their own decks, which carry
other options, so the deck of the block runs is where to look next.

At FF models with rscale and cscale at 1.2 the ring runs at 0.82 GHz at range 0, coarse 0, fine 0. The
band run's window there is 1.3 ns and holds two zero crossings of the differential output, while the
measurement needs three. The DCO benches run such a code again with longer windows (design note "DCO
benches at the crossings"), and the band run can do the same. A longer window for every code would move
the figures at the corners, so it was not taken.

Neither is a fault of the ring, which the DCO benches measure at both crossings. Both stand on
``signoff/pending`` as ``crossing_characterisation``.
