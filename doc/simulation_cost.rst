Simulation cost
===============

The CI run of commit 05f4a5f (``bash .ci/run`` on a clean clone, both configurations) took 616
minutes of CPU and 79 minutes of wall time on 8 cores, against the aim of 30 minutes and the 150
minutes of CPU that the work on the model was given. The model rows make most of the rise. Each run
below is the wall time of one thread in its run folder while seven others ran beside it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Runs
     - Time a run (s)
     - Total (min)
   * - ``model``
     - block simulations (trim, path, noise, mismatch decks) and the model, 30 samples a corner
     - 120
     - 190
     - 382
   * - ``coupling``
     - trim search and gains on the short converter bench
     - 4
     - 1239
     - 82.6
   * - ``dc``
     - whole converter, 24 conversions
     - 12
     - 303
     - 60.6
   * - ``agree``
     - whole converter, untrimmed path and the noise-free model
     - 12
     - 333
     - 66.6
   * - ``integ_gain``
     - bias and integrator, 30 samples at two corners
     - 60
     - 8
     - 8.5
   * - ``flow``
     - stock OpenROAD flow of the conversion control, two threads
     - 1
     - 185
     - 3.1

Nearly all of a ``model`` run is the trim search (the same code for every sample of a process)
and the path measurement of ``tinshade.pairs``. The model itself takes 0.8 to 1.5 s.

The table below is from the earlier sign-off run before the model and the logic benches.

Every bench runs on one ngspice thread, and signoff runs the corners, samples and benches side by
side. The table gives the time of each run and the total of each bench in one whole sign-off run
of ``signoff/tinshade.toml`` on this machine (8 cores, every core busy, the drawn core extracted).
Each run's time is read from its run folder, from the deck written to the last output, so it is
the wall time of one thread while seven others ran beside it. That run took 128 minutes of CPU
(user time of the whole run) and 18 minutes of wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Runs
     - Time a run (s)
     - Total (min)
   * - ``coupling``
     - trim search and gains on the short converter bench, one command a corner
     - 4
     - 733
     - 48.9
   * - ``dc``
     - whole converter, 24 conversions
     - 12
     - 185
     - 36.9
   * - ``dcplanted``
     - whole converter with a planted comparator offset
     - 4
     - 193
     - 12.8
   * - ``settle``
     - whole converter
     - 2
     - 190
     - 6.3
   * - ``overload``
     - whole converter
     - 2
     - 183
     - 6.1
   * - ``dccm``
     - whole converter
     - 2
     - 156
     - 5.2
   * - ``joins``
     - short converter bench, three conversions
     - 9
     - 26
     - 3.9
   * - ``power``
     - whole converter
     - 1
     - 150
     - 2.5
   * - ``fecomp``
     - comparator bisection, 30 samples a corner
     - 120
     - 1.1
     - 2.3
   * - ``beoffset``
     - comparator bisection, 30 samples a corner
     - 120
     - 1.1
     - 2.3
   * - ``startup``
     - bias and integrator, two runs in one deck
     - 4
     - 16.5
     - 1.1
   * - ``festep``
     - front end, one step
     - 4
     - 9.1
     - 0.6
   * - ``feweights``
     - AC analysis of the array, 30 samples a corner
     - 120
     - 0.2
     - 0.5

The logic's command benches were timed alone (commit aaf5fea): ``rtl`` (Icarus, one run) takes
5.4 s of CPU, ``reset`` (Yosys and two Icarus runs) 3.2 s, and ``flow`` (the stock OpenROAD flow
on two threads, one run) 227 to 244 s of CPU and 183 to 233 s of wall time.

The configuration of the drawn core (``signoff/fe_core.toml``) adds about 20 s of CPU, and the
planted fault of the start-up bench reruns its row at the four corners (about 1 minute).

On an idle machine a whole-converter run takes 95 s of CPU at tt (``signoff sim
signoff/tinshade.toml dc --corner tt --at vin=0.013``, one run alone), so the times above are
about twice the single-run figures. The ``coupling`` bench is the costliest item and the longest
path of the run, because its trim search and its gains are runs in sequence inside one command.
Records that are too long for CI are make targets: ``make sine`` (about 22 minutes of CPU a
corner with its trim search, three corners side by side) and ``make crossed`` (20 minutes of CPU).
