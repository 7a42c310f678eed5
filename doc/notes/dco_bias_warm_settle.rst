Bias reference rang after a warm start
======================================

The fine bench starts every mismatch seed from the node voltages of the nominal ring, so the bias of each
seed has to move from the nominal operating point to its own. When the swing reference was rebuilt (note
"Mismatch seeds whose ring stops"), N3 and the new N42 grew to 256 fins at 84 nm on pbias. Their gates
raised the gate area on pbias about sevenfold, while the 16-fin diode N1 still set the conductance
there, and the reference loop rang after a warm start. In seed 15 at ss, ref_gate started 15 mV
from its final level, crossed it at 1.5 ns, swung to -3 mV at 2 ns and was within 0.3 mV only after
3.5 ns. vbp followed within a millivolt.

The first readings of a seed fall into that window. The carry from 95 to 96 is read 2.5 to 3.5 ns after
the start, and a shift of a few tenths of a millivolt on vbp between its two readings is worth more than
one fine step. Three of the 20 seeds at ss (2, 15 and 18) read that carry as a reversal of -0.8 to
-2.0 LSB. Seeds 15 and 2 with the first dwell started 6 ns later read 1.05 and 1.06 LSB, so the bank
itself was monotonic.

Fix
---

N1 now has 64 fins and N6 32 fins, so the diode carries four unit currents at the same density, and its
transconductance on pbias is four times larger. In the final design the three seeds read the carry at
1.05 to 1.11 LSB from the normal start, and ``dco_fine`` gave no reversal over 20 seeds at tt, ss and ff.
The extra current is about 60 uA at tt.

The runs were single seeds of the fine schedule, made outside signoff with the bench's own functions from
a warm state of the same netlist, and the ``dco_fine`` bench at ss through ``signoff sim``.
