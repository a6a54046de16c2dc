SNDR at ss_cold from the interstage ratio after trim
====================================================

The model bench read 58.7 dB (sample 1) and 60.5 dB (sample 2) at ss_cold against the
specification's 72 dB (``signoff sim signoff/tinshade.toml model --corner ss_cold --samples 2``,
model, ``fe_core`` extracted and every other block schematic). The in-band noise was 399 and
495 uV against the 107 uV that 72 dB allows.

The trim search chose codes 28 and 31, where the ratio at 1.8 V and 27 C read 0.93 to 1.00. At
-40 C and 1.62 V the path bench then read the ratio as 1.238 and 1.276, and the integrator's
curvature fit as ``k2 = 13.3 /V``, ``k3 = -299 /V^2`` (sample 1) and ``k2 = 0.52 /V``,
``k3 = -136 /V^2`` (sample 2). Each group of terms alone on an otherwise ideal model gives, in
uV in band:

.. list-table::
   :header-rows: 1

   * - Sample
     - Ratio
     - Curvature
     - FE mismatch
     - Couplings
     - Sampling noise
   * - 1
     - 316
     - 387
     - 61
     - 13
     - 21
   * - 2
     - 349
     - 52
     - 44
     - 7
     - 22

The terms were recomputed with the model from the parameters that the bench printed, because the
bench printed an older split of the ratio and the couplings in that run.

Cause
-----

A ratio of 1.24 leaks 24% of the FE residue into the code unshaped, about 300 uV in band. The
ratio drifts by about 25% between 27 C, 1.8 V and -40 C, 1.62 V at the ss process, far beyond the
2% that the plan gives the integrator after one trim per process. This is the integrator and
back-end load problem of the pending items on the ratio after trim and on the pairs in the BE load,
seen through the model: at codes near the top of the trim the BE top plates fall far enough that
the pairs leave the load during the window.

Fix
---

Not fixed. The model is not changed to pass. The integrator's common-mode drop must be bounded
so that the ratio holds over temperature and supply at the ss codes, and the trim range needs its
centre moved (the pending item on the ratio after trim).
