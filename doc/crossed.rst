Crossed corners
===============

The locked corners pair slow devices with 1.62 V and high passives, and fast devices with 1.98 V
and low passives. A die can also meet the opposite supply and the opposite passive corner, so we
run each block's shortest bench once at six crossings of the specification's ranges. These runs
are not part of CI. What fails here is written down below and on the pending list, and the one
failure that could be mended inside its block was mended and kept as a row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Res and cap
   * - ``ss_n40_1v62_rclow``
     - ss
     - 1.62
     - -40
     - low
   * - ``ss_n40_1v98_rclow``
     - ss
     - 1.98
     - -40
     - low
   * - ``ff_125_1v62_rclow``
     - ff
     - 1.62
     - 125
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
them. CI runs every configuration under ``signoff/``, so this one is kept elsewhere. A die is
trimmed once, at its own process and passives, 1.8 V and 27 C, and the benches that trim search
that code themselves (``tinshade.pairs.trim_code``). The conversion control is timed on its routed
netlist with the kit's cell libraries nearest to the crossings. The kit has 100 C rather than
125 C, and 1.65 V or 1.76 V rather than 1.62 V or 1.98 V.

``make crossed`` runs, with ``CROSSED`` for the six corners::

    signoff sim benches/crossed.toml festep fecomp becomp integ_gain startup joins --corner CROSSED --out build/crossed/blocks
    signoff sim benches/crossed.toml coupling interstage --corner CROSSED --out build/crossed/path
    signoff sim benches/crossed.toml dc --corner CROSSED --at vin=-1.05 --out build/crossed/converter
    signoff sim benches/crossed.toml settle --corner CROSSED --out build/crossed/settle
    python3 -m tinshade.flow crossed

The figures below come from one run of ``make crossed`` at commit 10c3a22 with seven jobs
(fe_core extracted, other cells schematic). It took 25 minutes of wall time and 139
thread-minutes of simulation, read from the run folders: ``joins`` 41, ``interstage`` 27
(most of it waiting for the trim search that it shares with ``coupling``), ``integ_gain`` 23,
``coupling`` 16, ``dc`` 13, ``settle`` 12 and the rest 7, plus 4 minutes of the flow. A first run
at commit 7419df3, before the FE reference switches moved to their own well, is quoted where it
differs.

Blocks
------

``fecomp`` and ``integ_gain`` run their 30 mismatch samples. The ``integ_gain`` columns give the
mean over the samples at code 16, with the worst sample in parentheses where it matters.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_n40_1v62_rclow
     - ss_n40_1v98_rclow
     - ff_125_1v62_rclow
     - ff_125_1v62_rchigh
     - tt_27_1v8_rchigh
     - tt_27_1v8_rclow
     - Limit or budget
   * - ``festep``, ``unit_mv``
     - 18.730
     - 18.734
     - 18.717
     - 18.726
     - 18.731
     - 18.724
     - 18.656 to 18.844
   * - ``fecomp``, offset sigma (mV)
     - 1.67
     - 1.52
     - 2.15
     - 2.15
     - 1.63
     - 1.63
     - at most 4
   * - ``becomp``, ``fe_delay_ns``
     - 1.20
     - 0.74
     - 0.81
     - 0.81
     - 0.76
     - 0.76
     - 3.5
   * - ``becomp``, ``fe_noise_mv``, ``be_noise_mv``
     - 0.33, 0.51
     - 0.34, 0.52
     - 0.53, 0.85
     - 0.53, 0.85
     - 0.42, 0.65
     - 0.42, 0.65
     - at most 1 and 2
   * - ``startup``, ``time_ns``
     - 410
     - 170
     - 240
     - 150
     - 130
     - 220
     - at most 1000
   * - ``integ_gain``, ``a_int``
     - 7.73
     - 7.90
     - 8.37
     - 8.47
     - 8.43
     - 8.11
     -
   * - ``integ_gain``, sigma/mean of ``a_int``
     - 0.0395
     - 0.0401
     - 0.0228
     - 0.0186
     - 0.0271
     - 0.0312
     - at most 0.007
   * - ``integ_gain``, ``lin_pct``
     - -1.45 (-2.34)
     - -1.62 (-2.55)
     - -0.67
     - -0.65
     - -0.93
     - -0.99
     - within 1
   * - ``integ_gain``, ``drop_v``
     - 0.402
     - 0.403
     - 0.611
     - 0.687
     - 0.559
     - 0.486
     - 0.4 to 0.7
   * - ``integ_gain``, ``hold_pct``
     - -0.002
     - -0.002
     - -0.34 (-0.93)
     - -1.66 (-4.02)
     - -0.003
     - -0.002
     -

