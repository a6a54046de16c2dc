Stacked composites moving with temperature
==========================================

To cut the mismatch of the bias (the note on the integrator gain spread by the bias's mismatch),
we built ``M1``, ``M2``, ``M5`` and ``MU6`` as series-parallel composites of the 0.5/0.5 um unit.
A composite of ``s`` units in series, each made of ``s`` units in parallel, keeps the unit's ratio
of width to length and its current, and divides the threshold sigma by ``s``. Each run below is
the ``integ_gain`` deck of ``signoff sim`` at that corner, run with ngspice on a copy of the cells,
nominal, code 16, schematic.

.. list-table::
   :header-rows: 1

   * - Composites
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - none (cells as they are)
     - 8.483
     - 8.370
     - 7.989
     - 8.722
   * - ``M5`` 32 x 32
     - 8.645 (+1.9%)
     - 8.513 (+1.7%)
     - 8.598 (+7.6%)
     - 8.839 (+1.3%)
   * - ``M1`` 8 x 8, ``M5`` 32 x 32, ``MU6`` 4 x 4
     - 9.025 (+6.4%)
     - 8.893 (+6.2%)
     - 8.830 (+10.5%)
     - 9.188 (+5.3%)
   * - ``M1`` 8 x 8, ``M2`` 8 in series of 96, ``M5`` 16 x 16, ``MU6`` 4 x 4
     - 9.569
     - did not start
     - 8.680
     - 9.840

A composite is a long device, so its lower units work at a few tens of millivolts of drain
voltage and lose the threshold lowering by drain voltage that a single unit at 0.3 to 0.5 V keeps.
The offset between a composite and the units that it is ratioed to is largest at ss_hot. ``M5``
alone as a composite moved ``NBIAS`` by 2.8 mV at tt and by 13 mV at ss_hot, so the gain spread over
the corners grew by 6% where the budget is 2%. A shift that is the same at every corner would be
trimmed, this one is not.

Other results of the same runs:

- With ``M1`` and ``M2`` together above about 800 units, the core did not start from a plain operating
  point within 3.8 us at ss_cold or ss_hot (``SRC`` 0.4 and 6 mV against 52 and 80 mV). The
  composites put about 2 pF on ``NCORE``, which ``M4`` charges from a fraction of a microampere,
  and ``KICK`` reads only 0.16 V in that state. The start-up bench with its supply ramp still
  started in 460 to 470 ns (tt and ss_hot, against 120 and 180 ns).
- The PMOS mirror built of four units in series cut its share of the gain sigma from 1.4% to 0.4%,
  but quadrupled the capacitance on ``DRN``, and the core then settled so slowly that ``NBIAS``
  still moved by 2.6 mV (tt) and 6.6 mV (ss_cold) over the four conversions, which read as a
  ``lin_pct`` of -2.0% and -4.1%.
- A tail of two units in series, each of 324 units, raised the gain by 7.7% at tt through the
  larger gate charge that it releases into ``NBIAS`` at each window.
- One ``integ_gain`` run took 9.5 to 10.5 s of CPU before and 15 to 26 s with the composites,
  because every series unit is a device that is evaluated at every time point.

Fix: none yet. Matching composites would need the units that they are ratioed to (the tail, the
pair and ``M2``) built at the same depth, which multiplies the tail's gate area, or a tail that does not release its
charge into ``NBIAS``.
