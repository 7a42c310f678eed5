Operating point of the divider benches
======================================

The divider benches first stopped at time zero with "timestep too small". The TSPC
cells hold their state on dynamic nodes, and at DC some of them see only capacitors
and off transistors, so the matrix has no DC path at those nodes.

We added ``rshunt`` to the bench options. At 1 GOhm the tt sweep ran, but at ss the
odd ratios failed with "Transient solution failed" and NaN at the clock driver. At
100 MOhm every corner starts. The shunt draws at most 7 nA from a node, which moves a
0.5 fF dynamic node by about 15 mV in 1 ns, small beside the leakage at 125 C, so the
benches keep ``rshunt=1e8``. Note that this is a bench option only and the cells carry
no such resistor.

The converter bench still failed at tt and ff with the divider on ``outp``, and ran
without it. The converter is AC coupled, so at DC both outputs rest near mid-rail, and
with its clock at mid-rail the divider's toggle loops have no clean operating point.
Neither a longer cross-coupled pair nor a ``.nodeset`` on the converter moved the
operating point off mid-rail. Holding ``outp`` low for the operating point alone
(``.ic v(outp)=0``) fixed all three corners, and the transient then starts from a
divider in a defined state. A loop deck with the converter and the divider needs the
same hold, or ``uic``.
