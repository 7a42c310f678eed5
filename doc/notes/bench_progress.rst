Progress of the long benches
============================

``make loop`` used to print nothing for the better part of an hour, and ``make plots`` runs five benches
at once, so the long benches now tell how far they are. Two things stood in the way.

``signoff sim`` runs a command bench with its stdout and stderr both going to ``command.log`` in the
bench's run folder, and prints the figures only when the bench ends. The log is written as the bench
writes, line by line when the bench flushes, and the bench's stdin, stdout and stderr are not terminals.
So nothing a bench prints reaches the user's terminal while it runs, but a reader of ``command.log`` sees
it at once.

ngspice in batch mode with a ``.control`` block prints nothing while a transient runs. Its "Reference
value" line is only written when the results stream to a raw file, and our decks keep them in memory for
``wrdata``. Anything added to an analog deck to mark the time (a digital clock, a ``stop when`` with
``resume``) would add breakpoints or change the time steps, and so could move a figure.

What we do instead:

* ``benches/spice.py`` writes a line to stderr when a run starts, with the stop time of its transient, and
  when it ends. While it runs it writes one line every 30 s. Every line begins with ``progress:``, which
  no figure line does.
* The logic's cosim wrapper (``rtl/txpll_ctrl_cosim.sv``) writes Icarus's time to ``cosim_time.txt`` in
  the run folder on every eighth reference edge. It only writes a file and schedules nothing, so the
  ngspice time steps stay as they were. The 30 s line of a cosim run gives that time, for example
  ``loop/txpll_settling: 172 of 514 ns``. A run without the logic (the DCO, model block and noise runs)
  has no such clock, so its line gives the minutes it has run.
* ``benches/follow.py`` starts ``signoff sim``, reads ``command.log`` every 2 s and prints the
  ``progress:`` lines on the terminal, then the CPU and wall time of the whole bench. ``make loop`` and
  ``make plots`` call it.

Polling costs nothing measurable, and a run with no terminal (CI, an empty HOME) writes the same lines
to its log. With these lines in place, ``make plots`` on commit 1452117 gave the same figures as the
clean-clone sign-off run of commit 43b6ca2 for ``dco_tune`` at tt, ss and ff and for ``loop`` and
``model`` at tt (for example ``lock_error_ps`` 4.696, ``model_error_pct`` 7.29, ``jitter_ps`` 1.755 and
``overlap_pct`` 49.72 at ff). The whole loop of ``make loop`` goes through the same runner and wrapper,
but it has not been run since.
