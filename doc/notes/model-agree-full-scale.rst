Model against the transistors at -1.05 V
========================================

The ``agree`` bench missed its 0.1% of full scale at -1.05 V at every corner that was run
(``signoff sim signoff/tinshade.toml agree --corner CORNER --at vin=VIN``, model against the
transistors, ``fe_core`` extracted and every other block schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (V)
     - Model mean (V)
     - Transistor mean (V)
     - ``err_pct``
   * - tt
     - 0.013
     - 0.012891
     - 0.013037
     - 0.0122
   * - tt
     - -1.05
     - -1.0500
     - -1.0534
     - 0.281
   * - ss_cold
     - -1.05
     - -1.0528
     - -1.0562
     - 0.281
   * - ff_hot
     - -1.05
     - -1.0500
     - -1.0424
     - 0.635

The transistor side repeats the DC errors of rows ``dc_typ`` and ``dc_all`` at that input. The
model's own DC error is nil at tt and ff_hot and 0.23% at ss_cold, where the path bench reads the
untrimmed ratio as 1.247.

Cause
-----

Not found. The missing term grows with the input, like a gain between the sampled input and the
FE DAC, and it changes sign between tt and ff_hot. The model cannot see such a gain, because the
``feweights`` deck scales every weight to the units that sample the input in an AC analysis of
``fe_core`` alone, so the input switches, the top-plate switch and the charge they inject stay
outside it. The ``festep`` bench reads one unit 1.4% heavy at ff_hot with the drawn core, which
has the sign of the ff_hot reading here, but 0.08% heavy at tt, where the converter reads 0.32%
high, so that unit alone does not explain it.

Fix
---

Open. The model needs the front end's gain from the input to the DAC, measured on the real front
end, before this row can hold, or the converter's own DC error must first be found (note DC error
at ss_cold from an extra term in the back-end reading).
