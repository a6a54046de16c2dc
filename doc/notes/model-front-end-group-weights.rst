Front-end group weights in the model's noise floor
==================================================

In the 30 samples of the model bench at tt (``signoff sim signoff/tinshade.toml model --corner
tt``, model, ``fe_core`` extracted and every other block schematic), the FE weight errors alone
gave 16 to 91 uV in band, and they were the largest term in 13 of the 15 samples that met 72 dB.
Only samples 26 and 27 met the stretch row's 78 dB (78.2 and 78.3 dB). The plan gives FE
mismatch after rotation 40 uV.

The rotation reaches only the seven 8-unit elements. The binary groups ``g4``, ``g2``, ``g1``
and the redundant ``r2`` switch at the same step in every conversion, so their errors reach the
code unshaped and unrotated. The drawn core has a systematic part of its own. Without mismatch the
``agree`` bench at tt (vin 0.013) read ``g4`` 3.99563, ``g2`` 2.00242, ``g1`` 1.00118 and ``r2``
1.99386 units (-0.11%, +0.12%, +0.12% and -0.31%), and the elements within 0.0014 units of 8.
On an otherwise ideal model (seed 1) those weights alone add:

.. list-table::
   :header-rows: 1

   * - Weights off nominal
     - In band (uV)
   * - all of the drawn core's, no mismatch
     - 57
   * - ``g4`` alone (-0.11%)
     - 30
   * - ``r2`` alone (-0.31%)
     - 31
   * - ``g2`` alone (+0.12%)
     - 9
   * - ``g1`` alone (+0.12%)
     - 6
   * - ``g4`` at +0.1% or -0.1%
     - 27

The ``fe_weights`` row allows a ``g4`` error of 0.01 units (0.25%), which is worth 66 to 68 uV on
its own, so that row alone does not hold the SNDR budget.

Fix
---

Not fixed. The drawn core must bring ``g4`` and ``r2`` within about 0.05% of nominal, for example
by the same unit surroundings as the elements, before random mismatch is counted. Where layout
cannot, the merge could take measured group weights in place of the nominal 4, 2, 2 and 1, which
the logic and the model would then share.
