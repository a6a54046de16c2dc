Stacked composites moving with temperature
==========================================

To cut the mismatch of the bias (the note on the integrator gain spread by the bias's mismatch),
we built ``M1``, ``M2``, ``M5`` and ``MU6`` as series-parallel composites of the 0.5/0.5 um unit.
A composite of ``s`` units in series, each made of ``s`` units in parallel, keeps the unit's ratio
of width to length and its current, and divides the threshold sigma by ``s``. Each run below is
the ``integ_gain`` deck of ``signoff sim`` at that corner, run with ngspice on a copy of the cells,
nominal, code 16, schematic. The gains at ss_hot above 8.6 are compressed, because the
common-mode drop then reaches 0.8 to 0.95 V and the pair leaves saturation.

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
   * - ``M1`` 4 x 4, ``M2`` 2 in series of 24, ``M5`` 4 x 4
     - 9.269 (+9.3%)
     - 9.103 (+8.8%)
     - 8.966 (+12.2%)
     - 9.553 (+9.5%)
   * - ``M1`` 8 x 8, ``M2`` 8 in series of 96, ``M5`` 16 x 16, ``MU6`` 4 x 4
     - 9.569
     - did not start
     - 8.680
     - 9.840

The core composite moves the current most. With ``M1`` as 8 x 8 and ``M2`` as it is, ``SRC`` read
63.3, 55.7, 96.0 and 75.9 mV against 59.7, 52.4, 80.4 and 72.1 mV (+6%, +6%, +19% and +5%), and
at tt and 125 C the gain rose by 14% where it rose by 8% at 27 C. On its own, at 0.57 uA and a
drain at 0.46 V, an 8 x 8 composite needs only 3.3 mV more gate voltage than one unit at tt and
4.1 mV at ss_hot (a DC sweep of both). In the loop at ss_hot, however, ``NCORE`` rose by 30 mV.
The loop sets the current where the gate voltages of ``M1`` and ``M2`` differ by the 50 to 80 mV
across the resistor, so any difference in how a composite and a unit follow current and
temperature moves the operating point, and the composite follows them differently when hot.
``M5`` alone as 32 x 32 raised ``NBIAS`` by 2.8 mV at tt and by 13 mV at ss_hot. A shift that is
the same at every corner would be trimmed, these are not, and they exceed the 2% that the gain
may drift over supply and temperature.

Other results of the same runs:

- With ``M1`` and ``M2`` together above about 800 units, the core did not start from a plain operating
  point within 3.8 us at ss_cold or ss_hot (``SRC`` 0.4 and 6 mV against 52 and 80 mV). The
  composites put about 2 pF of gate on ``NCORE``, which ``M4`` charges from a fraction of a
  microampere, and ``KICK`` read only 0.16 V at 1 us and 0.04 V at 3.8 us. The start-up bench with its supply ramp still
  started in 460 to 470 ns (tt and ss_hot, against 120 and 180 ns).
- The PMOS mirror built of four units in series cut its share of the gain sigma from 1.4% to 0.4%
  (from planted shifts as in the note on the gain spread), but quadrupled the capacitance on
  ``DRN``. Alone it moved ``lin_pct`` from -1.07% to -1.44% at tt. Together with ``M1`` and ``M5``
  as 24 x 24 and ``M2`` as 6 in series of 72, the core settled so slowly that ``NBIAS`` still moved
  by 2.6 mV (tt) and 6.6 mV (ss_cold) over the four conversions, which read as a ``lin_pct`` of
  -2.0% and -4.1%.
- A tail of two units in series, each of 324 units, raised the gain by 7.7% at tt. We put this
  down to the four times larger gate charge that it releases into ``NBIAS`` at each window.
- One ``integ_gain`` run took 9.5 to 10.5 s of CPU before and 15 to 26 s with the composites,
  because every series unit is a device that is evaluated at every time point.

Fix: none yet. Matching composites would need the units that they are ratioed to (the tail, the
pair and ``M2``) built at the same depth, which multiplies the tail's gate area, or a tail that
does not release its charge into ``NBIAS``.
