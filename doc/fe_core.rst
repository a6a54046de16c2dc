Front-end core layout
=====================

The drawn core is the cell ``fe_core``: the 66 units of each side of the front-end array and the
three coupling pairs ``K2``, ``K1a`` and ``K1b``. ``layout/fe_core.py`` draws it with ``klayout.db``
on the kit's layers directly (met3 bottom plate, capm, via3, met4 top plate), because sky130A's
KLayout PCell library is not installed. ``make layout`` writes ``build/gds/fe_core.gds``. The script
imports ``GROUPS``, ``PAIRS`` and ``UNIT_UM`` from ``scripts/gen_fe_core.py``, so the unit size
follows the schematic, and it stops with an error if its placement tables no longer hold the
schematic's unit counts.

.. image:: fe_core_layout.png

The picture is made by ``make layout-image`` (``layout/plot_fe_core.py``).

Unit cell
---------

Every unit, dummies included, is drawn the same way on a 5.0 um pitch.

- The capacitor is 3.0 x 3.0 um of capm (``cap_mim_m3_1``, about 20 fF).
- The met3 bottom plate extends 0.14 um beyond capm, and a tab below it carries the via2 of the
  unit's bottom-plate line. The pitch keeps at least 1.2 um between bottom plates (capm.2b) and
  1.34 um from capm to unrelated met3, which Magic's full rules ask for.
- Ten via3 join capm to a 1 um met4 strip that runs over the column.
- A dummy has no strip. One via3 on its capm and one on its tab, joined by a small met4 piece,
  short its plates, so LVS drops it.

Floorplan
---------

The core is 36 x 10 sites. A ring of dummies surrounds the array. The p side fills the left 17
columns and the n side is its mirror image. From its outer edge inward, each side has array
columns and pair columns in turn, and a middle column:

.. list-table::
   :header-rows: 1

   * - Columns of one side, outer edge first
     - Content
   * - 1, 3, 5, 7, 11, 13, 15, 17
     - array units, eight rows each
   * - 2, 16
     - ``K1b``
   * - 4, 14
     - ``K1a``
   * - 6, 8, 10, 12
     - ``K2``
   * - 9
     - ``r2`` in the two middle rows, dummies above and below

Each pair column holds eight units of one pair. The pairs nest about the middle column with ``K2``
innermost, so every pair's strips reach its own bus below the array without crossing another bus.
Each pair has its centroid on the middle column.

The array columns follow a table in the script. Its upper four rows are written out, and the lower
four are the upper ones turned through 180 degrees about the centre of the side. Every rotating
element (``e0`` to ``e6``), ``g4``, ``g2`` and ``r2`` therefore has its centroid at the centre of
the side, and each element is spread over all eight rows and four to eight columns. ``g1`` and
the dummy unit ``d`` form one symmetric pair.

Routing
-------

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - met4
     - strips over the columns, 1 um wide over each capacitor and 0.4 um between the units and
       past them. Array strips run up to the ``TP`` or ``TN`` bus above the ring and down over the
       tab of their lowest unit, so every unit's tab lies under its strip. Pair strips (the inner
       plates) run down to their buses below the array. A 0.4 um VSS line runs between every two
       columns and reaches VSS through the ring dummy at its foot.
   * - met3
     - bottom plates. A VSS shield covers the trunk region and lies between the pair strips and
       every bottom-plate line.
   * - met2
     - one line per bottom net under each column, beneath the plates, down to its trunk
   * - met1
     - one trunk per bottom net and side, labelled at the outer edge of the core

The top and bottom rows of the ring are joined through their tabs and reach VSS through the end
columns, so no VSS line runs along a pair column. The trunks of the pairs' outer plates come first
below the array, with a wider gap to their neighbours.

Plate orientation of the pairs
------------------------------

The pairs have their MIM top plate on the inner plate (``K2PI``, ``K2NI`` and so on), as the
schematic has it, and the bottom plate on the outer plate. The bottom plates of a pair column lie
1.7 um from those of the array columns beside it. On the outer plates that coupling does no harm,
because the outer plates of a pair are shorted p to n during the search. On the inner plates it
would sit on ``TP`` and ``TN`` during the search and add to the weights of the groups next to the
pairs.

We tried both orientations on the extracted layout. The extra weight that wiring adds to each group
is given against its own units.

.. list-table::
   :header-rows: 1

   * - Figure
     - Top plate on the inner plate (drawn)
     - Top plate on the outer plate
   * - wiring on the ``K2`` outer plate
     - 45 fF
     - 25 fF
   * - wiring weight of ``e0`` to ``e6``, ``g4``, ``g2``, ``g1``, ``r2``
     - 3.6% to 4.0%
     - 4.2% to 6.0%, changing between ``K1a`` and ``K1b`` conversions
   * - ``core.coupling_err_pct`` at tt
     - 10.5%
     - 8.2%

