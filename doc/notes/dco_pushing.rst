Pushing over budget
===================

With vdd moved by ±1 % at tt, the lowest code (range 0, coarse 0, fine 0) moved by 0.98 % for each 1 % of
supply and the highest code (range 3, coarse 31, fine 127) by 1.13 %, against a budget of 0.3 and the
specification's limit of 0.5. The runs were ``dco_run.sp`` at 0.693 and 0.707 V against the same codes at
0.70 V.

The operating points at 0.693 and 0.707 V show where it comes from. The reference device N1 of
``ring_bias`` is fed through N4, whose drain moves with vdd while the diode N3 does not. N4 carries only
11.3 uA against 28.3 uA in N3 at 0.693 V, so it is far from a matched mirror, and N1 carries 19 % more
current for a 2 % higher supply. The current in R1 then rises 2.7 % and the stage tails 3.2 %.
The load replica and the tail replica follow vdd as intended, so the reference mirror is what has to
change. Cascoding N3 and N4, or lengthening them, should take most of it out, and only two devices are left
in the budget of the whole DCO. This is not fixed yet.

The redesigned bias removes the cause. Its reference mirror keeps about 0.3 V across every device at
0.665 V, the reference current moves by 0.03 to 0.1 % for 1 % of supply, and the swing is held against a
reference that does not follow vdd. The pushing figures are in the design note "Ring bias redesign".
