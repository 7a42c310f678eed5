Kick order and spacing
======================

The first kick run shuffled the kick phases over the cycle, three periods apart. Two kicks then came
as little as 2.05 periods apart, and with 1.6 periods left for the ring's amplitude to settle no edge
was left between them to read the step from ("no settled edge after the kick"). The kicks now move
through the cycle in order, (k + 0.5)/20 of a period later each time, so every gap is 3.05 periods and
holds at least one settled edge. On the ring of the first loop at tt, 1.6 periods after a kick the edge
offset was within 4 fs of its final value, against steps of 10 to 1400 fs.
