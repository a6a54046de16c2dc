Common-mode return sources in triode on the plates
==================================================

The first common-mode return put a PMOS source straight on each BE top plate, switched on from the
fall of ``CLK`` inside the window until ``INTG`` fell. At tt and code 16 (55 fixed units of
``C_sc``), ``signoff sim signoff/tinshade.toml integ_gain --corner tt`` (schematic) read:

.. list-table::
   :header-rows: 1

   * - Sources
     - a_int
     - lin_pct
     - drop_v (V)
   * - none
     - 8.483
     - -1.07
     - 0.537
   * - 18 units of 2/1 um, replica of 4 tail units
     - 5.716
     - -0.25
     - 0.244
   * - 18 units of 6/1 um, replica of 3 tail units
     - 7.052
     - -3.73
     - 0.211

Cause
-----

When the sources came on the plates had fallen by only 0.19 V. With the plate's own half of the
differential swing, the high side left the source about 0.15 V of drain voltage, which is inside
its knee. A DC sweep of the 6/1 um source at 45 uA (tt) gives an output conductance of 137 uS at
0.1 V, 11 uS at 0.2 V and 4.4 uS at 0.3 V. In the knee each source loads its own plate, and the
differential slope fell by 27% once the sources were on. A source needs about 0.3 V, so the plates
would have to drop 0.45 V before it could take over, which is what was to be avoided.

Fix
---

Each source now charges a 0.8 pF MIM capacitor whose far node starts from ``VSS``, and the
capacitor is joined to the plate during the window. The source keeps about 0.5 V or more across it,
and the node follows the plate, so the plates see only the source's saturated output conductance.
At tt and code 16 the same bench then read ``a_int`` 8.440, ``lin_pct`` -1.16 and ``drop_v``
0.217 V.
