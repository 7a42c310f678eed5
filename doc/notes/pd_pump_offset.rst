Charge pump offset from charge sharing
======================================

The closed transistor loop settled at tt with the feedback 42.6 ps late at the detector inputs.
With the detector, sampling flop and pump alone (``benches/pump_offset.sp``, ``out`` held at
vrest), the net charge per comparison was -5.2 fC at zero phase error at code 6, and it was
almost the same at codes 3 and 12. A charge that does not scale with the current points at
charge sharing rather than a current mismatch, and the width difference of ``up`` and ``dn``
(about 1 ps) was far too small to explain it.

.. list-table:: Zero-charge phase error (ps) before and after the fix, ``benches/pump_offset.sp``
   :header-rows: 1

   * - Corner
     - Code 6 before
     - Code 3 before
     - Code 12 before
     - Code 6 after
     - Code 3 after
     - Code 12 after
   * - tt
     - 36.8
     - beyond 40
     - 20.4
     - -0.9
     - -2.5
     - 3.5
   * - ss
     - 10.0
     - 15.6
     - 4.3
     - 1.8
     - 0.1
     - 6.6
   * - ff
     - 33.4
     - beyond 40
     - 18.7
     - -1.6
     - -2.9
     - 1.7

The waveforms at tt showed the cause. With a switch open its current source pulls its own drain
to the rail, so ``sink`` idled at 0 V and ``source`` at 0.7 V. When ``dn`` closed, ``sink`` had
to rise to 0.35 V and ``sink_mid`` to 0.13 V, and that charge (the 112-fin sink and the 40-fin
switch) came out of ``out``. The up side gave back less, because ``source`` only falls by 0.3 V
and ``source_mid`` by 0.08 V. The step on ``sink`` also kicked ``nbias`` up by 60 mV through the
gate of the sink, which raised the sink current for the first 50 ps of every comparison. The dn
switch closes a few picoseconds before the up switch (``upb`` comes through an inverter), so the
sink side acted first.

The fix steers each idle current into ``dump``, which a five-device follower holds at the
voltage of ``out``, so ``source`` and ``sink`` stay near their working levels. Two versions did
not work on the way:

- Steering switches gated by delayed copies of ``up`` and ``dn`` (make before break) joined
  ``out`` to ``dump`` for the inverter delay at every edge. The idle side then drew its current
  from ``out``, and the charge per 10 ps of phase error fell from 1.2 fC to about 0.3 fC. The
  steering switches are now gated by ``up`` and ``dn`` themselves.
- Without the follower, ``dump`` was left to the balance of the two sources. While one side
  idled through a phase error, it pulled ``dump`` down by 0.2 V, and the charge
  sharing came back in proportion to the error, again flattening the gain. The follower and
  ``Cdump`` keep ``dump`` within a few tens of millivolts of ``out``.

The dn steering switch is a PMOS so that ``dn`` drives it without an inverter, which keeps the
three cells at 76 devices. Its size sets how far ``sink`` idles below ``dump``. With 48 fins the
offset at code 6 at tt was -3.8 ps, and 32 fins bring it to -0.9 ps. Code 12 at ss (6.6 ps) is the
largest residue.
