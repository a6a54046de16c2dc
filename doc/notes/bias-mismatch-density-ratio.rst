Larger density ratio in the bias core
=====================================

This was the third attempt at the integrator gain spread under mismatch, on top of the second
(the note on more reference units and a low-gm/Id output leg). ``M1`` and ``M2`` move the gain
in proportion to their threshold over ``V_SRC``, the voltage across the switched-capacitor
resistor. ``V_SRC`` grows with the density ratio ``K``, and the current of ``M2`` grows with
``V_SRC`` at a fixed ``C_sc``. ``M2`` can then be built of more units, and ``M4`` is made smaller
against ``M3`` so that ``M1`` keeps its current and its density, and the pair its gm.

.. list-table::
   :header-rows: 1

   * - Core
     - ``M2`` units
     - ``M3`` : ``M4``
     - ``V_SRC`` at tt
   * - ``K`` = 4 (second attempt)
     - 12
     - 6 : 54
     - 56 mV
   * - ``K`` = 9
     - 40
     - 9 : 54
     - 85 mV
   * - ``K`` = 16
     - 88
     - 11 : 54
     - 106 mV

``MC2`` has as many copies as ``M3`` has units, so that ``D1`` and ``D2`` stay equal. ``M1`` stays
at 27 units, the leg at 18 PMOS units and ``M5`` at two 1/1 um units.

Figures are from the ``integ_gain`` bench at code 16, schematic, as in the note on the second
attempt. Nominal ``a_int`` and its ratio to tt, with the change of that ratio against the cells
before either attempt (tt 8.483, ss_cold 8.370, ss_hot 7.989, ff_hot 8.722):

.. list-table::
   :header-rows: 1

   * - Core
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``K`` = 9
     - 8.422
     - 8.303 (-0.09%)
     - 7.869 (-0.79%)
     - 8.688 (+0.33%)
   * - ``K`` = 16
     - 8.510
     - 8.364 (-0.38%)
     - 7.920 (-1.18%)
     - 8.801 (+0.59%)

At tt with ``K`` = 16 the gain reads 8.395 at 1.62 V and 8.598 at 1.98 V (-1.35% and +1.04%
against -1.28% and +1.02% before), from ``signoff sim signoff/tinshade.toml integ_gain --corner
tt --at vdd=1.62,1.98 --samples 0``. Every ratio stays within 2% of the cells before, but the
spread from ss_hot to ff_hot grows from 8.6% to 10.4% with ``K`` = 16 (9.7% with ``K`` = 9,
10.2% after the balance below and 9.6% after the cascode change). With ``K`` = 16 ``M2`` sits
deeper in weak inversion than ``M1`` and closer to the drain voltage that its cascode sets, and
the section on the cascodes shows part of the change coming from the latter.

Thirty fixed-seed samples (``signoff sim signoff/tinshade.toml integ_gain --corner NAME
--samples 30 -j 2``):

.. list-table::
   :header-rows: 1

   * - Core
     - Corner
     - sigma/mean
     - Mean
     - Range of a_int
     - Range of drop_v (V)
     - CPU
   * - ``K`` = 9
     - tt
     - 3.61%
     - 8.332
     - 7.73 to 8.82
     - 0.47 to 0.57
     - 279 s
   * - ``K`` = 16
     - tt
     - 2.95%
     - 8.435
     - 7.96 to 8.85
     - 0.49 to 0.57
     - 302 s
   * - ``K`` = 16
     - ss_cold
     - 3.41%
     - 8.280
     - 7.74 to 8.74
     - 0.43 to 0.51
     - 219 s

With ``K`` = 16 the start-up bench reads 130, 270, 200 and 60 ns at tt, ss_cold, ss_hot and
ff_hot, against 490 to 540 ns with ``K`` = 4, because the larger ``M3`` current charges ``DRN``
faster. The bias draws 34.9 uA at tt (``final_ua``).

Balance of the reference and the leg
------------------------------------

``M5`` then held the largest share (2.27% against 1.40% for ``M1``, from planted gate steps as
below). We moved current from ``M1`` to the leg at the same total:
``M1`` 18 units (``M4`` 36, ``MC1`` 36), ``M5`` 4 units (``M6`` 36, ``MC5`` 36). The tail's 36
units now carry 9 times the leg current, and the pair keeps the density of ``M1``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``a_int``
     - 8.471
     - 8.326
     - 7.898
     - 8.759
   * - ``a_int`` over tt, change against the cells before
     -
     - -0.39%
     - -1.00%
     - +0.57%
   * - sigma/mean of ``a_int``
     - 2.87%
     - 3.35%
     -
     -
   * - mean and range of ``a_int``
     - 8.413, 8.01 to 8.78
     - 8.259, 7.80 to 8.67
     -
     -
   * - range of ``drop_v`` (V)
     - 0.49 to 0.57
     - 0.43 to 0.51
     -
     -
   * - start-up ``time_ns``
     - 130
     - 270
     - 200
     - 60
   * - start-up ``nbias_time_ns``
     - 400
     - 200
     - 200
     - 400
   * - ``NBIAS`` kick in the window (mV)
     - 4.5
     - 3.7
     - 4.9
     - 5.7

