Crossed corners
===============

The locked corners pair the slow process with 1.62 V and high resistors and capacitors, and the
fast process with 1.98 V and low ones. A die can also meet the opposite supply and the opposite
passive corner. We run each block's shortest bench once at four crossed corners, and the whole
converter for ``be_cdac``, which has no bench of its own. These runs are not part of CI and gate
nothing. A failure is written down here and on the pending list.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Res and cap
   * - ``ss_n40_1v98_rclow``
     - ss
     - 1.98
     - -40
     - low
   * - ``ff_125_1v62_rchigh``
     - ff
     - 1.62
     - 125
     - high
   * - ``tt_27_1v8_rchigh``
     - tt
     - 1.8
     - 27
     - high
   * - ``tt_27_1v8_rclow``
     - tt
     - 1.8
     - 27
     - low

The corners live in ``benches/crossed.toml``, which includes the sign-off configuration and adds
them. CI runs every configuration under ``signoff/``, so this one is kept elsewhere. The
interstage trim is chosen once for each die at 1.8 V and 27 C, so the same file also holds
``ss_27_1v8_rclow`` and ``ff_27_1v8_rchigh`` as trim references for the integrator.

``make crossed`` runs everything below with these commands::

    signoff sim benches/crossed.toml festep fecomp becomp integ_gain startup --corner CROSSED -j 2 --out build/crossed/blocks
    signoff sim benches/crossed.toml integ_gain --corner ss_27_1v8_rclow,ff_27_1v8_rchigh -j 2 --out build/crossed/trim
    signoff sim benches/crossed.toml dc --corner CROSSED --at vin=-1.05 -j 2 --out build/crossed/converter
    signoff sim benches/crossed.toml settle --corner CROSSED -j 2 --out build/crossed/settle

where ``CROSSED`` lists the four corners. The
figures below come from one run of ``make crossed`` (schematic). ``fecomp`` runs its 30 mismatch
samples and every other bench runs once. The run took 20 minutes of CPU, 10.7 minutes on two cores,
most of it in the eight whole-converter runs.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_n40_1v98_rclow
     - ff_125_1v62_rchigh
     - tt_27_1v8_rchigh
     - tt_27_1v8_rclow
     - Limit or budget
   * - ``festep``, ``unit_mv``
     - 18.749
     - 18.751
     - 18.749
     - 18.749
     - 18.656 to 18.844
   * - ``fecomp``, offset sigma (mV)
     - 1.52
     - 2.15
     - 1.63
     - 1.63
     - at most 4
   * - ``becomp``, ``fe_delay_ns``
     - 0.74
     - 0.81
     - 0.76
     - 0.76
     - 3.5
   * - ``becomp``, ``be_delay_ns``
     - 0.68
     - 0.74
     - 0.70
     - 0.70
     - 3.5
   * - ``becomp``, ``fe_noise_mv``, ``be_noise_mv``
     - 0.34, 0.52
     - 0.53, 0.85
     - 0.42, 0.65
     - 0.42, 0.65
     - at most 1 and 2
   * - ``integ_gain``, ``a_int`` at code 16
     - 6.977
     - 7.632
     - 7.523
     - 7.160
     -
   * - ``integ_gain``, ``ratio`` at code 16
     - 0.9857
     - 0.9446
     - 0.9292
     - 1.0106
     -
   * - ratio against the same die at 1.8 V and 27 C
     - +0.67%
     - -1.84%
     - reference
     - reference
     - within 2%
   * - ``integ_gain``, ``lin_pct``
     - -2.30
     - -0.71
     - -1.19
     - -1.26
     - within 1
   * - ``integ_gain``, ``drop_v``
     - 0.331
     - 0.576
     - 0.465
     - 0.401
     - 0.3 to 0.6
   * - ``startup``, ``time_ns``
     - 130
     - 100
     - 80
     - 190
     - at most 1000

The trim references read a ratio of 0.9791 (ss, low) and 0.9623 (ff, high) at code 16. The
comparators do not see the passive corner, so both tt rows of ``becomp`` are equal.

The integrator's linearity is 2.30% off its small-signal gain at ss_n40_1v98_rclow, against 1%. It
already misses that budget at the locked corners (1.79% at ss_cold), and the crossed corner is
worse. The item stays on the pending list (integrator_linearity) with these figures. The ff die at
125 C and 1.62 V keeps its ratio within 1.84% of its trim point, close to the 2% budget.

The passive corner alone moves the untrimmed ratio of a tt die from 0.929 (high) to 1.011 (low). The
interstage ratio is therefore not a pure capacitor ratio in these benches. The estimated wire loads,
which do not follow the MIM corner, are the likely cause. The per-die trim absorbs this, since the
passive corner does not change over supply and temperature.

Whole converter
---------------

``dc`` converts -1.05 V, the input with the largest error at the locked corners. ``settle`` keeps
its own input of 0.77 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40_1v98_rclow
     - ff_125_1v62_rchigh
     - tt_27_1v8_rchigh
     - tt_27_1v8_rclow
     - Limit
   * - ``dc.err_pct`` (%)
     - 0.452
     - 0.147
     - 0.195
     - 0.098
     - at most 0.5
   * - ``dc.kout_low_v`` (V)
     - 0.674
     - 1.120
     - 0.912
     - 0.864
     - at least 0
   * - ``dc.kout_headroom_v`` (V)
     - 0.522
     - 0.136
     - 0.332
     - 0.362
     - at least 0
   * - ``settle.margin_ns``
     - 19.9
     - 19.5
     - 19.5
     - 19.7
     - at least 10

Every row is met at the crossed corners. Only the integrator's linearity budget is missed, as
described above. The ss die at -40 C reads 0.45% here, with 1.98 V and low passives, against
0.5615% at ss_cold. That is the ss_cold miss of ``dc_all``, which the note DC error at ss_cold
from an extra term in the back-end reading covers.

