Simulation cost
===============

The CI run of commit 6655e71 (``bash .ci/run`` on a clean clone with an empty HOME, both
configurations) took 26.5 minutes of wall time and 196 minutes of CPU (192.5 user, 3.4 system) on
this machine's 8 cores, against the aim of 30 minutes and 150 minutes of CPU. The machine ran a
whole-converter deck about 4.8 times as fast as on the day of the CI run of commit b0dff92 (110 s
against 527 s for a ``dc`` run), so the two runs are compared by their benches and not by their
totals. The table gives each bench's runs and their wall time, read from the run folders (from the
first file written to the last, links to shared files left out), each run on one thread while
seven others ran beside it. A run that copies a shared deck's files from the sign-off run's store
counts its wait. The total is 200 thread-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Runs
     - Time a run (s)
     - Total (min)
   * - ``model``
     - block simulations (mismatch, path, noise decks) and the model, 30 samples a corner
     - 120
     - 59.2
     - 118.4
   * - ``dc``
     - whole converter, 24 conversions, shared with agree
     - 12
     - 109.9
     - 22.0
   * - ``agree``
     - blocks, nominal path (shared by a corner's three inputs), the dc run (shared)
     - 12
     - 47.8
     - 9.6
   * - ``dcplanted``
     - whole converter with a planted comparator offset
     - 4
     - 115.4
     - 7.7
   * - ``coupling``
     - gains on the short converter bench; trim code from the product's search
     - 4
     - 113.9
     - 7.6
   * - ``integ_gain``
     - bias and integrator, 30 samples at two corners
     - 60
     - 7.6
     - 7.6
   * - ``joins``
     - short converter bench, three conversions
     - 14
     - 23.1
     - 5.4
   * - ``overload``
     - whole converter
     - 2
     - 119.1
     - 4.0
   * - ``dccm``
     - whole converter
     - 2
     - 119.5
     - 4.0
   * - ``settle``
     - whole converter
     - 2
     - 103
     - 3.4
   * - ``flow``
     - stock OpenROAD flow of the conversion control, two threads
     - 1
     - 148.6
     - 2.5
   * - ``power``
     - whole converter
     - 1
     - 104.4
     - 1.7
   * - ``beoffset``, ``fecomp``, ``feweights``
     - comparator bisections and the array's AC run, 30 samples a corner
     - 360
     - 0.8
     - 4.5
   * - ``startup``, ``festep``, ``rtl``, ``reset``
     - bias start-up, front-end step, logic benches
     - 10
     - 9.1
     - 1.5

The 120 runs of the ``sndr`` row, 59 s each, are 118 of the 200 thread-minutes. Their trim search,
the nominal paths of ``agree`` and the ``dc`` runs that ``agree`` repeats are simulated once a
sign-off run (``tinshade.memo``), and a sample's warm-up runs the bias, integrator and VCM divider
alone (Path measurements for the model, section The bench). At the same CPU time 2 cores would
need about 100 minutes on this machine, and about 4.8 times as long on the slower day.

Earlier sign-off runs
---------------------

The CI run of commit b0dff92 took 96 minutes of wall time and 705 minutes of CPU on the slower
day, against 151 minutes and 1168 minutes for the CI run of commit ac2fefd before the changes of
the note Sign-off runs that simulated the same decks many times. Its benches, read in the same way
(748 thread-minutes):

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Runs
     - Time a run (s)
     - Total (min)
   * - ``model``
     - block simulations (mismatch, path, noise decks) and the model, 30 samples a corner
     - 120
     - 222
     - 443.1
   * - ``dc``
     - whole converter, 24 conversions, shared with agree
     - 12
     - 527
     - 105.3
   * - ``coupling``
     - gains on the short converter bench; trim code from the product's search
     - 4
     - 519
     - 34.6
   * - ``agree``
     - blocks, nominal path (shared by a corner's three inputs), the dc run (shared)
     - 12
     - 155
     - 30.9
   * - ``dcplanted``
     - whole converter with a planted comparator offset
     - 4
     - 452
     - 30.1
   * - ``integ_gain``
     - bias and integrator, 30 samples at two corners
     - 60
     - 17
     - 17.3
   * - ``settle``
     - whole converter
     - 2
     - 475
     - 15.8
   * - ``overload``
     - whole converter
     - 2
     - 446
     - 14.9
   * - ``dccm``
     - whole converter
     - 2
     - 444
     - 14.8
   * - ``joins``
     - short converter bench, three conversions
     - 9
     - 77
     - 11.6
   * - ``power``
     - whole converter
     - 1
     - 491
     - 8.2
   * - ``flow``
     - stock OpenROAD flow of the conversion control, two threads
     - 1
     - 375
     - 6.3
   * - ``beoffset``, ``fecomp``, ``feweights``
     - comparator bisections and the array's AC run, 30 samples a corner
     - 360
     - 2
     - 11.1
   * - ``startup``, ``festep``, ``rtl``, ``reset``
     - bias start-up, front-end step, logic benches
     - 10
     - 25
     - 4.1

The CI run of commit b72838c took 462 minutes of CPU (455.8 user, 6.5 system) and 68 minutes of
wall time on 8 cores. Its bias carries more units and its benches are otherwise those of the table
below, which comes from the CI run of commit 05f4a5f (``bash .ci/run`` on a clean clone, both
configurations): 616 minutes of CPU and 79 minutes of wall time on 8 cores. Each run below is the
wall time of one thread in its run folder while seven others ran beside it.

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

Nearly all of a ``model`` run was then the trim search (the same code for every sample of a
process) and the path measurement of ``tinshade.pairs``. The model itself takes 0.8 to 1.5 s.

Path measurement
----------------

The path of one sample is two ngspice sessions. The figures of this section come from the
warm-up on the whole converter, which the bias, integrator and VCM divider alone have since
replaced. The decks of tt sample 1 (code 17) were rerun alone with ``rusage`` added. The load of the machine moved the CPU time of the same deck by up to 80%
between runs, so the time points are the figure to compare.

.. list-table::
   :header-rows: 1

   * - Session
     - Simulated
     - Time points (rejected)
     - CPU (s)
   * - warm-up, whole analog converter held in reset, with mismatch
     - 2015 ns
     - 8471 (96)
     - 38 to 54
   * - runs A and B, one after the other
     - 2 x 1025.5 ns
     - 11869 (645)
     - 48 to 87

Device evaluation takes 70% of the analysis time, factoring 13% and solving 5%. The step is held
at 0.5 ns by ``tran 0.5n``, and the 150 ps edges of the clock and of the logic's sources add
breakpoints, so the warm-up has 2.1 times and runs A and B 2.9 times the points that the 0.5 ns
cap alone would give. The logic's frames (Icarus) take 0.03 s each. Run B repeats run A up to
conversion 2 at 425 ns (2303 of its 5613 time points), so about 12% of the path is repeated
within the sample.

We tried three cuts on the same sample. None of them meets the bar of 0.1% on every model
parameter, because the curvature's square term is small and moves with the time step, so none
was taken.

.. list-table:: Path figures of tt sample 1, code 17, decks of ``signoff sim signoff/tinshade.toml model --corner tt --samples 2`` rerun alone (model, fe_core extracted, other cells schematic)
   :header-rows: 1

   * - Deck
     - Points
     - g2
     - g1
     - ratio
     - a_int
     - k2 (1/V)
     - k3 (1/V2)
   * - as in the bench
     - 8471 + 11869
     - 0.979946
     - 0.977849
     - 1.11624
     - 8.3514
     - -0.0541
     - -2.620
   * - warm-up step up to 2 ns
     - 6759 + 11869
     - +0.008%
     - +0.008%
     - +0.009%
     - +0.008%
     - -0.0584
     - -2.604
   * - warm-up of 1 us
     - 4304 + 11869
     - +0.33%
     - +0.32%
     - +0.35%
     - +0.34%
     - -0.2405
     - -1.749
   * - runs A and B, step up to 1 ns
     - 8471 + 10863
     - -0.009%
     - +0.002%
     - -0.023%
     - -0.066%
     - -0.0635
     - -2.504

A warm-up with steps of up to 2 ns saves 20% of its points (about 8% of the path) and keeps the
gains, the ratio and a_int within 0.01%, but moves k2 by 8% and k3 by 0.6%. A 1 us warm-up leaves
the bias still settling. A step of 1 ns in runs A and B saves only 8.5% of their points. That k2
moves by 8% to 17% with the step shows that the fit reads it close to the run's numerical error
(it adds about 2 uV in band at tt, term_curvature_uv).

Earlier sign-off run
--------------------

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