At tt the gain reads 8.358 at 1.62 V and 8.559 at 1.98 V (-1.34% and +1.03%, against -1.28% and
+1.02% before). The mismatch runs took 228 s (tt) and 216 s (ss_cold) of CPU, and the four
start-up runs 56 s. The bias draws 34.85 uA at tt (62.7 uW), against 6.44 uA before, and 55.5 uA
at ss_hot. The whole converter read 116.7 uW at tt (``signoff sim signoff/tinshade.toml power
--corner tt``, schematic, 144 s of CPU) with ``M1`` of 27 units and ``M5`` of 2, which drew
34.89 uA in the bias. The kick is smaller than before (5.7, 4.7, 5.9 and 7.5 mV), because the
four ``M5`` units pull ``NBIAS`` back faster during the window.

Cascodes at a lower density
---------------------------

With ``K`` = 16 the source of ``M2`` sits 0.09 to 0.14 V above ``VSS``, and ``D1`` and ``D2`` read
0.25 V at tt and 0.22 V at ss_cold. ``MC1``, ``MC2`` and ``MC5`` now have four times their copies
(144, 44 and 144, about 0.09 uA a copy at tt), which lifts ``D1``, ``D2`` and ``D5`` by about
45 mV (0.30 V at tt, 0.26 V at ss_cold, 0.52 V at ss_hot, 0.36 V at ff_hot). Twice the copies
moved the gain at ss_hot against tt by +0.3%, four times by +0.6%.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``a_int``
     - 8.366
     - 8.221
     - 7.847
     - 8.649
   * - ``a_int`` over tt, change against the cells before
     -
     - -0.41%
     - -0.41%
     - +0.55%
   * - sigma/mean of ``a_int``
     - 2.92%
     - 3.42%
     -
     -
   * - mean and range of ``a_int``
     - 8.308, 7.90 to 8.68
     - 8.154, 7.70 to 8.57
     -
     -
   * - range of ``drop_v`` (V)
     - 0.49 to 0.56
     - 0.43 to 0.50
     -
     -
   * - start-up ``time_ns``
     - 170
     - 350
     - 270
     - 110
   * - start-up ``nbias_time_ns``
     - 600
     - 600
     - 400
     - 600
   * - ``NBIAS`` kick in the window (mV)
     - 4.5
     - 3.8
     - 4.8
     - 5.7

At tt the gain reads 8.255 at 1.62 V and 8.450 at 1.98 V (-1.33% and +1.01%). The spread from
ss_hot to ff_hot is 9.6%, against 8.6% before either attempt. The common shift at tt is -1.4%,
about one and a half trim codes. The mismatch runs took 241 s (tt) and 243 s (ss_cold) of CPU,
and the four start-up runs 57 s. The bias draws 34.83 uA at tt, and the whole converter reads
116.3 uW (``signoff sim signoff/tinshade.toml power --corner tt``, schematic, 176 s of CPU).
The short converter bench reads an interstage ratio of 0.9936 at tt and code 18, against 1.0048
with the cells before either attempt (``signoff sim signoff/tinshade.toml ratio --corner tt --at
trim=18``, schematic, 252 s and 243 s of CPU). The common shift of -1.1% moves the trim by about
one code, and the trim searches were not run again. The spread is the same as with the
denser cascodes within the scatter of 30 samples, because the cascodes move the gain by less than
0.02% a millivolt.

A 2 mV gate step planted on one device at a time (tt, code 16, no mismatch, nominal 8.366)
gives the shares that remain. The threshold sigma is that of all units of the device, with the
kit's width and length factor (1.99 for a 0.5/0.5 um NMOS unit, 1.35 for 1/1 um, none for PMOS).

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Change per mV
     - Threshold sigma
     - Share of the gain sigma
   * - ``M1``
     - 18
     - -0.55%
     - 3.15 mV
     - 1.74%
   * - ``M5``
     - 4 of 1/1 um
     - -0.73%
     - 2.26 mV
     - 1.64%
   * - ``M3``
     - 11 of 4/2 um
     - +1.60%
     - 0.62 mV
     - 1.00%
   * - ``M2``
     - 88
     - +0.54%
     - 1.43 mV
     - 0.77%
   * - tail ``MT``
     - 36 of 1/1 um
     - +0.72%
     - 0.75 mV
     - 0.55%
   * - ``M6``
     - 36 of 4/2 um
     - -1.11%
     - 0.35 mV
     - 0.38%
   * - ``M4``
     - 36 of 4/2 um
     - -0.53%
     - 0.35 mV
     - 0.18%
   * - ``MC1``, ``MC2``, ``MC5``
     - 144, 44, 144
     - below 0.02%
     -
     - negligible

The shares add to 2.79% in quadrature, against 2.92% from the samples.

Out of reach
------------

The row's 0.7% is out of reach in this topology and power. Every share would have to fall to
about 0.3%. ``M1`` and ``M5`` follow one over the square root of their current at a fixed
density, so they would need about 30 times the present ``M1`` current and the leg current (about
13 uA each at tt, from ``V_SRC f C_sc`` and the mirror ratios), against the whole converter's
budget of 150 uW. The tail cannot grow in area instead, because of its gate charge kick (the note
on the tail gate charge kicking the bias line). Raising ``K`` further gains little, because
``V_SRC`` grows only with its logarithm, while the drift at ss_hot grows with it.
