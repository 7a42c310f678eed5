Reading the .noise totals of OSDI devices
=========================================

The first pump figure came out at 8.7e7 ps. ngspice prints one integrated total per noise source of a
device (``onoise_total_n.xpump.npcopy_id``) and also one line per device (``onoise_total_n.xpump.npcopy``).
For the BSIM-CMG devices loaded through OSDI the device line is not the sum of its sources, and it held
20.8 V rms here. The pump has devices with an underscore in their names (``Npcopy_top``), so the device
line of ``npcopy_top`` was read as a source called ``top`` of ``npcopy``.

``noise.contributions`` now takes a line as a source only when its suffix is a known source name (``id``,
``1overf``, ``rd``, ``rs``, ``igs`` and the like, ``thermal`` for resistors), drops the device lines, and
fails on any other name. The same trap would have hit any leaf with such a device name.

A second trap sat in the log. ngspice writes warnings to stderr while the printed totals go to a
buffered stdout, so in one log the two were interleaved and some totals were cut in half. Every run now
prints its totals into its own file (``print all > 3_p.txt``).
