Loss of lock at the bias filter's handover
==========================================

The band search used to run with ``bias_fast`` high, and the logic dropped it on the same edge as the pump
enable, since the 4096-cycle timer had long run out by then. At that moment the ring moved from vbp_drive
onto C4, which the follower amplifier leaves a millivolt or two away (``bias_filter_offset`` on
``signoff/pending``). The step then decays with R6 C4 (1.6 µs at tt, 2.3 µs at ss).

The model bench now measures that step. It runs the DCO at the codes that the search picks for N = 16
and N = 8, from the DC operating point with ``bias_fast`` high, and lets ``bias_fast`` fall. The step is
the first window on the filters (1.5 ns after the edge) against the last window before it
(``make -j3 model-tables`` on commit fda0e90, the same handover runs as on commit 4fa9ea4 at tt):

====== =============== ========== ============================ =================== ===========
Corner Code            Ring (GHz) vbp_filter − vbp_drive (mV)  Step                R6 C4 (µs)
====== =============== ========== ============================ =================== ===========
tt     2, 27, 74       4.791      +0.85                        −12.7 MHz, −0.265 % 1.6
tt     0, 24, 60       2.391      −1.01                        +21.2 MHz, +0.886 % 1.6
ss     3, 27, 80       4.793      +2.12                        −33.0 MHz, −0.688 % 2.3
ss     0, 25, 40       2.380      −7.56                        −0.97 MHz, −0.041 % 2.3
ff     1, 29, 46       4.767      +0.26                        +39.8 MHz, +0.835 % 1.02
ff     0, 21, 62       2.384      −0.21                        +38.0 MHz, +1.594 % 1.02
====== =============== ========== ============================ =================== ===========

At ff the steps are far larger than the vbp offset times the held vbp gain, and at the 4.8 GHz code of
the other sign, so there the switch-over itself moves the ring. We take every step to decay with R6 C4,
as the offset does, and did not run a handover out over microseconds. An operating point of the ff deck
at the N = 8 code with ``bias_fast`` low put the ring's vbp and vbn within 36 µV and 13 µV of the drive
levels that it has with ``bias_fast`` high, against the 0.21 mV on C4 at the handover.

With the tt steps added at the pump enable and decaying with R6 C4, the model's lock time at tt rose from
0.863 µs to 4.49 µs, worst at N = 8 (``signoff sim signoff/txpll.toml model --corner tt`` on the sources
of commit 4fa9ea4, which judged a lock time over the 300 cycles after it). A lock run of the same model
at N = 8 declared lock at cycle 770, lost it at 1154 and 1730, and held it only from 1858 (6.19 µs).
At the tracking step of 2^-10 fine code a cycle the integral path follows about 0.3 fine codes a
microsecond, while the step decays by several codes a microsecond just after the enable. The signs
therefore stay one-sided once the grace after lock (four windows) has passed, and two one-sided windows
end the lock. The logic bench's handover cases on the RTL of commit 4fa9ea4 lost lock exactly 384 cycles
(4 + 2 windows of 64) after the first lock, at N = 8 and 16 and at every corner.

Cause
-----

The logic handed the ring over to the filters at the worst moment, as the loop started. The offset on
C4 is within the 1 mV that the bias aims at at tt, and the lock time was still missed, so a smaller
offset alone would not have been enough.

Fix
---

``bias_fast`` is now high only for 4096 cycles after reset, a restart or a range change, as the bias was
planned. The search then counts nothing for another 4096 cycles (about six time constants at ss),
starts again the count that the fall overlapped, and holds its probe until then. The probe and the loop
after it now start on settled filters, at least 4096 cycles plus the probe's two counts after the
handover. The model starts every lock run with the step that far behind it, and the logic bench's
plant steps its ring whenever ``bias_fast`` falls. The row ``handover_lock`` holds the model's lock time
at N = 8 and 16 with the measured steps. In the ``model`` runs of ``make -j3 model-tables`` on commit
fda0e90 it gave 0.863, 0.65 and 0.863 µs at tt, ss and ff, and ``lock_time_us`` was 0.863, 0.863 and
1.08 µs as before the step. The logic bench's handover cases lock 192 to 256 cycles after the pump enable
and hold for 3000 cycles.