The comparators do not see the passive corner, so the two ff columns and the two tt columns of
``fecomp`` and ``becomp`` are equal.

The integrator's hold fails on ff devices at 125 C and 1.62 V. The common-mode drop is about what
it is at ss_hot and ff_hot, but it starts from 1.62 V, and for a large residue the BE top plates
fall to 0.78 to 0.87 V while the pair's gates sit near 1.19 V, so the pair conducts
again after the window and the held difference shrinks by up to 4% before the store edge. The
same samples spread the BE LSB from 4.83 to 5.52 mV. At ff_hot (1.98 V) the plates stay above
1.3 V and the hold reads -0.005% at worst. With the common-source hold device removed on a copy,
the same corner still read -3.06 to +0.26%, since the pair then conducts between the two outputs.
The item stands on the pending list (integ_hold_low_supply). The gain spread and the linearity
miss as they do at the locked corners (rows integ_gain_spread and integrator_linearity).

Pairs and the front end's settling
----------------------------------

``joins`` runs the short converter bench at code 16 over the logic's output delay (0.5, 1.5 and
2.5 ns) and skew (-0.5, 0 and +0.5 ns). The strobe margin is the redundancy left after the
residue's distance from its settled level, worst over the seven FE steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40_1v62_rclow
     - ss_n40_1v98_rclow
     - ff_125_1v62_rclow
     - ff_125_1v62_rchigh
     - tt_27_1v8_rchigh
     - tt_27_1v8_rclow
     - Limit
   * - ``join_open_pct``, worst
     - 0.72
     - 0.68
     - 0.98
     - 0.98
     - 0.77
     - 0.77
     - at most 10
   * - ``precharge_glitch_pct``, worst
     - 5.90
     - 6.46
     - 7.44
     - 7.44
     - 6.98
     - 7.00
     - at most 20
   * - ``strobe_margin_mv``, delay 1.5 ns, skew 0
     - 0.32
     - 6.41
     - 9.13
     - 9.09
     - 9.21
     - 8.86
     - at least 0
   * - ``strobe_margin_mv``, worst over the sweep
     - -10.78
     - -54.40
     - 7.40
     - 7.53
     - 7.57
     - 7.56
     - at least 0

In the first run the slow, cold die at 1.98 V read a D2 margin of -97 mV at the nominal delay and
-137 mV at worst. The FE reference switches had their well at ``VDD``, which took their
threshold up with the supply (note FE reference switches slowed by their well at VDD). With
their well at ``VREF`` the nominal delay is met at every crossing, and the rows fe_strobe_margin
(the four corners) and fe_settle_high_supply (ss_cold at 1.98 V) hold it in CI. The second reads
-9.6 mV with high passives and is missed. At output delays of 2.5 ns both slow, cold crossings
still fail in D2, where the pairs' FE gates settle last. The routed logic gives up to 2.4 ns at
the slow corner (item ctrl_clock_tap), so these cases stay on the pending list with the item
fe_residue_settling.

Interstage path
---------------

``coupling`` and ``interstage`` take the die's trim code and then run at the crossed corner
(short converter bench). The ratio at the trim point is the one that the search kept.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40_1v62_rclow
     - ss_n40_1v98_rclow
     - ff_125_1v62_rclow
     - ff_125_1v62_rchigh
     - tt_27_1v8_rchigh
     - tt_27_1v8_rclow
     - Limit
   * - trim code
     - 22
     - 22
     - 16
     - 21
     - 26
     - 19
     -
   * - ratio at the trim point
     - 0.9972
     - 0.9972
     - 1.0069
     - 0.9961
     - 1.0016
     - 1.0034
     -
   * - ratio at the corner, trimmed
     - 0.9850
     - 1.0009
     - 0.9804
     - 0.9484
     - 0.9962
     - 1.0011
     -
   * - ``g2``, ``g1``
     - 0.752, 0.734
     - 0.762, 0.767
     - 0.756, 0.766
     - 0.889, 0.890
     - 0.944, 0.952
     - 0.772, 0.795
     -
   * - ``gain_err_pct``
     - 26.6
     - 23.8
     - 24.4
     - 11.1
     - 5.6
     - 22.8
     - at most 15

