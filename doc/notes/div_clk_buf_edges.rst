Clock buffer edges at ss
========================

The first ``clk_buf`` was two ``lvt`` inverters, 4P/3N then 12P/9N. At tt into the
measured serializer load it gave 37 ps and 38 ps edges (20 to 80 %), but at ss the load
grows to 31.4 fF and the edges slowed to 66 ps rising and 61 ps falling at 4.8 GHz, which
leaves almost nothing of a 104 ps half period at the rails.

We moved both inverters to ``slvt`` and raised them to 6P/4N and 16P/12N. The ss edges
are now 41 ps and 40 ps, and the device count is unchanged.
