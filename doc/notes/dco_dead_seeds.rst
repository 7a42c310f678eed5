Mismatch seeds whose ring stops
===============================

The DCO fine bench applies a threshold offset of 15 mV/√fins to every device of the DCO, from 20 fixed
seeds. Seed 13 at ss and seed 10 at ff oscillate at 200 to 240 mV while the bias comes up and then die
out as it settles. Seed 13 at ss is at 35 mV 3 ns after power-up and 0.27 mV at 6 ns, and seed 10 at ff
is at 20 mV at 5 ns. The stage outputs sit a few millivolts apart with no latched stage, since five
inverting stages give negative feedback at DC.

Cause
-----

The ring's gain is set by the swing target of the replica in ``ring_bias``, and the offsets of the bias
move that target. At ss the stage gain follows the target at about 9.6 per volt, from 1.47 at the
nominal 152 mV down to 1.08 at the 113 mV of seed 13. Five stages need 1.236 a stage, so the ring dies
below a target of about 128 mV, which leaves the nominal design 16 % of margin at ss. The largest offset
of seed 13 is on N2, the 16-fin reference mirror at -3.1 sigma, and it reaches the swing reference N13
exponentially, because N13 copies N8 in weak inversion. Alone it lowers the stage gain to 1.16. At ff many
moderate offsets push the same way (N26, the reference group, N28, N8), and the gain falls from about
1.6 to 1.2. Offsets in the ring stages themselves leave the gain within 0.005 of nominal.

The bench does not cause it. A run from power-up fails as well as the warm start, both rings are still
decaying at 21 to 22 ns, and the bias at 6 ns (filters still charging) is kinder than its DC state
(stage gain 1.19 against 1.08 for seed 13).

Fix
---

No change is in the design yet. R4 at 1.2 times its value raised the nominal gain at ss from 1.47 to
1.76 and started both seeds (seed 13 at 125 mV, seed 10 at 203 mV) in a copy. It costs band placement
and headroom, which were not checked. The better fix takes the swing reference from the same current
that sets the tail, so that the ratio of swing to tail current no longer depends on the N2 and N3
mismatch. Larger N2, N3, N22, N26 and N28 would help as well, but halving the offset of N2 alone only
gives 1.195 for seed 13.

These figures come from ``.op`` runs and 6 ns transients of the dead seeds' decks, with the bias filter
capacitors shrunk so that the bias reaches its DC state, and from single-device offset runs. They are
not part of any bench.