The coupling gains follow the passive corner far more than the transistors. The same tt die reads
5.6% with high passives and 22.8% with low ones, each after its own trim, and every die with low
passives misses the row. The BE unit is 1.45 um square and the pairs' units are 3 um, and the
kit moves a MIM plate's width and its fringe by the same amount on both, so the small unit moves
about twice as far (note Coupling gains short by 10 to 28%). The row was already missed at ff_hot
with three recorded attempts, and stands on the pending list.

On ff devices at 125 C and 1.62 V the trimmed ratio falls to 0.948 with high passives and 0.980
with low ones, 4.8% and 2.6% below the trim point, beyond the 2% that the ratio may drift
(item ratio_after_trim). The integrator's lost hold at that corner is a likely part of it.

Whole converter
---------------

``dc`` converts -1.05 V, the input with the largest error at the locked corners. ``settle`` keeps
its own input of 0.77 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40_1v62_rclow
     - ss_n40_1v98_rclow
     - ff_125_1v62_rclow
     - ff_125_1v62_rchigh
     - tt_27_1v8_rchigh
     - tt_27_1v8_rclow
     - Limit
   * - ``dc.err_pct`` (%)
     - 0.293
     - 0.391
     - 0.537
     - 0.488
     - 0.305
     - 0.244
     - at most 0.5
   * - ``dc.kout_low_v`` (V)
     - 0.963
     - 0.706
     - 1.175
     - 1.161
     - 0.962
     - 0.896
     - at least 0
   * - ``dc.kout_headroom_v`` (V)
     - 0.241
     - 0.584
     - 0.182
     - 0.085
     - 0.343
     - 0.396
     - at least 0
   * - ``settle.margin_ns``
     - 19.96
     - 19.96
     - 19.77
     - 19.65
     - 19.59
     - 19.96
     - at least 10

The DC row fails on ff devices at 125 C and 1.62 V with low passives (0.537%), as it does at
ff_hot, and ff_125_1v62_rchigh comes within 0.012% of the limit. Both read the input about 6 mV
too small, where the ss and tt dies read it 3 to 5 mV too large. The first run also failed at
ss_n40_1v98_rclow (0.537%), which the new well of the FE reference switches brought to 0.391%.
The ff miss stays with the row dc_all on the pending list.

Conversion control
------------------

Static timing of the routed ``tinshade_ctrl`` at 100 MHz with the 5% derate, from
``python3 -m tinshade.flow crossed`` in the same run.

.. list-table::
   :header-rows: 1

   * - Library
     - Crossing
     - Setup slack (ns)
     - Hold slack (ns)
     - INTG high (ns)
   * - ``ss_100C_1v60``
     - slow and hot, low supply
     - 0.150
     - 0.887
     - 10.092
   * - ``ss_n40C_1v76``
     - slow and cold, high supply
     - 0.451
     - 0.686
     - 10.002
   * - ``ff_100C_1v65``
     - fast and hot, low supply
     - 0.915
     - 0.382
     - 10.027
   * - ``ff_n40C_1v65``
     - fast and cold, low supply
     - 0.903
     - 0.383
     - 9.994

Every crossing has positive slack and no slew, capacitance or fanout violation. The slow library
at 100 C leaves the least setup slack, on the path to ``PREB``.

What failed
-----------

- The FE reference switches at ss, -40 C and 1.98 V (mended, rows fe_strobe_margin and
  fe_settle_high_supply; the second is still missed by 9.6 mV with high passives).
- The integrator's hold on ff devices at 125 C and 1.62 V (item integ_hold_low_supply).
- The DC row on ff devices at 125 C and 1.62 V with low passives (row dc_all).
- The coupling row on every die with low passives (row coupling).
- The trimmed ratio on ff devices at 125 C and 1.62 V (item ratio_after_trim).
- The FE strobe margin at 2.5 ns of output delay on the slow, cold dies (item
  fe_residue_settling).
- The integrator's gain spread and linearity, as at the locked corners.
