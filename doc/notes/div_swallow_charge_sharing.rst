Charge sharing into the swallow node of div23
=============================================

The first div23 had the swallow pull-down of its toggle flop in the order xa, modout
transistor, p transistor, vss. At tt the divider set to N = 16 divided by 20, and the
last cell's output showed periods of 11 and 12 input cycles instead of 16.

With p low the node between the two transistors floats. It charges from xa while modout
and xa are high, and when modout rises again with xa sampled low, that charge is shared
into xa, which rose to about 0.2 V. The evaluate transistor under ya then leaked ya down
during the long clock-high phase of the last cell (about 600 ps at 6.3 GHz in), and the
stage behind it flipped.

We swapped the two transistors so that the p transistor sits next to xa. With p low, xa
is now isolated from the inner node, and with p high the inner node simply follows xa.
The same order rule is kept everywhere in the cell: the transistor whose gate can change
while the node is held sits away from the dynamic node, and the clock header or
clock device sits next to it. After the swap every ratio from 8 to 16 counted right at
tt (``python3 benches/divider_ratio.py --corner tt``).
