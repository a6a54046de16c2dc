Array nodes beyond the rails after an overload
==============================================

The ``overload`` bench converts a DC input of 0.013 V, then eight conversions of +-1.6 V, then the
DC input again, at ss_cold. Row ``overload_excursion`` allows every top plate, BE top plate, pair
plate and bottom plate 0.3 V beyond ``VDD`` or ``VSS``. It reads 0.384 V at +1.6 V and 0.361 V at
-1.6 V (``signoff sim signoff/tinshade.toml overload --corner ss_cold``, schematic). Two places
exceed the limit.

.. list-table::
   :header-rows: 1

   * - Node
     - Level
     - When
     - Cause
   * - FE bottom plates of the elements at ``VSS`` (``NE3`` to ``NE6`` at +1.6 V, ``PE0`` to ``PE2``
       at -1.6 V)
     - -0.384 V and -0.353 V
     - 2.2 ns after ``k0`` of the first overload conversion, as tracking starts
     - The input pin sits at -0.2 V (0.6 V common mode less 0.8 V). The plates fall a further
       0.18 V as tracking starts, stay below -0.3 V for 1.1 ns and are back at -0.17 V
       5 ns later.
   * - BE bottom plates ``PB8``, ``PB4`` at +1.6 V (``NB8``, ``NB4`` at -1.6 V)
     - 1.979 V and 1.957 V, 0.36 V above ``VDD``
     - 1 ns after ``k11`` of the first conversion after the overload
     - The saturated search had left the other BE top plate at 0.80 V. The precharge lifts it to
       1.60 V within 1 ns, and in the same nanosecond the group leaves ``VREF`` for ``VCM``. The
       plate is still at 1.51 V 8 ns later. The coupling path is not established.

With a DC input alone the worst node of the same run is a BE top plate, 0.15 V above ``VDD``
before the overload and 0.175 V after conversion 15, so the limit is only exceeded during the
overload and the first conversion after it.

The codes recover within the row's three conversions (3 at +1.6 V, 2 at -1.6 V).

Fix: none yet. The first case lies in the input switches and the bottom-plate drivers, the
second in ``be_cdac``. The row stays on the pending list until both stay within 0.3 V.
