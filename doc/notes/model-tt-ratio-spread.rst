SNDR at tt from the ratio spread and the trim range
===================================================

In the 30 samples of the model bench at tt (``signoff sim signoff/tinshade.toml model --corner
tt``, model, ``fe_core`` extracted and every other block schematic) the SNDR ranged from 58.4 to
78.3 dB, with a median of 72.5 dB, and 15 samples missed the specification's 72 dB. The worst was
sample 20 at 58.4 dB.

The trim search at 1.8 V and 27 C read the ratio at code 16 from 0.687 to 1.231 over the 30
samples (sigma 0.152). It chose code 31 in nine samples and code 0 or 1 in four, and in those the
ratio after trim stayed between 0.81 and 0.93 or between 1.03 and 1.15. The two largest terms of
each sample that missed 72 dB, alone on an otherwise ideal model:

.. list-table::
   :header-rows: 1

   * - Largest term
     - Samples
     - In band (uV)
   * - ratio after trim, code at the end of the range
     - 20, 14, 18, 21, 25, 15, 29, 9, 19
     - 85 to 184
   * - integrator curvature
     - 5, 30, 8, 11, 16, 17
     - 49 to 342
   * - FE group weights (note Front-end group weights in the model's noise floor)
     - every sample, as the second term
     - 37 to 91

The integrator's curvature comes from the path bench's cubic fit over six levels of its three
conversions. Its ``k3`` ranged from -220 to +117 /V^2 at tt, against about -14 /V^2 that the
``integ_gain`` bench's -1% at 26.5 mV implies, so some of those samples may carry differences
between the conversions rather than curvature.

Cause
-----

The spread is in the integrator's gain. The ``integ_gain`` deck, run by hand behind the headers of
model samples 1, 20 and 28, read the ratio at code 16 as 0.588, 1.051 and 1.012. Each deck draws
its own devices from the seed, so those are other draws than the path bench's, but the spread is
alike. The trim spans about 0.8 to 1.0% a step around code 16, about +-15%, which the spread
exceeds. A candidate, not checked here, is the bias reference ``M1``, a single 0.5/0.5 um unit with
a threshold sigma of about 6.7 mV by the kit's figure, which sets the gm of the pair.

Fix
---

Not fixed. The ratio's spread under mismatch must come well inside the trim range (larger
reference devices in the bias, or a wider trim), and the curvature figures of the path bench
should be checked against the ``integ_gain`` bench at one sample.
