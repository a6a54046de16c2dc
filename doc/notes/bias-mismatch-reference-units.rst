More reference units and a low-gm/Id output leg
===============================================

This was the second attempt at the integrator gain spread under mismatch (the note on the
integrator gain spread by the bias's mismatch). The largest shares were the single units ``M1``
(14.1%) and ``M5`` (15.3%), each with 13.4 mV of threshold sigma.

We kept ``K`` = 4 and the current density of every core device, and changed only how many units
carry it:

- ``M1`` grows from 1 to 9 units, then to 27. ``M4`` grows with it (18, then 54 units), so
  ``M1`` carries 3, then 9 times the current of ``M2``. ``M2``, ``V_SRC`` and the current of
  ``M2`` stay as they were, and so does the density of ``M1``. ``MC1`` keeps the density of
  ``MC2``.
- ``M5`` and the tail become units of 1/1 um, which carry about 3.3 uA each at tt where the
  pair's 0.5/0.5 um unit carries 0.7 uA. A threshold step then moves their current less. Only
  the tail's current has to give the pair the density of ``M1``. With two units of ``M4`` for each unit of ``M1``, the
  tail's units times the units of ``M6`` must stay at 324 times the units of ``M5``. The tail has 36 units (36 um2 of
  gate against 40.5 um2 before), ``M6`` 9, then 18 PMOS units, and ``M5`` 1, then 2 units.
- ``MU6`` is one 1/1 um unit and ``MU5`` copies 0.7 of the current of one ``M5`` unit.

Figures are from the ``integ_gain`` bench at code 16, schematic. The nominal runs are the deck of
``signoff sim signoff/tinshade.toml integ_gain --corner NAME --samples 0``, run with ngspice on
the changed cells. The spreads are from ``signoff sim signoff/tinshade.toml integ_gain --corner
NAME --samples 30 -j 2`` (30 fixed seeds), and the start-up from ``signoff sim
signoff/tinshade.toml startup --corner NAME --samples 0``.

First cut
---------

``M1`` of 9 units, ``M5`` of one unit, and the PMOS mirror still of 8/4 um units.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``a_int``
     - 8.263
     - 8.193
     - 7.826
     - 8.473
   * - sigma/mean of ``a_int``
     - 8.25%
     - 9.61%
     -
     -
   * - start-up ``time_ns``
     - 1000
     - 1000
     - 910
     - 1070

The spread fell from 20.6% and 24.2%, but the start-up row failed at ff_hot (1070 ns against
1000 ns) and stood at its limit at tt and ss_cold, where it read 120 and 360 ns before. ``DRN``
now carried 40.5 PMOS units of 8/4 um (``M3`` 6, ``M4`` 18, ``M6`` 9, ``MU5`` 6.3, ``M7`` 1.25)
where it carried 12.65, about 1300 um2 of gate, while the diode ``M3`` still ran at the same
current. In the ramp run at tt the bias current then settled with a time constant near 200 ns,
and ``NBIAS`` overshot to 1.34 V at the end of the ramp. Each mismatch run took 275 s of CPU.

Fix
---

The PMOS mirror (``M3``, ``M4``, ``M6``, ``MU5``) is built of 4/2 um units, a quarter of the gate
area at the same ratio of width to length, so the same current density. Their threshold sigma
doubles to 2.1 mV a unit, which is small against the NMOS shares. With a quarter of the area a
unit, ``M1`` went to 27 units (``M4`` 54) and ``M5`` to 2 units (``M6`` 18).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``a_int``
     - 8.374
     - 8.289
     - 7.869
     - 8.605
   * - ``a_int`` over tt, change against the cells before
     -
     - +0.32%
     - -0.22%
     - -0.06%
   * - sigma/mean of ``a_int`` (mean, range)
     - 6.43% (8.220, 7.16 to 8.96)
     - 7.47% (8.108, 6.90 to 8.94)
     -
     -
   * - start-up ``time_ns``
     - 490
     - 540
     - 470
     - 460
   * - start-up ``nbias_time_ns``
     - 600
     - 600
     - 600
     - 400
   * - ``NBIAS`` kick in the window (mV)
     - 5.4
     - 4.5
     - 5.8
     - 6.8

At tt the gain moved by -1.45% at 1.62 V and +1.18% at 1.98 V, against -1.28% and +1.02% before.
The common shift of -1.3% at tt is left to the trim. The kick is ``NBIAS`` 8 ns into the window
less its value 3 ns before it (probes added to a copy of the deck), and read 5.7, 4.7, 5.9 and 7.5 mV with the cells before.
``drop_v`` spread from 0.42 to 0.58 V at tt and from 0.36 to 0.53 V at ss_cold. The bias draws
32.3 uA at tt (``final_ua`` of the start-up bench) against 6.44 uA. Each mismatch run took 275 s of
CPU and each start-up run about 15 s.

This meets every bound but not the row. ``M2`` (12 units, 3.9 mV, about 1% a millivolt) is now
the largest share, and more units of it need a larger voltage across the switched-capacitor
resistor, which the note on a larger density ratio in the bias core takes up.