The outer orientation gains about 2% on the coupling row, which has 3% of margin without it, while
a weight spread of up to 1.8% among the groups would be an unshaped error of the front end.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Ports
     - Metal
     - Place
   * - ``TP``, ``TN``
     - met4
     - bus above the ring, over its own half
   * - ``K2PI``, ``K2NI``, ``K1API``, ``K1ANI``, ``K1BPI``, ``K1BNI``
     - met4
     - buses below the trunk region, middle of each half
   * - ``PE0`` to ``PE6``, ``PG4``, ``PG2``, ``PG1``, ``PR2``, ``PD`` and the pair outer plates
       ``K2PO``, ``K1APO``, ``K1BPO``
     - met1
     - left edge
   * - the same for the n side
     - met1
     - right edge
   * - ``VSS``
     - met1
     - left edge, joined to the shield and the ring

Coupling bench
--------------

``benches/core.sp`` drives the plates of the extracted core with kit transistors as switches. In
each of three 100 ns frames the pairs are charged on back-end levels (inner plates at
``VDD - 0.45 V +- vd/2``, outer plates at ``VREF``), floated, joined to ``TP`` and ``TN`` (``K2``
straight, ``K1`` crossed) with their outer plates floating, and released by shorting both outer
plates at once after the top plates open, as in a conversion. Only one pair holds
``vd = 0.2 V`` in a frame. The step it makes on the top plates is divided by the step that
follows when 32 (``e0`` to ``e3``) or 16 (``e4``, ``e5``) sampling units move their bottom plates
by ``vd``. A crossed pair's ratio takes the sign off, so a pair that lands on the wrong side
reads -1. ``K1b`` is charged in the first frame and held until the third.

The switches on the outer plates are small (1 um NMOS and 2 um PMOS), because their junctions load
the floating plate. Those on the inner and top plates are 4 um NMOS and 16 um PMOS, which settle
the plates within the frame at ss_cold. On the schematic, with no wiring,
the bench reads 1.4% at tt (``signoff sim signoff/fe_core.toml core --corner tt --schematic``),
which is its own share.

Results
-------

DRC, LVS and the row come from ``signoff run signoff/fe_core.toml`` on the extracted layout, the
row's figures below from the CI run of commit 6655e71.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck (front end, back end, off-grid) and Magic full rules
     - no violation
   * - LVS
     - 260 devices and 39 ports match
   * - Area (``fe_core.area_um2``)
     - 13,626 um2 (186.4 x 73.1 um)
   * - Wiring capacitance (``fe_core.wiring_fF``)
     - 1395 fF
   * - Outer-plate wiring of ``K2``, ``K1a``, ``K1b`` (each side)
     - 45, 30 and 32 fF
   * - Inner-plate wiring of ``K2``, ``K1a``, ``K1b``
     - 25, 16 and 18 fF

.. list-table::
   :header-rows: 1

   * - Corner
     - ``K2`` ratio
     - ``K1a`` ratio
     - ``K1b`` ratio
     - ``core.coupling_err_pct`` (limit 15%)
   * - tt
     - 0.915
     - 0.889
     - 0.891
     - 11.14
   * - ss_cold
     - 0.924
     - 0.895
     - 0.903
     - 10.47
   * - ss_hot
     - 0.930
     - 0.905
     - 0.908
     - 9.46
   * - ff_hot
     - 0.905
     - 0.876
     - 0.877
     - 12.45

The ``K1`` pairs read lower than ``K2`` because their outer wiring is a larger share of 16 units.

In the converter
----------------

The converter's benches simulate the extracted core, because ``signoff/tinshade.toml`` gives
``fe_core`` its layout.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic core, estimated wire loads
     - Extracted core (drawn)
     - Extracted core, top plate on the outer plate
   * - ``festep.unit_mv``
     - 18.749 mV
     - 18.767 mV
     -
   * - ``coupling``: ``G2``, ``G1``, worse error
     - 0.899, 0.802, 19.9%
     - 0.806, 0.739, 26.1%
     - 0.809, 0.690, 31.0%
   * - trim code and its interstage ratio
     - 19, 0.975
     - 16, 0.993
     - 16, 0.979

The figures come from ``signoff sim signoff/tinshade.toml festep --corner tt`` and
``signoff sim signoff/tinshade.toml coupling --corner tt``. Both extracted cores lose about 10% of
``G2`` through the load that they add to the BE top plates (see the note Back-end load of the
drawn pairs). The difference in ``G1`` between the two orientations is larger than the parasitics
explain, and the two runs chose different conversions (7 and 6) for the measurement.

At ff_hot the coupling row reads ``G2 = 0.740`` and ``G1 = 0.663`` (33.7%, trim code 10) with the
extracted core (``signoff sim signoff/tinshade.toml coupling --corner ff_hot``), against 0.864 and
0.742 (25.8%) on the schematic.

The stored residue still settles 19.3 ns before the store edge at ss_cold with the extracted core
(``signoff sim signoff/tinshade.toml settle --corner ss_cold``), against 18.9 ns on the schematic.
No other whole-converter row has been run with the extracted core.

The planted fault ``strip_row`` (``tests/faults/fe_core_strip_row.patch``) starts the top-plate
strips one row too high. LVS catches it with 16 floating top plates.
