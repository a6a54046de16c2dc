DC error at ss_cold from an extra term in the back-end reading
==============================================================

Row ``dc_all`` reads 0.5615% of full scale at ss_cold with a DC input of -1.05 V, 0.52% at 0.013 V
and 0.446% at 0.77 V, against 0.5%. An input of -0.013 V reads 0.51%. At tt and ff_hot the three
inputs stay within 0.15%. The first account of this miss was an interstage ratio error that
multiplies the mean front-end residue into the DC mean. At -1.05 V the residue sits near one FE
unit, and the back-end difference at the first strobe divided by ``TP - TN`` just before ``k11``
reads 10.2 to 10.8, where about 7 is nominal.

How we measured
---------------

We ran a copy of the ``dc`` deck that also saves ``TP``, ``TN``, ``BP``, ``BN``, ``FCMP``, ``BCMP``
and the inner plates of the pairs, through ``signoff sim`` on a configuration of its own at ss_cold
(schematic), once for each of the three inputs and for -0.013 V. The committed bench is unchanged.
For each of conversions 8 to 23 we took:

- the analog residue at the input, ``r = -(TP - TN)/alpha``, with ``TP - TN`` read 1 ns before
  ``k11`` and ``alpha`` = 0.596 measured from the ``D7`` step (10.8 mV on the top plates for one
  unit of 18.75 mV);
- the back-end reading ``R``, the sum of the five BE decisions times their weights, read from
  ``BCMP`` at the edges where the logic samples it;
- the FE estimate from ``FCMP`` in the same way. Rebuilt codes match ``DOUT`` in every conversion.

The code error then splits into ``R - r``, which the loop does not shape, and the mean injection
``F + r - vin``.

Results
-------

.. list-table::
   :header-rows: 1

   * - Input (V)
     - DC error (mV)
     - Mean ``r`` (mV)
     - Mean ``R - r`` (mV)
     - Mean injection (mV)
     - Fit ``R = k r + c``
   * - -1.05
     - +6.74
     - +16.79
     - +8.70
     - -1.96
     - k = 1.011, c = +8.51 mV
   * - -0.013
     - +6.12
     - +5.74
     - +6.13
     - -0.01
     - k = 1.028, c = +5.97 mV
   * - 0.013
     - -6.26
     - -5.17
     - -6.84
     - +0.58
     - k = 0.936, c = -7.17 mV
   * - 0.77
     - -5.35
     - -17.76
     - -7.43
     - +2.08
     - k = 0.863, c = -9.87 mV

Each DC error equals the sum of its two parts. The ratio error account is refuted:

- The slope of ``R`` against ``r`` is 0.86 to 1.01. The high first-strobe ratio is a secant
  through an extra term, not a gain.
- A ratio of 1.4 would give ``R - r = -2.1 mV`` at 0.013 V, where -6.84 mV was measured, and
  +2.3 mV at -0.013 V, where +6.13 mV was measured.
- At 0.77 V one conversion had ``r = +0.76 mV`` and read ``R = -10.55 mV``, which no gain can do.

The extra term is 7 to 10 mV at the input (about 30 to 45 mV on ``BP - BN``). Its sign follows the
sign of the input in these four runs, not that of the residue. The runs at -0.013 V and 0.013 V
mirror each other. It builds up during the integration
window:

- At the start of the window ``BP - BN`` is within 2.3 mV of zero, so the precharge is complete.
- The inner plates of ``K2`` and ``K1y`` equal ``BP - BN`` within 0.2 mV at ``k12``. They then lag
  the BE top plates by 38 mV at the end of the window (-90 mV against -128.7 mV at -1.05 V), while
  their outer plates move by 17 mV differentially away from ``VREF``. They are within 3 mV again
  at the first BE strobe.
- At 0.77 V, with ``TP - TN`` between -0.5 and -1.0 mV for the whole window, ``BP - BN`` ends the
  window at +46 mV.

The lag of the pairs is not the cause. In a further copy with every pair switch of ``be_cdac``
four times wider, the inner plates follow the BE top plates within 4 mV through the window, yet
-1.05 V still reads 0.549% with ``R - r = +9.26 mV``. On its own bench the integrator shows no such
term: at ss, -40 C and 1.98 V (``make crossed``) +7.5 mV in gives +52.4 mV out and -7.1 mV gives
-49.1 mV. In the converter, by contrast, a window with ``TP - TN`` near zero ends near +46 mV. An
imbalance of about 10% between the capacitances that load ``BP`` and ``BN``, over the 0.42 V
common-mode drop of the window, would give such a term.

The term does not follow the input alone. At -1.05 V a front-end comparator offset of -12 mV
(row ``fe_offset_planted``), which changes the FE decisions and the residue but not the input,
brings the error at ss_cold from 0.5615% down to 0.098%, and +12 mV raises it to 0.623%. We have
not found which state of the front end sets it.

Fix
---

The fix belongs to the integrator stage and its loads. To check it, run the same probe at
ss_cold. ``R - r`` must fall within 2 mV at all three inputs, and ``BP - BN`` must stay within a
few mV of ``A_int (TP - TN)`` at the end of the window.
